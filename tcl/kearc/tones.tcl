# Two-tone section bench

namespace eval kearc::tones {
    # Tones and third-order products in Hz
    variable tones {4.5e6 4.6e6}
    variable products {4.4e6 4.7e6}

    # Tone pairs and products that a peaks file takes the greatest swing over
    # The first section's and the first biquad's outputs carry more below
    # the bandedge, where they have more gain in the filter, so the pairs
    # span the band and not only the IMD row's tones.
    variable tone_sets {
        {4.5e6 4.6e6 4.4e6 4.7e6}
        {2.0e6 2.1e6 1.9e6 2.2e6}
        {1.0e6 1.1e6 0.9e6 1.2e6}
        {0.5e6 0.6e6 0.4e6 0.7e6}
    }

    # Differential amplitude of each tone in V
    # The output drive scales each tone to this level at the section's
    # output. The filter drive scales it to what the section's output carries
    # in the whole ideal filter with this level at the filter's input.
    variable level 0.4
    variable drives {output filter}
    variable drive filter

    # Transient in s
    # The window of 10 us holds whole periods of 100 kHz, the tones' common
    # divisor, so that both tones and both products fall on bins of a
    # rectangular DFT over its 1024 steps.
    variable tmax 4.88e-9
    variable settle 3e-6
    variable window 10e-6
    variable points 1024

    variable corners {tt ff_rc_low_hot}
    variable marker section_tones_done
    variable data tones.data

    # Relative tolerances of a bin's place, a grid step and a fingerprint
    # The record's times carry nine digits, so two steps of 9.77 ns may
    # differ by some 1e-6 of a step.
    variable coherence 1e-6
    variable grid 1e-4
    variable fingerprint 1e-6

    # Cascodes of each output branch, as device and side
    variable cascodes {XNCP p XNCN n}
}

# Print a progress line
proc kearc::tones::say {message} {
    puts "tones: $message"
    flush stdout
}

# Plan of a specification, with its owner's op-amp where it names one
# The op-amps are sized from the resistor-current estimate, which lies above
# every peak the bench has measured, so that their branches stay class A
# while the bench measures the peaks that size them.
proc kearc::tones::plan {path} {
    set spec [kearc::spec::read $path]
    set name [dict get $spec name]
    if {[dict exists $spec opamp_owner] && [dict get $spec opamp_owner] ne $name} {
        set owner [dict get $spec opamp_owner]
        set owner_path [file join [file dirname $path] $owner.tcl]
        if {![file readable $owner_path]} {
            kearc::fail "kearc tones: $path takes its op-amp from $owner, but $owner_path cannot be read"
        }
        return [kearc::opamp::check_plan $path $owner_path estimate]
    }
    return [kearc::opamp::plan $path estimate]
}

# Sections of a design in the order of the cascade, each with its integrators
proc kearc::tones::sections {design} {
    set names [dict get $design names]
    set result {}
    foreach section [dict get $design sections] {
        set name [dict get $section name]
        set kind [dict get $section kind]
        set members [lsearch -all -inline -regexp $names "^${name}\[a-z\]?\$"]
        set count [expr {$kind eq "fos" ? 1 : 2}]
        if {[llength $members] != $count} {
            kearc::fail "kearc tones: section $name has the integrators '$members', not $count"
        }
        set first [lsearch -exact $names [lindex $members 0]]
        if {[lrange $names $first [expr {$first + $count - 1}]] ne $members} {
            kearc::fail "kearc tones: the integrators of section $name do not follow each other"
        }
        lappend result [dict create name $name kind $kind f0 [dict get $section f0] q [dict get $section q] integrators $members]
    }
    return $result
}

