# ngspice pool

source [file join [file dirname [info script]] common.tcl]
configure -verbose {start pass skip error}

# Return the message of a failing script, or say that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "passed with '$message'"
}

# Make a fresh scratch folder with one run folder per name
proc scratch {args} {
    set parent [kearc::run::folder run-test]
    foreach name $args {
        file mkdir [file join $parent $name]
        file copy -force [file join $::repository benches spiceinit] [file join $parent $name .spiceinit]
    }
    return $parent
}

# Write a deck that prints its job number, after lines of its own
# The deck first notes the time in ms at which it started, through a script,
# since ngspice takes a > on its shell line for its own redirection. A long
# deck then runs a transient of some 100k points.
proc deck {folder name number {lines {}} {length short}} {
    if {$length eq "long"} {
        lappend lines "tran 1n 100u"
    }
    kearc::run::write [file join $folder stamp.sh] "date +%s%3N > started\n"
    set text [join [list "* pool test deck $number" \
        "V1 a 0 dc 1" "R1 a b 1k" "C1 b 0 1n" \
        .control "set num_threads=1" \
        "shell sh stamp.sh" \
        {*}$lines \
        "let job = $number" "print job" "quit 0" .endc .end] \n]
    kearc::run::write [file join $folder $name] $text\n
}

# Read the job number a deck printed
proc job_number {result} {
    if {![regexp {job = ([0-9.e+-]+)} [dict get $result output] -> value]} {
        return "none"
    }
    return [expr {round($value)}]
}

# Read the time in ms at which a deck's ngspice started
proc started {folder} {
    set time [string trim [kearc::slurp [file join $folder started]]]
    if {![string is wideinteger -strict $time]} {
        error "$folder/started holds '$time', not a time in ms"
    }
    return $time
}

# Record the order and time in which decks end
proc record {index result} {
    lappend ::ended $index
    dict set ::ended_at $index [clock milliseconds]
}

# Jobs of every named folder, all with the deck run.spice
proc jobs {parent names} {
    lmap name $names {list [file join $parent $name] run.spice}
}

# Order and results

test run-order {results come in job order when later jobs end first} -body {
    puts "  one long deck and three short decks on 2 workers"
    set parent [scratch a b c d]
    deck [file join $parent a] run.spice 0 {} long
    foreach name {b c d} number {1 2 3} {
        deck [file join $parent $name] run.spice $number
    }
    set ::ended {}
    set results [kearc::run::decks [jobs $parent {a b c d}] 2 record]
    puts [format "  long deck %.2f s, short decks %s s" [dict get [lindex $results 0] seconds] \
        [join [lmap result [lrange $results 1 end] {format %.2f [dict get $result seconds]}] {, }]]
    file delete -force $parent
    list [lmap result $results {job_number $result}] [lmap result $results {dict get $result code}] $::ended
} -result {{0 1 2 3} {0 0 0 0} {1 2 3 0}}

test run-workers-one {one worker runs the decks one after the other} -body {
    set parent [scratch a b c]
    foreach name {a b c} number {0 1 2} {
        deck [file join $parent $name] run.spice $number
    }
    set ::ended {}
    set ::ended_at {}
    set results [kearc::run::decks [jobs $parent {a b c}] 1 record]
    set after [list [expr {[started [file join $parent b]] >= [dict get $::ended_at 0]}] \
        [expr {[started [file join $parent c]] >= [dict get $::ended_at 1]}]]
    file delete -force $parent
    list [lmap result $results {job_number $result}] $::ended $after
} -result {{0 1 2} {0 1 2} {1 1}}

test run-workers-more {more workers than jobs start every deck at once} -body {
    puts "  three long decks on 64 workers"
    set parent [scratch a b c]
    foreach name {a b c} number {0 1 2} {
        deck [file join $parent $name] run.spice $number {} long
    }
    set ::ended {}
    set ::ended_at {}
    set results [kearc::run::decks [jobs $parent {a b c}] 64 record]
    set first [tcl::mathfunc::min {*}[dict values $::ended_at]]
    set before [lmap name {a b c} {expr {[started [file join $parent $name]] <= $first}}]
    file delete -force $parent
    list [lmap result $results {job_number $result}] [lsort $::ended] $before
} -result {{0 1 2} {0 1 2} {1 1 1}}

