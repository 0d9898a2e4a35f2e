# Op-amp sizing, benches and page

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require kearc

proc run {argv} {
    return [kearc::guard opamp [list kearc::opamp_page::main $argv]]
}
exit [run $argv]
