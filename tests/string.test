# Resistor string generator

source [file join [file dirname [info script]] common.tcl]

# Follow each chain of a written string from A and return the unit counts
proc chains {text} {
    set starts {}
    set next [dict create]
    foreach line [split $text \n] {
        if {[regexp {^x\S+ (\S+) (\S+) VSS kearc_res_unit$} $line -> a b]} {
            if {$a eq "A"} {
                lappend starts $b
            } elseif {[dict exists $next $a]} {
                return "net $a feeds two units"
            } else {
                dict set next $a $b
            }
        }
    }
    set lengths {}
    foreach b $starts {
        set count 1
        while {$b ne "B"} {
            if {![dict exists $next $b]} {
                return "chain breaks at $b"
            }
            set b [dict get $next $b]
            incr count
        }
        lappend lengths $count
    }
    return $lengths
}

test string-schematic-5x2 {two chains of five units between A and B} -body {
    set text [kearc::string::schematic {n 5 p 2 name kearc_string_5x2}]
    list [regexp -line {^\.subckt kearc_string_5x2 A B VSS$} $text] [chains $text] \
        [regexp -all -line {^x\S+ .* kearc_res_unit$} $text]
} -result {1 {5 5} 10}

test string-schematic-1x4 {four single units in parallel} -body {
    chains [kearc::string::schematic {n 1 p 4 name s}]
} -result {1 1 1 1}

test string-schematic-4x3 {three chains of four units} -body {
    chains [kearc::string::schematic {n 4 p 3 name s}]
} -result {4 4 4}

test string-schematic-first-line {the first line names the generator} -body {
    lindex [split [kearc::string::schematic {n 1 p 1 name s}] \n] 0
} -result {* s, written by the kearc string generator}

test string-schematic-no-m {no m= on the unit instances} -body {
    regexp {m=} [kearc::string::schematic {n 3 p 4 name s}]
} -result 0

test string-plan-odd {an odd chain ends at the top} -body {
    set plan [kearc::string::plan {n 3 p 1 name s}]
    list [dict get $plan end] [lmap unit [dict get $plan units] {dict get $unit flipped}] \
        [lmap unit [dict get $plan units] {dict get $unit join}]
} -result {top {0 1 0} {top bottom {}}}

test string-plan-even {an even chain ends at the bottom} -body {
    set plan [kearc::string::plan {n 2 p 2 name s}]
    list [dict get $plan end] [lmap unit [dict get $plan units] {dict get $unit column}]
} -result {bottom {0 1 2 3}}

# Draw a string in Magic in a scratch folder and return the .mag text
proc draw {params {leftover 0}} {
    set folder [kearc::run::folder tests-string]
    set name [dict get $params name]
    if {$leftover} {
        close [open [file join $folder $name.mag] w]
    }
    try {
        kearc::run::magic $folder [list kearc::layout::string $params]
        set handle [open [file join $folder $name.mag]]
        set text [read $handle]
        close $handle
        return $text
    } finally {
        file delete -force $folder
    }
}

test string-layout-2x3 {six units, a via per chain end and labelled ports} -body {
    set text [draw {n 2 p 3 name test_string_2x3}]
    list [regexp -all -line {^use kearc_res_unit } $text] \
        [llength [regexp -all -inline -line {^rect .*$} [lindex [regexp -inline {<< via1 >>\n(.*?)<<} $text] 1]]] \
        [lsort [regexp -all -inline -line {^rlabel \S+ .* \S+$} $text]]
} -result {6 6 {{rlabel metal1 0 19 2268 65 0 VSS} {rlabel metal1 0 2157 2268 2203 0 VSS} {rlabel metal2 0 221 2268 285 0 A} {rlabel metal2 0 458 2268 522 0 B}}}

test string-layout-leftover {a cell file left in the folder stops the layout} -body {
    catch {draw {n 1 p 1 name test_string_1x1} 1} message
    regexp {already exists} $message
} -result 1

cleanupTests