test run-empty {an empty job list gives no results and starts nothing} -body {
    kearc::run::decks {} 4
} -result {}

test run-output {the output holds what ngspice prints on both streams and stays in the folder} -body {
    set parent [scratch a]
    deck [file join $parent a] run.spice 7 {"let x = nosuchvector"}
    set result [lindex [kearc::run::decks [jobs $parent a] 1] 0]
    set output [dict get $result output]
    set on_error [regexp {Error: RHS} [kearc::slurp [file join $parent a run.err]]]
    set on_output [regexp {job = } [kearc::slurp [file join $parent a run.out]]]
    file delete -force $parent
    list [job_number $result] [regexp {Error: RHS "nosuchvector" invalid} $output] $on_error $on_output
} -result {7 1 1 1}

# Failing decks

test run-exit-code {a deck that exits non-zero gives its code and the others run on} -body {
    set parent [scratch a b c]
    deck [file join $parent a] run.spice 0
    deck [file join $parent b] run.spice 1 {"quit 3"}
    deck [file join $parent c] run.spice 2
    set results [kearc::run::decks [jobs $parent {a b c}] 2]
    file delete -force $parent
    list [lmap result $results {dict get $result code}] [lmap result $results {job_number $result}]
} -result {{0 3 0} {0 none 2}}

test run-killed {an ngspice that is killed gives the signal as its code} -body {
    set parent [scratch a b]
    set script {
pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(ps -o comm= -p "$pid")" = ngspice ]; then
        kill -KILL "$pid"
        exit 0
    fi
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
exit 1
}
    kearc::run::write [file join $parent a kill.sh] $script
    deck [file join $parent a] run.spice 0 {"shell sh kill.sh"}
    deck [file join $parent b] run.spice 1
    set results [kearc::run::decks [jobs $parent {a b}] 2]
    file delete -force $parent
    list [lmap result $results {dict get $result code}] [lmap result $results {job_number $result}]
} -result {{SIGKILL 0} {none 1}}

test run-error-file-gone {a deck whose error file is gone fails naming it} -body {
    set parent [scratch a]
    deck [file join $parent a] run.spice 0 {"shell rm run.err"}
    set result [lindex [kearc::run::decks [jobs $parent a] 1] 0]
    file delete -force $parent
    dict get $result code
} -result {(run.err is missing)}

# Bad jobs

test run-missing-folder {a missing run folder fails naming it before any deck starts} -body {
    set parent [scratch a]
    deck [file join $parent a] run.spice 0
    set message [failure {kearc::run::decks [jobs $parent {a b}] 2}]
    set ran [file exists [file join $parent a run.out]]
    file delete -force $parent
    list [string match "kearc: the run folder */b of job 1 does not exist" $message] $ran
} -result {1 0}

test run-folder-gone {a run folder that is gone when its deck is due stops the pool naming it} -body {
    set parent [scratch a b c]
    foreach name {a b c} number {0 1 2} {
        deck [file join $parent $name] run.spice $number
    }
    set ::gone [file join $parent b]
    set message [failure {kearc::run::decks [jobs $parent {a b c}] 1 {apply {{index result} {
        file delete -force $::gone
    }}}}]
    set ran [file exists [file join $parent c run.out]]
    file delete -force $parent
    list [string match "kearc: ngspice did not start in */b: *" $message] $ran
} -result {1 0}

test run-missing-deck {a missing deck fails naming it} -body {
    set parent [scratch a]
    set message [failure {kearc::run::decks [jobs $parent a] 1}]
    file delete -force $parent
    string match "kearc: the deck run.spice of job 0 is missing in */a" $message
} -result 1

