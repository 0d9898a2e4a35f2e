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