# Nets, strings, capacitors and legs of one section
# The nets that drive its input resistor become inp and inn, its outputs
# outp and outn, and VSS the ground. A string from its outputs into the next
# section's summing node ends on a source at that node's level, which stands
# for the next op-amp's virtual ground.
proc kearc::tones::bench {design section} {
    set names [dict get $design names]
    set entry ""
    foreach candidate [sections $design] {
        if {[dict get $candidate name] eq $section} {
            set entry $candidate
        }
    }
    if {$entry eq ""} {
        kearc::fail "kearc tones: the design has no section $section (it has [join [lmap candidate [sections $design] {dict get $candidate name}] {, }])"
    }
    set members [dict get $entry integrators]
    set section_nets [kearc::bq2bench::nets $design $members]
    dict with section_nets {}

    # Find the level of every summing node
    set levels [dict create]
    foreach shift [dict get $design shifts] {
        foreach end [dict get $shift ends] {
            dict set levels [lindex $end 0] [dict get $shift vicm]
        }
    }

    # Keep the strings into the summing nodes and hold those it drives beyond
    set strings {}
    set holds [dict create]
    foreach string [kearc::values::all_strings $design] {
        lassign $string name half from to n p ohms
        if {$to in $summing || $from in $summing} {
            foreach net [list $from $to] {
                if {$net ni $summing && $net ni $outputs && $net ni [list $drive_p $drive_n VSS]} {
                    kearc::fail "kearc tones: $name joins $net, which lies outside section $section"
                }
            }
            lappend strings [list R${name}_$half [kearc::bq2bench::rename $map $from] [kearc::bq2bench::rename $map $to] $ohms]
        } elseif {$from in $outputs} {
            if {![dict exists $levels $to]} {
                kearc::fail "kearc tones: $name runs from section $section to $to, which is no summing node"
            }
            dict set holds hold_$to [dict get $levels $to]
            lappend strings [list R${name}_$half [kearc::bq2bench::rename $map $from] hold_$to $ohms]
        }
    }

    # Take the design's own legs of the section's op-amps
    set key [dict get $design options legs]
    set rows {}
    foreach leg [dict get $design legs] {
        set opamp [dict get $leg opamp]
        if {$opamp ni $members} {
            continue
        }
        set side [kearc::opamp::leg_side $design $leg]
        set gate [dict get $leg gate]
        if {$gate ni $outputs && $gate ni [list $drive_p $drive_n]} {
            kearc::fail "kearc tones: a leg of $opamp has its gate on $gate, outside section $section"
        }
        lappend rows [dict create name G${opamp}_[dict get $leg resistor]_$side fold ${opamp}_fold$side \
            gate [kearc::bq2bench::rename $map $gate] gm [dict get $leg gm] kind [dict get $leg kind]]
    }

    # Name the op-amps' pins
    # The capacitor from OUTP joins xn, which goes to the inverting input.
    set opamps {}
    foreach name $members {
        lassign [kearc::values::summing $names [lsearch -exact $names $name]] xn xp
        lassign [lmap node [list $xn $xp] {kearc::bq2bench::rename $map [lindex $node 0]}] minus plus
        lappend opamps [dict create name $name inp $plus inn $minus outp [kearc::bq2bench::rename $map [lindex $xn 1]] \
            outn [kearc::bq2bench::rename $map [lindex $xp 1]]]
    }
    return [dict create section $section kind [dict get $entry kind] names $members strings $strings capacitors $capacitors \
        legs [dict create $key $rows] key $key opamps $opamps holds $holds f0 [dict get $entry f0] q [dict get $entry q]]
}

# Section netlist at one corner, with transistor-level op-amps and ideal legs
proc kearc::tones::netlist {bench plan corner} {
    set text [kearc::bq2bench::netlist $bench $plan $corner [dict create legs [dict get $bench key]]]
    set lines [split $text \n]
    lset lines 0 "* Section [dict get $bench section] at $corner, legs [dict get $bench key], transistor op-amps and ideal legs, written by kearc tones"
    if {[dict size [dict get $bench holds]]} {
        lappend lines "* Next section's summing nodes, held at their level"
        dict for {net volts} [dict get $bench holds] {
            lappend lines [format "V%s %s 0 dc %.6f" $net $net $volts]
        }
        lappend lines ""
    }
    return [join $lines \n]
}

# Instance path of a cascode's model in the section
proc kearc::tones::device {name device} {
    return "@m.x$name.[string tolower $device].msky130_fd_pr__nfet_01v8\[id\]"
}

# Names of the current figures of an op-amp side
proc kearc::tones::figure_names {name side} {
    return [list ${name}_nc${side}_dc ${name}_nc${side}_least ${name}_nc${side}_greatest]
}

