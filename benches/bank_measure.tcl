# Bank measurement runner

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require kearc

if {[catch {kearc::measure::bank $argv} status options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "KEARC"} {
        puts stderr $status
        exit 1
    }
    puts stderr "bank_measure: internal error: $status"
    puts stderr [dict get $options -errorinfo]
    exit 3
}
exit $status
