# Noise against supply study

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require kearc

proc run {argv} {
    return [kearc::guard study [list kearc::study::main $argv]]
}
exit [run $argv]