# Control lines of the deck: operating point prints, saves and window prints
proc kearc::tones::control {bench} {
    variable cascodes
    set op {}
    set saves {}
    set tran {}
    foreach opamp [dict get $bench opamps] {
        set name [dict get $opamp name]
        lappend saves v([dict get $opamp outp]) v([dict get $opamp outn])
        lappend tran "let ${name}_out = abs(v([dict get $opamp outp]) - v([dict get $opamp outn]))" \
            "let ${name}_out_peak = vecmax(${name}_out)" "print ${name}_out_peak"
    }
    foreach name [dict get $bench names] {
        foreach {device side} $cascodes {
            lassign [figure_names $name $side] dc least greatest
            set vector [device $name $device]
            lappend op "let $dc = $vector" "print $dc"
            lappend saves $vector
            lappend tran "let ${name}_nc$side = $vector" "let $least = vecmin(${name}_nc$side)" "print $least" \
                "let $greatest = vecmax(${name}_nc$side)" "print $greatest"
        }
    }
    return [dict create op $op saves $saves tran $tran]
}

# Fill a run folder for one section at one corner
proc kearc::tones::prepare {folder bench plan corner targets} {
    variable tones
    variable tmax
    variable settle
    variable window
    variable points
    set setting [dict get $plan setting]
    if {![dict exists $setting corners $corner]} {
        kearc::fail "kearc tones: no corner $corner in the limits (known: [join [dict keys [dict get $setting corners]] {, }])"
    }
    kearc::measure::prepare_kit $folder [dict get $setting corners $corner]
    file copy -force [file join $kearc::root benches spiceinit] [file join $folder .spiceinit]
    kearc::run::write [file join $folder opamp.spice] [kearc::opamp::netlist [dict get $plan sized]]
    file copy -force [file join $kearc::root cells kearc_res_unit.spice] [file join $folder res_unit.spice]
    kearc::run::write [file join $folder section.spice] [netlist $bench $plan $corner]
    set control [control $bench]
    set spec [dict get $setting spec]
    kearc::measure::deck $folder section_tones.spice [list @VDD@ [dict get $spec vdd] @VOCM@ [dict get $spec vocm] \
        @F1@ [lindex $tones 0] @F2@ [lindex $tones 1] \
        @LEVEL1@ [format %.6g [lindex $targets 0]] @LEVEL2@ [format %.6g [lindex $targets 1]] \
        @OP_PRINTS@ [join [dict get $control op] \n] @SAVES@ [join [dict get $control saves]] \
        @LATCH@ [join [kearc::bq2bench::latch_lines $bench [dict get $spec vdd]] \n] \
        @TRAN_PRINTS@ [join [dict get $control tran] \n] \
        @TSTEP@ [format %.10g [expr {$window / $points}]] @TSTOP@ [format %.10g [expr {$settle + $window}]] \
        @TSTART@ [format %.10g $settle] @TMAX@ [format %.10g $tmax]]
    return section_tones.spice
}

# Read a written record as {times values}
proc kearc::tones::record {path} {
    if {![file readable $path]} {
        kearc::fail "kearc tones: the record $path is missing"
    }
    set times {}
    set values {}
    set number 0
    foreach line [split [kearc::slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![kearc::measure::number [lindex $words 0]] || ![kearc::measure::number [lindex $words 1]]} {
            kearc::fail "kearc tones: line $number of $path is no time and value: '$line'"
        }
        lappend times [lindex $words 0]
        lappend values [lindex $words 1]
    }
    if {[llength $times] < 2} {
        kearc::fail "kearc tones: the record $path holds fewer than two samples"
    }
    return [list $times $values]
}

# Keep one span of a uniform record from its first sample
# A last sample at the start plus the span repeats the first one's phase, so
# it is dropped.
proc kearc::tones::trim {times values span} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        kearc::fail "kearc tones: a record needs as many values as times, and two at least"
    }
    set start [lindex $times 0]
    set step [expr {[lindex $times 1] - $start}]
    if {$step <= 0} {
        kearc::fail "kearc tones: the record's time does not rise"
    }
    set end [expr {$start + $span - $step / 2}]
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $end} {
            break
        }
        lappend kept_times $time
        lappend kept_values $value
    }
    return [list $kept_times $kept_values]
}

