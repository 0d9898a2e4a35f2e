# Noise against supply study

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require kearc
exit [kearc::guard study {kearc::study::main $argv}]
