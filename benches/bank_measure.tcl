# Bank measurement runner

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require kearc

proc run {argv} {
    return [kearc::guard bank_measure [list kearc::measure::bank $argv]]
}
exit [run $argv]