# Amplitudes of a uniform record at given frequencies
# The DFT has a rectangular window over the whole record, so each frequency
# must fall on a bin, a whole number of periods in the record's length, and
# the steps must be equal. Any other record is refused.
proc kearc::tones::spectrum {times values frequencies} {
    variable coherence
    variable grid
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        kearc::fail "kearc tones: a record needs as many values as times, and two at least"
    }
    foreach time $times value $values {
        if {![kearc::measure::number $time] || ![kearc::measure::number $value]} {
            kearc::fail "kearc tones: the sample '$time $value' is no time and value"
        }
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        kearc::fail "kearc tones: the record's time does not rise"
    }
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times [expr {$index - 1}]]}]
        if {abs($gap / $step - 1) > $grid} {
            kearc::fail [format "kearc tones: the record's step at sample %d is %.6g s against %.6g s, not uniform" $index $gap $step]
        }
    }
    set length [expr {$count * $step}]
    set pi [expr {acos(-1)}]
    set result {}
    foreach frequency $frequencies {
        set bin [expr {$frequency * $length}]
        set whole [expr {round($bin)}]
        if {abs($bin - $whole) > $coherence * $bin || $whole < 1} {
            kearc::fail [format "kearc tones: %.6g Hz lies at bin %.6f of a %.6g s record, off a whole bin, so the window is not coherent" \
                $frequency $bin $length]
        }
        if {2 * $whole >= $count} {
            kearc::fail [format "kearc tones: %.6g Hz lies at bin %d, at or past the Nyquist bin of %d samples" $frequency $whole $count]
        }
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set phase [expr {2 * $pi * $whole * $index / $count}]
            set real [expr {$real + $value * cos($phase)}]
            set imaginary [expr {$imaginary - $value * sin($phase)}]
            incr index
        }
        lappend result [expr {2.0 * hypot($real, $imaginary) / $count}]
    }
    return $result
}

# IMD3 of a record over the window, in dBc
# The larger product counts against the mean of the tones.
proc kearc::tones::imd3 {times values} {
    variable tones
    variable products
    variable window
    lassign [trim $times $values $window] times values
    lassign [spectrum $times $values [concat $tones $products]] low high below above
    set mean [expr {($low + $high) / 2}]
    set product [expr {max($below, $above)}]
    if {$mean <= 0 || $product <= 0} {
        kearc::fail "kearc tones: the record reads tones of $low and $high and products of $below and $above, no ratio"
    }
    return [dict create imd3 [expr {20 * log10($product / $mean)}] tones [list $low $high] products [list $below $above] \
        samples [llength $times]]
}

# Peak swing and least current of an op-amp's cascodes
# sides is a list of {label dc least greatest} in A. The swing of a side is
# the greater of its fall below and rise above DC.
proc kearc::tones::swing {sides} {
    if {![llength $sides]} {
        kearc::fail "kearc tones: no cascode to read"
    }
    set peak ""
    set least ""
    foreach side $sides {
        if {[llength $side] != 4} {
            kearc::fail "kearc tones: the cascode reading '$side' is no label, DC, least and greatest"
        }
        lassign $side label dc low high
        foreach value [list $dc $low $high] {
            if {![kearc::measure::number $value]} {
                kearc::fail "kearc tones: the cascode reading '$side' holds '$value', no number"
            }
        }
        if {$low > $high} {
            kearc::fail "kearc tones: the cascode $label reads a least current above its greatest"
        }
        set swing [expr {max($dc - $low, $high - $dc)}]
        if {$peak eq "" || $swing > $peak} {
            set peak $swing
            set peak_at $label
        }
        if {$least eq "" || $low < $least} {
            set least $low
            set least_at $label
        }
    }
    return [dict create peak $peak peak_at $peak_at least $least least_at $least_at]
}

