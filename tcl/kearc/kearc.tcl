# kearc package

namespace eval kearc {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable version 0.1
}

# Load the steps
foreach part {params run cli spec tracks kit range bank string layout_bank layout_string measure budget cheby values gmid leg study opamp opbench bq2bench tones opamp_page} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part

package provide kearc $kearc::version
