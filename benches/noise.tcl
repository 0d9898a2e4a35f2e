# Measured output noise of the filter at one corner

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require kearc

proc say {message} {
    puts "noise: $message"
    flush stdout
}

proc noise {argv} {
    lassign [kearc::params::spec_workers noise $argv {{corner name {} {} ss_rc_high_hot}}] path workers corner

    # Refuse an unknown corner before sizing
    set corners [kearc::measure::corners [kearc::slurp [file join $kearc::root $kearc::opamp::limits]]]
    if {![dict exists $corners $corner]} {
        kearc::fail "kearc noise: corner '$corner' is not one of [join [dict keys $corners] {, }]"
    }

    # Size the op-amp
    set start [clock milliseconds]
    say "sizing the op-amp for $path"
    set plan [kearc::opamp::plan $path]
    say [format "sized in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Run the filter's noise deck and the op-amps' noise benches
    set start [clock milliseconds]
    set result [kearc::study::measured_noise $plan $corner $workers]
    foreach line [kearc::study::measured_lines $result] {
        say $line
    }
    say [format "finished, measured in %.1f s on %d workers" [expr {([clock milliseconds] - $start) / 1000.0}] $workers]
    return 0
}

proc run {argv} {
    return [kearc::guard noise [list noise $argv]]
}
exit [run $argv]