# Read one deck's figures, its record and its readings
# result is a dict of code and output as kearc::run::decks returns it.
proc kearc::tones::read {result what names folder} {
    variable marker
    variable cascodes
    variable settle
    variable window
    variable tmax
    variable data
    lassign [kearc::measure::finished $result $what $marker section_tones "kearc tones"] parsed problems
    set keys {tone_1 tone_2 gain_1 gain_2 amplitude_1 amplitude_2 tran_first tran_last}
    foreach name $names {
        lappend keys ${name}_out_peak
        foreach {device side} $cascodes {
            lappend keys {*}[figure_names $name $side]
        }
    }
    set values [dict create]
    foreach key $keys {
        set value [kearc::measure::figure $parsed $key problems]
        if {$value ne ""} {
            dict set values $key $value
        }
    }

    # Judge the sweep, the gains and the span of the window
    foreach key {tone_1 tone_2} tone $kearc::tones::tones {
        if {[dict exists $values $key] && abs([dict get $values $key] / $tone - 1) > $kearc::tones::coherence} {
            lappend problems "the gain was read at [dict get $values $key] Hz, not at $tone Hz"
        }
    }
    foreach key {gain_1 gain_2} {
        if {[dict exists $values $key] && [dict get $values $key] <= 0} {
            lappend problems "$key is [dict get $values $key], not above zero"
        }
    }
    if {[dict exists $values tran_first] && abs([dict get $values tran_first] - $settle) > $tmax} {
        lappend problems [format "the window starts at %s s, not at %g s" [dict get $values tran_first] $settle]
    }
    if {[dict exists $values tran_last] && abs([dict get $values tran_last] - $settle - $window) > $tmax} {
        lappend problems [format "the window ends at %s s, not at %g s" [dict get $values tran_last] [expr {$settle + $window}]]
    }
    if {[llength $problems]} {
        kearc::fail "kearc tones: $what failed: [join $problems {; }]"
    }

    # Read the cascodes and the output's spectrum
    set opamps [dict create]
    foreach name $names {
        set sides {}
        foreach {device side} $cascodes {
            lassign [figure_names $name $side] dc least greatest
            lappend sides [list $device [dict get $values $dc] [dict get $values $least] [dict get $values $greatest]]
        }
        dict set opamps $name [dict merge [swing $sides] [dict create sides $sides]]
    }
    set spectrum [imd3 {*}[record [file join $folder $data]]]
    return [dict merge $values $spectrum [dict create opamps $opamps]]
}

# Levels of the two tones at a section's output for a drive
proc kearc::tones::targets {design section drive} {
    variable tones
    variable level
    variable drives
    if {$drive ni $drives} {
        kearc::fail "kearc tones: the drive must be one of [join $drives {, }], got '$drive'"
    }
    if {$drive eq "output"} {
        return [list $level $level]
    }
    return [lmap tone $tones {expr {$level * [lindex [ideal_gain $design $section $tone] 1]}}]
}

# Run every section at every corner
# Returns the readings by section and corner, the deck count and the wall time.
proc kearc::tones::run {plan {corners ""} {workers 1} {sections ""} {drive ""}} {
    variable progress
    if {$corners eq ""} {
        set corners $kearc::tones::corners
    }
    if {$drive eq ""} {
        set drive $kearc::tones::drive
    }
    set design [dict get $plan setting design]
    if {$sections eq ""} {
        set sections [lmap section [sections $design] {dict get $section name}]
    }
    set parent [kearc::run::folder tones]
    set jobs {}
    set keys {}
    set benches [dict create]
    set levels [dict create]
    try {
        foreach section $sections {
            dict set benches $section [bench $design $section]
            dict set levels $section [targets $design $section $drive]
            foreach corner $corners {
                set folder [file join $parent ${section}_$corner]
                file mkdir $folder
                lappend jobs [list $folder [prepare $folder [dict get $benches $section] $plan $corner [dict get $levels $section]]]
                lappend keys [list $section $corner $folder]
            }
        }
        say "[llength $jobs] decks on $workers workers, $drive drive"
        set start [clock milliseconds]
        set progress [dict create keys $keys benches $benches count [llength $jobs] done 0 readings {}]
        kearc::run::decks $jobs $workers kearc::tones::deck_finished
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set readings [dict create]
        foreach key $keys {
            lassign $key section corner
            dict set readings $section $corner [dict get $progress readings $section $corner]
        }
    } finally {
        file delete -force $parent
    }
    return [dict create readings $readings benches $benches levels $levels drive $drive corners $corners \
        decks [llength $jobs] seconds $seconds]
}

# Read a finished deck and report it
proc kearc::tones::deck_finished {index result} {
    variable progress
    lassign [lindex [dict get $progress keys] $index] section corner folder
    set names [dict get $progress benches $section names]
    set values [read $result "$section at $corner" $names $folder]
    dict set progress readings $section $corner $values
    dict incr progress done
    set peaks [lmap name $names {format "%s %.1f uA" $name [expr {1e6 * [dict get $values opamps $name peak]}]}]
    say [format "%2d/%d %-4s %-14s IMD3 %6.1f dBc, peak %s, %.1f s" [dict get $progress done] [dict get $progress count] \
        $section $corner [dict get $values imd3] [join $peaks {, }] [dict get $result seconds]]
}