test run-shared-folder {two jobs in one folder fail} -body {
    set parent [scratch a]
    deck [file join $parent a] run.spice 0
    set message [failure {kearc::run::decks [jobs $parent {a a}] 2}]
    file delete -force $parent
    string match "kearc: jobs 0 and 1 share the run folder */a" $message
} -result 1

test run-garbled-job {a job that is not a folder and a deck fails} -body {
    failure {kearc::run::decks {{folder run.spice extra}} 1}
} -result {kearc: job 0 is 'folder run.spice extra', not a folder and a deck}

test run-workers-zero {zero workers fail} -body {
    failure {kearc::run::decks {} 0}
} -result {kearc: workers must be a whole number of 1 or more, got '0'}

test run-workers-text {workers that is not a number fails} -body {
    failure {kearc::run::decks {} two}
} -result {kearc: workers must be a whole number of 1 or more, got 'two'}

test run-no-ngspice {a PATH without ngspice fails clearly, even after ngspice was found once} -body {
    set parent [scratch a]
    deck [file join $parent a] run.spice 0
    auto_execok ngspice
    set saved $::env(PATH)
    set kept {}
    foreach folder [split $saved :] {
        if {![file executable [file join $folder ngspice]]} {
            lappend kept $folder
        }
    }
    set ::env(PATH) [join $kept :]
    try {
        set message [failure {kearc::run::decks [jobs $parent a] 1}]
    } finally {
        set ::env(PATH) $saved
    }
    set ran [file exists [file join $parent a run.out]]
    file delete -force $parent
    list $message $ran
} -result {{kearc: ngspice is not on PATH} 0}

# Reports

test run-report-stops {an error in the report starts no further deck and is raised} -body {
    set parent [scratch a b c]
    foreach name {a b c} number {0 1 2} {
        deck [file join $parent $name] run.spice $number
    }
    set message [failure {kearc::run::decks [jobs $parent {a b c}] 1 {apply {{index result} {
        error "report of job $index failed"
    }}}}]
    set ran [lmap name {a b c} {file exists [file join $parent $name run.out]}]
    file delete -force $parent
    list $message $ran
} -result {{report of job 0 failed} {1 0 0}}

test run-report-waits {a failed report waits for the running decks, and the next call starts clean} -body {
    set parent [scratch a b]
    deck [file join $parent a] run.spice 0
    deck [file join $parent b] run.spice 1 {} long
    set message [failure {kearc::run::decks [jobs $parent {a b}] 2 {apply {{index result} {
        error "report of job $index failed"
    }}}}]
    set ended [file exists [file join $parent b run.out]]
    file delete -force $parent

    # Run a second pool on fresh folders
    set parent [scratch c d]
    deck [file join $parent c] run.spice 2
    deck [file join $parent d] run.spice 3
    set results [kearc::run::decks [jobs $parent {c d}] 2]
    file delete -force $parent
    list $message $ended [lmap result $results {job_number $result}]
} -result {{report of job 0 failed} 1 {2 3}}

test run-report-error-code {a report's error keeps its error code} -body {
    set parent [scratch a]
    deck [file join $parent a] run.spice 0
    catch {kearc::run::decks [jobs $parent a] 1 {apply {{index result} {kearc::fail "kearc test: job $index"}}}} message options
    file delete -force $parent
    list $message [dict get $options -errorcode]
} -result {{kearc test: job 0} {KEARC USER}}

test run-nested {a pool started from a report fails} -body {
    set parent [scratch a b]
    deck [file join $parent a] run.spice 0
    deck [file join $parent b] run.spice 1
    set ::inner [list [file join $parent b] run.spice]
    set message [failure {kearc::run::decks [jobs $parent a] 1 {apply {{index result} {
        kearc::run::decks [list $::inner] 1
    }}}}]
    file delete -force $parent
    set message
} -result {kearc: kearc::run::decks is already running}

cleanupTests
