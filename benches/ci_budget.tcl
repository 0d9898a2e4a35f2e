# CI budget runner

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require kearc

proc run {argv} {
    return [kearc::guard ci_budget [list kearc::budget::main $argv]]
}
exit [run $argv]