# Gain of the ideal section at a frequency, from the design's own network
# The section's output over the output that drives it, or over the filter's
# input for the first section.
proc kearc::tones::ideal_gain {design section frequency} {
    set names [dict get $design names]
    set bench [bench $design $section]
    set first [lsearch -exact $names [lindex [dict get $bench names] 0]]
    set last [lsearch -exact $names [lindex [dict get $bench names] end]]
    set nodes [kearc::values::solve [dict get $design real_rates] [dict get $design real_inputs] [expr {2 * acos(-1) * $frequency}]]
    set drive [expr {$first > 0 ? [kearc::values::cabs [lindex $nodes [expr {$first - 1}]]] : 1.0}]
    return [list [expr {[kearc::values::cabs [lindex $nodes $last]] / $drive}] [kearc::values::cabs [lindex $nodes $last]]]
}

# Lines of the cascode table of a run
proc kearc::tones::cascode_lines {run plan} {
    set instances [dict get $plan instances]
    set estimates [kearc::opamp::estimate [dict get $plan setting design]]
    set format "%-7s %-6s %-14s %8s %8s %8s %8s %8s %-5s %9s %6s %7s"
    set lines [list [format $format section op-amp corner "DC p" "DC n" least greatest peak at estimate ratio output]]
    lappend lines [format $format "" "" "" (uA) (uA) (uA) (uA) (uA) "" (uA) "" (V)]
    set format "%-7s %-6s %-14s %8.1f %8.1f %8.1f %8.1f %8.1f %-5s %9.1f %6.3f %7.3f"
    dict for {section corners} [dict get $run readings] {
        dict for {corner values} $corners {
            foreach name [dict get $run benches $section names] {
                set reading [dict get $values opamps $name]
                lassign [dict get $reading sides] p n
                set estimate [expr {[dict get $estimates $name] / [dict get $instances $name corners $corner/sim r]}]
                lappend lines [format $format $section $name $corner [expr {1e6 * [lindex $p 1]}] [expr {1e6 * [lindex $n 1]}] \
                    [expr {1e6 * [dict get $reading least]}] [expr {1e6 * max([lindex $p 3], [lindex $n 3])}] \
                    [expr {1e6 * [dict get $reading peak]}] [dict get $reading peak_at] [expr {1e6 * $estimate}] \
                    [expr {[dict get $reading peak] / $estimate}] [dict get $values ${name}_out_peak]]
            }
        }
    }
    return $lines
}

# Lines of the section table of a run
# The ideal gain comes from the design's network, and the filter columns
# give what the section's output carries per tone in the whole ideal filter
# with the level at the filter's input.
proc kearc::tones::section_lines {run plan} {
    variable tones
    variable level
    set design [dict get $plan setting design]
    set format "%-7s %-14s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s"
    set lines [list [format $format section corner "gain 1" "gain 2" "ideal 1" "ideal 2" "in 1" "in 2" "out 1" "out 2" \
        "filter 1" "filter 2" IMD3]]
    lappend lines [format $format "" "" "" "" "" "" (mV) (mV) (mV) (mV) (mV) (mV) (dBc)]
    set format "%-7s %-14s %8.3f %8.3f %8.3f %8.3f %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %8.2f"
    dict for {section corners} [dict get $run readings] {
        lassign [ideal_gain $design $section [lindex $tones 0]] ideal_1 filter_1
        lassign [ideal_gain $design $section [lindex $tones 1]] ideal_2 filter_2
        lassign [dict get $run levels $section] out_1 out_2
        dict for {corner values} $corners {
            lappend lines [format $format $section $corner [dict get $values gain_1] [dict get $values gain_2] $ideal_1 $ideal_2 \
                [expr {1e3 * [dict get $values amplitude_1]}] [expr {1e3 * [dict get $values amplitude_2]}] \
                [expr {1e3 * $out_1}] [expr {1e3 * $out_2}] \
                [expr {1e3 * $level * $filter_1}] [expr {1e3 * $level * $filter_2}] [dict get $values imd3]]
        }
    }
    return $lines
}

# Readings that are no class-A measurement
# A cascode that falls to the op-amp's cascode floor, or a section whose
# IMD3 is past the imd3 row, has clipped, so its peak reads low.
proc kearc::tones::doubts {run} {
    set limit [kearc::study::limit [kearc::slurp [file join $kearc::root $kearc::opamp::limits]] imd3 max]
    set lines {}
    dict for {section corners} [dict get $run readings] {
        dict for {corner values} $corners {
            if {[dict get $values imd3] > $limit} {
                lappend lines [format "%s at %s reads an IMD3 of %.1f dBc, past the imd3 row's %g dBc, so its op-amps' peaks are clipped readings" \
                    $section $corner [dict get $values imd3] $limit]
            }
            dict for {name reading} [dict get $values opamps] {
                if {[dict get $reading least] <= $kearc::opamp::cascode_floor} {
                    lappend lines [format "the cascode %s of %s at %s falls to %.1f uA, at or below the %.0f uA floor, so its peak is a clipped reading" \
                        [dict get $reading least_at] $name $corner [expr {1e6 * [dict get $reading least]}] [expr {1e6 * $kearc::opamp::cascode_floor}]]
                }
            }
        }
    }
    return $lines
}

