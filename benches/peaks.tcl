# Peak cascode swing of every op-amp from two-tone runs of its section

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require kearc

proc peaks {argv} {
    lassign [kearc::params::spec_workers peaks $argv] path workers
    set start [clock milliseconds]

    # Size the op-amp, or take its owner's
    kearc::tones::say "sizing the op-amp for $path"
    set plan [kearc::tones::plan $path]
    set design [dict get $plan setting design]

    # Run every section at every corner, a tone pair at a time
    set peaks [dict create]
    set sources [dict create]
    set lowest Inf
    set highest 0
    foreach set $kearc::tones::tone_sets {
        lassign $set first second low high
        set kearc::tones::tones [list $first $second]
        set kearc::tones::products [list $low $high]
        set lowest [expr {min($lowest, $first)}]
        set highest [expr {max($highest, $second)}]
        set label [format "%.1f and %.1f MHz" [expr {$first / 1e6}] [expr {$second / 1e6}]]
        kearc::tones::say "tones at $label"
        set run [kearc::tones::run $plan $kearc::tones::corners $workers]
        puts ""
        puts "Cascode currents with tones at $label, against kearc's estimate, the resistor currents at [format %.1f $kearc::opamp::swing] V"
        puts [join [kearc::tones::cascode_lines $run $plan] \n]
        puts ""
        puts "Sections with the [dict get $run drive] drive, against the ideal filter with [format %.0f [expr {1e3 * $kearc::tones::level}]] mV tones at its input"
        puts [join [kearc::tones::section_lines $run $plan] \n]
        puts ""
        kearc::tones::say [format "%d decks in %.1f s on %d workers" [dict get $run decks] [dict get $run seconds] $workers]
        set doubts [kearc::tones::doubts $run]
        foreach line $doubts {
            kearc::tones::say "doubt: $line"
        }

        # Write no peaks from clipped readings
        if {[llength $doubts]} {
            kearc::fail "kearc tones: [llength $doubts] readings with tones at $label are clipped, so $path gets no peaks file"
        }

        # Keep the greatest peak at tt
        foreach name [dict get $design names] {
            foreach section [dict keys [dict get $run readings]] {
                if {[dict exists $run readings $section tt opamps $name]} {
                    set peak [dict get $run readings $section tt opamps $name peak]
                    if {![dict exists $peaks $name] || $peak > [dict get $peaks $name]} {
                        dict set peaks $name $peak
                        dict set sources $name $label
                    }
                }
            }
        }
    }
    dict for {name peak} $peaks {
        kearc::tones::say [format "%s peaks at %.1f uA with tones at %s" $name [expr {1e6 * $peak}] [dict get $sources $name]]
    }

    # Write the greatest peaks
    set command [format "tclsh benches/peaks.tcl spec=%s over tone pairs from %.1f to %.1f MHz" $path [expr {$lowest / 1e6}] [expr {$highest / 1e6}]]
    set target [kearc::tones::peaks_path $path]
    kearc::run::write $target.part [kearc::tones::peaks_text $command $design $peaks [dict get $run drive]]
    file rename -force $target.part $target
    kearc::tones::read_peaks $target $design
    kearc::tones::say "$target written"
    kearc::tones::say [format "finished in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    return 0
}

proc run {argv} {
    return [kearc::guard peaks [list peaks $argv]]
}
exit [run $argv]
