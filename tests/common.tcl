# Test helpers

package require tcltest
namespace import ::tcltest::*
set ::repository [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::repository tcl]
package require kearc

# Run bin/kearc and return {status output}
proc run_kearc {args} {
    set status [catch {exec tclsh [file join $::repository bin kearc] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

# List every file under build/ with its size and time
proc build_snapshot {} {
    set result {}
    set pending [list [file join $::repository build]]
    while {[llength $pending]} {
        set folder [lindex $pending 0]
        set pending [lrange $pending 1 end]
        foreach path [glob -nocomplain -directory $folder *] {
            if {[file isdirectory $path]} {
                lappend pending $path
            } else {
                file stat $path info
                lappend result [list $path $info(size) $info(mtime)]
            }
        }
    }
    return [lsort $result]
}

# Snapshot build/ apart from the test runner's own logs
# tests/run writes build/test/ while this file runs, so it is left out.
proc written {} {
    lmap entry [build_snapshot] {
        if {[string match */build/test/* [lindex $entry 0]]} continue
        set entry
    }
}

# Run a bad command and check the status, the message and build/
proc refused {pattern args} {
    set before [written]
    lassign [run_kearc {*}$args] status output
    set after [written]
    if {$status == 0} {
        return "accepted: [string range $output 0 200]"
    }
    if {$status != 1} {
        return "status $status: [lindex [split $output \n] 0]"
    }
    if {![regexp -- $pattern $output]} {
        return "message does not match: $output"
    }
    if {$before ne $after} {
        return "build/ changed"
    }
    return refused
}

# Write lpf5's specification with keys changed, dropped or added
# The copy goes under build/test, which the snapshot leaves out, so each case
# keeps every other key of the real specification. A value of - drops the key.
proc edited_spec {name key value args} {
    set edits [dict create $key $value {*}$args]
    set lines {}
    set found {}
    foreach line [split [kearc::slurp [file join $::repository specs lpf5.tcl]] \n] {
        set first [lindex $line 0]
        if {[dict exists $edits $first]} {
            lappend found $first
            if {[dict get $edits $first] eq "-"} {
                continue
            }
            set line "$first [dict get $edits $first]"
        }
        lappend lines $line
    }
    dict for {key value} $edits {
        if {$key ni $found && $value ne "-"} {
            lappend lines "$key $value"
        }
    }
    set folder [file join $::repository build test specs]
    file mkdir $folder
    set path [file join $folder $name.tcl]
    kearc::run::write $path [join $lines \n]

    # Copy the measured peaks, which serve while the network stays lpf5's
    file copy -force [file join $::repository specs lpf5.peaks] [file join $folder $name.peaks]
    return $path
}