# Peaks file of a specification
proc kearc::tones::peaks_path {path} {
    return [file rootname $path].peaks
}

# Network an op-amp is measured on, its capacitance and conductances
proc kearc::tones::fingerprint {design name} {
    set names [dict get $design names]
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        kearc::fail "kearc tones: the design has no op-amp $name"
    }
    return [dict create capacitance [lindex [dict get $design capacitances] $index] \
        driven [kearc::opamp::conductance [kearc::opamp::driven $design $name]] \
        inputs [kearc::opamp::conductance [kearc::opamp::inputs $design $name]]]
}

# Text of a peaks file
# peaks is a dict of op-amp name and peak swing in A, command the command
# that measured them and drive the drive of their run.
proc kearc::tones::peaks_text {command design peaks drive} {
    set lines [list "# Written by $command with the $drive drive: peak cascode swing at tt of each op-amp in A, with its capacitance in F and the conductances it drives and takes in S"]
    foreach name [dict get $design names] {
        if {![dict exists $peaks $name]} {
            kearc::fail "kearc tones: no peak was measured for $name"
        }
        set print [fingerprint $design $name]
        lappend lines [format "%s peak %.6e capacitance %.12g driven %.12g inputs %.12g" $name [dict get $peaks $name] \
            [dict get $print capacitance] [dict get $print driven] [dict get $print inputs]]
    }
    return [join $lines \n]\n
}

# Read a peaks file for a design, as a dict of op-amp name and peak in A
proc kearc::tones::read_peaks {path design} {
    variable fingerprint
    variable drive
    set again "run `make peaks` to measure them again"
    if {![file readable $path]} {
        kearc::fail "kearc tones: the peaks file $path cannot be read, $again"
    }
    set lines [split [kearc::slurp $path] \n]
    if {![regexp {^# Written by .* with the (\S+) drive: } [lindex $lines 0] -> given]} {
        kearc::fail "kearc tones: $path does not begin with the line that names its generator and drive, $again"
    }
    if {$given ne $drive} {
        kearc::fail "kearc tones: $path was measured with the $given drive, not the $drive drive, $again"
    }
    set peaks [dict create]
    set prints [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set good [expr {[llength $words] == 9 && [lindex $words 1] eq "peak" && [lindex $words 3] eq "capacitance" \
            && [lindex $words 5] eq "driven" && [lindex $words 7] eq "inputs"}]
        foreach index {2 4 6 8} {
            if {$good && !([kearc::measure::number [lindex $words $index]] && [lindex $words $index] > 0)} {
                set good 0
            }
        }
        if {!$good} {
            kearc::fail "kearc tones: line $number of $path is garbled: '$line', $again"
        }
        set name [lindex $words 0]
        if {[dict exists $peaks $name]} {
            kearc::fail "kearc tones: $path gives $name twice, $again"
        }
        dict set peaks $name [lindex $words 2]
        dict set prints $name [dict create capacitance [lindex $words 4] driven [lindex $words 6] inputs [lindex $words 8]]
    }

    # Hold every op-amp of the design to the network it was measured on
    set names [dict get $design names]
    foreach name [dict keys $peaks] {
        if {$name ni $names} {
            kearc::fail "kearc tones: $path gives a peak of $name, which the design has no op-amp of, $again"
        }
    }
    foreach name $names {
        if {![dict exists $peaks $name]} {
            kearc::fail "kearc tones: $path has no peak of $name, $again"
        }
        dict for {key value} [fingerprint $design $name] {
            set given [dict get $prints $name $key]
            if {abs($given / $value - 1) > $fingerprint} {
                kearc::fail [format "kearc tones: %s was measured on another network, the %s of %s reads %.12g there and %.12g in the design, %s" \
                    $path $key $name $given $value $again]
            }
        }
    }
    return [dict create {*}[concat {*}[lmap name $names {list $name [dict get $peaks $name]}]]]
}
