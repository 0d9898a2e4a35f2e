# Run folders and tools

namespace eval kearc::run {}

# Print a progress line
proc kearc::say {message} {
    puts "kearc: $message"
    flush stdout
}

# Make a fresh run folder under build/run
proc kearc::run::folder {tag} {
    set folder [file join $kearc::root build run $tag.[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Read a text file or fail naming it
proc kearc::slurp {path} {
    if {![file readable $path]} {
        kearc::fail "kearc: $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write a text file
proc kearc::run::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run a Tcl body inside Magic in the given folder
proc kearc::run::magic {folder body} {
    if {![info exists ::env(PDK_ROOT)]} {
        kearc::fail "kearc: PDK_ROOT is not set, Magic cannot load sky130A"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        kearc::fail "kearc: Magic's rcfile $rcfile is missing"
    }
    if {[auto_execok magic] eq ""} {
        kearc::fail "kearc: magic is not on PATH"
    }

    # Wrap the body so that a Tcl error leaves a marker
    set script [join [list \
        [list lappend auto_path [file join $kearc::root tcl]] \
        {package require kearc} \
        [list addpath [file join $kearc::root cells]] \
        "if \{\[catch \{$body\} message\]\} \{" \
        {    set handle [open failed w]} \
        {    puts $handle $message} \
        {    puts $handle $::errorInfo} \
        {    close $handle} \
        "\} else \{" \
        {    close [open done w]} \
        "\}" \
        {quit -noprompt}] \n]
    write [file join $folder magic.tcl] $script\n

    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile magic.tcl < /dev/null > magic.out 2>@1} message]
    cd $here

    if {[file exists [file join $folder failed]]} {
        set handle [open [file join $folder failed]]
        set reason [lindex [split [read $handle] \n] 0]
        close $handle
        kearc::fail "kearc: Magic failed in $folder: $reason"
    }
    if {![file exists [file join $folder done]]} {
        kearc::fail "kearc: Magic stopped without finishing in $folder (exit: $message), see magic.out"
    }
}

# Move finished files into place, each by an atomic rename
proc kearc::run::install {folder files destination} {
    file mkdir $destination
    foreach name $files {
        set source [file join $folder $name]
        if {![file exists $source]} {
            kearc::fail "kearc: $name was not written in $folder"
        }
    }
    foreach name $files {
        set target [file join $destination $name]
        file copy -force [file join $folder $name] $target.part
        file rename -force $target.part $target
    }
}

# Run ngspice decks side by side, each in its own folder
# jobs is a list of {folder deck}. Each result is a dict of code, output and
# seconds, in the order of the jobs, and no more than workers decks run at
# once. When finished is given, it is called with the index and result of
# each deck as that deck ends. An error in it starts no further deck, and
# decks raises that error once the running decks have ended.
proc kearc::run::decks {jobs workers {finished ""}} {
    variable queue
    variable results
    variable printed
    variable running
    variable failure
    variable callback

    # Refuse a call from inside a running pool, which would share its state
    if {[info exists running] && $running > 0} {
        kearc::fail "kearc: kearc::run::decks is already running"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        kearc::fail "kearc: workers must be a whole number of 1 or more, got '$workers'"
    }

    # Check every job before any deck starts
    set queue {}
    set folders {}
    set index 0
    foreach job $jobs {
        if {[llength $job] != 2} {
            kearc::fail "kearc: job $index is '$job', not a folder and a deck"
        }
        lassign $job folder deck
        set folder [file normalize $folder]
        if {![file isdirectory $folder]} {
            kearc::fail "kearc: the run folder $folder of job $index does not exist"
        }
        if {![file readable [file join $folder $deck]]} {
            kearc::fail "kearc: the deck $deck of job $index is missing in $folder"
        }
        set other [lsearch -exact $folders $folder]
        if {$other >= 0} {
            kearc::fail "kearc: jobs $other and $index share the run folder $folder"
        }
        lappend folders $folder
        lappend queue [list $index $folder $deck]
        incr index
    }
    if {![llength $queue]} {
        return {}
    }

    # Look ngspice up afresh, since auto_execok keeps its first answer
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} {
        set queue {}
        kearc::fail "kearc: ngspice is not on PATH"
    }

    # Fill the workers, then wait until every started deck has ended
    set results [dict create]
    array unset printed
    set failure {}
    set callback $finished
    set running 0
    set count [expr {min($workers, [llength $queue])}]
    for {set worker 0} {$worker < $count} {incr worker} {
        start_deck
    }
    while {$running > 0} {
        vwait kearc::run::running
    }
    set queue {}
    if {[llength $failure]} {
        lassign $failure message options
        set failure {}
        return -options $options $message
    }
    if {[dict size $results] != [llength $jobs]} {
        error "kearc: the pool ended with [dict size $results] results for [llength $jobs] jobs"
    }
    return [lmap index [lsort -integer [dict keys $results]] {dict get $results $index}]
}

# Start the next queued deck, unless a failure stopped the pool
proc kearc::run::start_deck {} {
    variable queue
    variable running
    variable failure
    variable printed
    if {![llength $queue] || [llength $failure]} {
        return
    }
    set queue [lassign $queue job]
    lassign $job index folder deck
    set stem [file rootname $deck]

    # Start ngspice in the folder, so that it reads the folder's .spiceinit
    set here [pwd]
    try {
        cd $folder
        set channel [open |[list {*}[auto_execok ngspice] -b $deck < /dev/null 2> $stem.err] r]
    } on error {message} {
        set failure [list "kearc: ngspice did not start in $folder: $message" {-code error -errorcode {KEARC USER}}]
        return
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set printed($index) ""
    fileevent $channel readable [list kearc::run::deck_done $channel $index $folder $stem [clock milliseconds]]
    incr running
}

# Collect a finished deck, report it and start the next
# The pipe carries ngspice's standard output and ends when ngspice exits, so
# the close below waits for no more than the exit itself.
proc kearc::run::deck_done {channel index folder stem start} {
    variable results
    variable printed
    variable running
    variable failure
    variable callback
    set code 0
    if {[catch {append printed($index) [read $channel]} message]} {
        set code "(output unreadable: $message)"
    } elseif {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Close the pipe and read the exit code, or the signal that ended ngspice
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] in {CHILDSTATUS CHILDKILLED CHILDSUSP}} {
            set code [lindex $error 2]
        } else {
            set code "($message)"
        }
    }

    # Keep the standard output beside the error file, and read both
    set output $printed($index)
    unset printed($index)
    set error_path [file join $folder $stem.err]
    if {[catch {write [file join $folder $stem.out] $output} message]} {
        set code "($stem.out cannot be written: $message)"
    } elseif {![file readable $error_path]} {
        set code "($stem.err is missing)"
    } else {
        append output \n [kearc::slurp $error_path]
    }
    set result [dict create code $code output $output seconds $seconds]
    dict set results $index $result

    # Report the deck, then start the next unless the report failed
    if {$callback ne "" && ![llength $failure]} {
        if {[catch {uplevel #0 [list {*}$callback $index $result]} message options]} {
            set failure [list $message $options]
        }
    }
    incr running -1
    start_deck
}
