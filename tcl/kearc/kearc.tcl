# kearc package

namespace eval kearc {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable version 0.1
}

# Load the steps
foreach part {params cli spec tracks kit range run bank string layout_bank layout_string measure} {
    set path [file join [file dirname [info script]] $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide kearc $kearc::version
