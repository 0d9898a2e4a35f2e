# Last biquad bench

namespace eval kearc::bq2bench {
    # Tracking errors of the legs' gm against 1/R_k
    variable errors {-0.08 0.0 0.08}

    # Sweep, points per decade from fstart to fstop in Hz
    variable per_decade 1000
    variable fstart 1e3
    variable fstop 1e8

    # Largest offset of the sweep's first phase from the DC phase, in degrees
    # At 1 kHz a biquad of 5 MHz and Q 5.6 is 4e-5 degrees off, so a larger
    # offset means a sweep that starts too near f0 or a response that is no
    # lowpass.
    variable start_limit 1.0

    # Differential gain of the ideal op-amp
    variable ideal_gain 1e6

    # Devices of each op-amp whose operating point the deck prints
    variable watched {XTAIL XINP XFP XNCP XPCP XLP}

    variable marker bq2_section_done
    variable figures {f0_hz gain_f0 gain_dc phase_start_deg}
}

# Print a progress line
proc kearc::bq2bench::say {message} {
    puts "bq2_bench: $message"
    flush stdout
}

# Integrators of the last biquad, as {lossy integrator}
proc kearc::bq2bench::integrators {design} {
    set last [lindex [dict get $design sections] end]
    if {[dict get $last kind] eq "fos"} {
        kearc::fail "kearc bq2bench: the last section of [dict get $design spec name] is no biquad"
    }
    set names [dict get $design names]
    set result {}
    foreach suffix {a b} {
        set name [dict get $last name]$suffix
        if {[lsearch -exact $names $name] < 0} {
            kearc::fail "kearc bq2bench: the design has no integrator $name"
        }
        lappend result $name
    }
    return $result
}

# Name of a net in the bench, the net itself unless the map names it
proc kearc::bq2bench::rename {map net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $net
}

# Nets and capacitors of a section of consecutive integrators
# The nets that drive its input resistor become inp and inn, its outputs
# outp and outn, and VSS the ground. Returns the map, the drive nets, the
# summing nodes, the outputs and the capacitors.
proc kearc::bq2bench::nets {design members} {
    set names [dict get $design names]
    set first [lsearch -exact $names [lindex $members 0]]
    set last [lsearch -exact $names [lindex $members end]]
    lassign [kearc::values::outputs $names [expr {$first - 1}]] drive_p drive_n
    lassign [kearc::values::outputs $names $last] out_p out_n
    set map [list $drive_p inp $drive_n inn $out_p outp $out_n outn VSS 0]
    set summing {}
    set outputs {}
    set capacitors {}
    foreach name $members {
        set index [lsearch -exact $names $name]
        set capacitance [lindex [dict get $design capacitances] $index]
        foreach node [kearc::values::summing $names $index] half {p n} {
            lassign $node x o
            lappend summing $x
            lappend outputs $o
            lappend capacitors [list C${name}_$half [rename $map $x] [rename $map $o] $capacitance]
        }
    }
    return [dict create map $map drive_p $drive_p drive_n $drive_n summing $summing outputs $outputs capacitors $capacitors]
}

# Nets, strings, capacitors and legs of the last biquad
proc kearc::bq2bench::bench {plan} {
    set design [dict get $plan setting design]
    set names [dict get $design names]
    lassign [integrators $design] a b
    set section_nets [nets $design [list $a $b]]
    dict with section_nets {}

    # Keep the strings into the summing nodes, the level shifts included
    set strings {}
    foreach string [kearc::values::all_strings $design] {
        lassign $string name half from to n p ohms
        if {$to in $summing || $from in $summing} {
            foreach net [list $from $to] {
                if {$net ni $summing && $net ni $outputs && $net ni [list $drive_p $drive_n VSS]} {
                    kearc::fail "kearc bq2bench: $name joins $net, which lies outside the section"
                }
            }
            lappend strings [list R${name}_$half [rename $map $from] [rename $map $to] $ohms]
        } elseif {$from in $outputs} {
            kearc::fail "kearc bq2bench: $name loads the section's output $from, which the bench leaves out"
        }
    }

    # Take the legs of both sets, on the inputs and at the driving ends
    set sources {}
    foreach key {inputs both} {
        set options [dict replace [dict get $design options] legs $key]
        set source [kearc::values::design [dict get $design spec] $options [dict get $design r_unit] [dict get $design units]]
        if {[kearc::values::all_strings $source] ne [kearc::values::all_strings $design]} {
            kearc::fail "kearc bq2bench: the design with legs on $key has other resistors"
        }
        lappend sources $key $source
    }
    set legs [dict create]
    foreach {key source} $sources {
        set rows {}
        foreach leg [dict get $source legs] {
            set opamp [dict get $leg opamp]
            if {$opamp ni [list $a $b]} {
                continue
            }
            set side [kearc::opamp::leg_side $design $leg]
            set gate [dict get $leg gate]
            if {$gate ni $outputs && $gate ni [list $drive_p $drive_n]} {
                kearc::fail "kearc bq2bench: a leg of $opamp has its gate on $gate, outside the section"
            }
            lappend rows [dict create name G${opamp}_[dict get $leg resistor]_$side fold ${opamp}_fold$side \
                gate [rename $map $gate] gm [dict get $leg gm] kind [dict get $leg kind]]
        }
        dict set legs $key $rows
    }

    # Name the op-amps' pins
    # The capacitor from OUTP joins xn, which goes to the inverting input.
    set opamps {}
    foreach name [list $a $b] {
        lassign [kearc::values::summing $names [lsearch -exact $names $name]] xn xp
        lassign [lmap node [list $xn $xp] {rename $map [lindex $node 0]}] minus plus
        lappend opamps [dict create name $name inp $plus inn $minus outp [rename $map [lindex $xn 1]] outn [rename $map [lindex $xp 1]]]
    }
    set section [lindex [dict get $design sections] end]
    return [dict create names [list $a $b] strings $strings capacitors $capacitors legs $legs opamps $opamps \
        f0 [dict get $section f0] q [dict get $section q]]
}

# Ideal op-amp with the ports of kearc_opamp
# The folding and bias pins sit on sources, so that the bench's legs and
# bias currents find a path and change nothing.
proc kearc::bq2bench::ideal_opamp {fold_level} {
    variable ideal_gain
    set half [expr {$ideal_gain / 2.0}]
    return [join [list \
        "* kearc_opamp stand-in, an ideal fully differential op-amp, written by kearc bq2bench" \
        "" \
        ".subckt kearc_opamp [join $kearc::opamp::ports]" \
        "Ep OUTP VOCM INP INN $half" \
        "En OUTN VOCM INN INP $half" \
        [format "Vfoldp FOLDP VSS dc %.4f" $fold_level] \
        [format "Vfoldn FOLDN VSS dc %.4f" $fold_level] \
        "Vtail IBTAIL VSS dc 0" \
        "Vfold IBFOLD VSS dc 0" \
        "Vcm IBCM VSS dc 0" \
        "Vcas IBCAS VSS dc 0" \
        ".ends kearc_opamp" ""] \n]
}

# Section netlist at one corner
# options holds legs (inputs, both or none), error (the legs' gm error),
# tail (the factor on IBTAIL), follow (1 to raise IBFOLD so that each folding
# source carries the added half tail current) and ideal (1 for ideal
# op-amps). The legs' DC current stays the case's leg current at each folding
# node, whatever the legs, so that the op-amps' operating point is the same
# in every setting.
proc kearc::bq2bench::netlist {bench plan corner options} {
    set options [dict merge {legs inputs error 0.0 tail 1.0 follow 0 ideal 0} $options]
    dict with options {}
    if {$legs ni {inputs both none}} {
        kearc::fail "kearc bq2bench: legs must be inputs, both or none, got '$legs'"
    }
    foreach {key value} [list error $error tail $tail] {
        if {![kearc::measure::number $value]} {
            kearc::fail "kearc bq2bench: $key must be a number, got '$value'"
        }
    }
    set setting [dict get $plan setting]
    set case $corner/sim
    set sized [dict get $plan sized]
    set instances [dict get $plan instances]
    set vocm [dict get $setting spec vocm]
    set r [dict get $instances [lindex [dict get $bench names] 0] corners $case r]

    set lines [list "* Last biquad at $corner, legs $legs, error [format %+g [expr {100 * $error}]] %, tail x$tail[expr {$follow ? " with the folding sources" : ""}],\
        [expr {$ideal ? "ideal" : "transistor"}] op-amps, written by kearc bq2bench" ""]
    lappend lines ".include opamp.spice"
    if {!$ideal} {
        lappend lines ".include res_unit.spice"
    }

    # Resistors at the corner, capacitors as the code would tune them
    lappend lines "" "* Resistors at r = [format %.6f $r]"
    foreach string [dict get $bench strings] {
        lassign $string name from to ohms
        lappend lines [format "%s %s %s %.8g" $name $from $to [expr {$ohms * $r}]]
    }
    lappend lines "" "* Capacitors at C / r"
    foreach capacitor [dict get $bench capacitors] {
        lassign $capacitor name top bottom farads
        lappend lines [format "%s %s %s %.8g" $name $top $bottom [expr {$farads / $r}]]
    }

    # Place the op-amps with their bias currents
    foreach opamp [dict get $bench opamps] {
        set name [dict get $opamp name]
        set instance [dict get $instances $name]
        set entry [dict get $instance corners $case]
        if {abs([dict get $entry r] / $r - 1) > 1e-9} {
            kearc::fail "kearc bq2bench: $name has r [dict get $entry r] at $corner, not $r"
        }
        set bias [kearc::opamp::bias $sized $instance $case]
        if {$follow} {
            set added [expr {($tail - 1) * [dict get $bias ibtail] * $kearc::opamp::tail_ratio / 2}]
            dict set bias ibfold [expr {[dict get $bias ibfold] + $added / [dict get $sized sizes fold nf]}]
        }
        lappend lines "" "* $name and its bias"
        lappend lines [join [list X$name [dict get $opamp inp] [dict get $opamp inn] [dict get $opamp outp] [dict get $opamp outn] \
            ${name}_foldp ${name}_foldn vocm ${name}_ibtail ${name}_ibfold ${name}_ibcm ${name}_ibcas vdd 0 kearc_opamp]]
        lappend lines [format "I%s_tail %s_ibtail 0 dc %.6g" $name $name [expr {$tail * [dict get $bias ibtail]}]]
        foreach key {fold cm cas} {
            lappend lines [format "I%s_%s vdd %s_ib%s dc %.6g" $name $key $name $key [dict get $bias ib$key]]
        }
        lappend lines "* DC current of $name's legs at each folding node"
        foreach side {p n} {
            lappend lines [format "I%s_leg%s %s_fold%s 0 dc %.6g" $name $side $name $side [dict get $entry leg]]
        }
    }

    # Add the legs' controlled currents
    if {$legs ne "none"} {
        lappend lines "" "* Legs, gm = (1 + error) / R_k at the corner"
        foreach leg [dict get $bench legs $legs] {
            set gm [expr {(1 + $error) * [dict get $leg gm] / $r}]
            lappend lines [format "%s %s 0 %s vocm %.8g" [dict get $leg name] [dict get $leg fold] [dict get $leg gate] $gm]
        }
    }

    # Start the transistor-level op-amps near their levels
    # The folding nodes are left free, since a start there led the deck with
    # legs 8 % strong at ss_rc_low_cold into a latched solution, and the
    # deck's control solves again where one still latches.
    if {!$ideal} {
        set nodes {}
        foreach opamp [dict get $bench opamps] {
            set name [dict get $opamp name]
            lappend nodes "v([dict get $opamp outp])=$vocm" "v([dict get $opamp outn])=$vocm" "v(x$name.cms)=$vocm"
        }
        lappend lines "" ".nodeset [join $nodes]"
    }
    lappend lines ""
    return [join $lines \n]
}

# Control lines that solve the operating point again where it latched
# Decks whose legs are ideal can land on a solution with the op-amps' outputs
# beyond the rails, which only the ideal legs and their DC sinks can hold.
# Each of a direct solution, source stepping and gmin stepping lands there
# at some corner, so a latched deck tries the next in that order.
proc kearc::bq2bench::latch_lines {bench vdd} {
    set tests {}
    foreach opamp [dict get $bench opamps] {
        foreach key {outp outn} {
            set net [dict get $opamp $key]
            lappend tests "(v($net) gt $vdd)" "(v($net) lt 0)"
        }
    }
    set test "let latched = [join $tests { or }]"
    return [list "op" $test \
        "if latched" "  echo \"latch: the outputs sit beyond the rails, solving again by source stepping\"" \
        "  option gminsteps=0" "  op" "  $test" "end" \
        "if latched" "  echo \"latch: the outputs sit beyond the rails, solving again with gmin stepping\"" \
        "  option gminsteps=100" "  op" "end"]
}

# Model of a watched device of the op-amp
proc kearc::bq2bench::model {device} {
    dict for {group members} [kearc::opamp::devices] {
        foreach member $members {
            if {[lindex $member 0] eq $device} {
                return [expr {[string match *pfet* [kearc::opamp::role_device [lindex $member end]]] ? "pfet_01v8" : "nfet_01v8"}]
            }
        }
    }
    kearc::fail "kearc bq2bench: the op-amp has no device $device"
}

# Print lines of the watched devices and the nodes of each op-amp
proc kearc::bq2bench::op_prints {bench} {
    variable watched
    set lines {}
    foreach opamp [dict get $bench opamps] {
        set name [dict get $opamp name]
        foreach device $watched {
            set inner "@m.x$name.[string tolower $device].msky130_fd_pr__[model $device]"
            foreach key {id gm gds vds vdsat} {
                set variable ${name}_[string tolower $device]_$key
                lappend lines "let $variable = $inner\[$key\]" "print $variable"
            }
        }
        foreach pin {outp outn} {
            lappend lines "let ${name}_${pin}_dc = v([dict get $opamp $pin])" "print ${name}_${pin}_dc"
        }
        foreach side {p n} {
            lappend lines "let ${name}_fold${side}_dc = v(${name}_fold$side)" "print ${name}_fold${side}_dc"
        }
    }
    return $lines
}

# Names of the figures that op_prints gives
proc kearc::bq2bench::op_figures {bench} {
    set result {}
    foreach line [op_prints $bench] {
        if {[regexp {^print (\S+)$} $line -> name]} {
            lappend result $name
        }
    }
    return $result
}

# Least saturation margin of the watched devices, as {volts device}
proc kearc::bq2bench::margin {values names} {
    variable watched
    set least ""
    foreach name $names {
        foreach device $watched {
            set key ${name}_[string tolower $device]
            set margin [expr {abs([dict get $values ${key}_vds]) - abs([dict get $values ${key}_vdsat])}]
            if {$least eq "" || $margin < $least} {
                set least $margin
                set at "$device of $name"
            }
        }
    }
    return [list $least $at]
}

# Write the start-up file, the section and the deck into a run folder
# section is the netlist text that section.spice holds, prints the lines
# that print the operating point. The folder's kit.spice must exist.
proc kearc::bq2bench::write_deck {folder spec section prints {latch {}}} {
    variable per_decade
    variable fstart
    variable fstop
    if {![file readable [file join $folder kit.spice]]} {
        kearc::fail "kearc bq2bench: $folder has no kit.spice"
    }
    file copy -force [file join $kearc::root benches spiceinit] [file join $folder .spiceinit]
    kearc::run::write [file join $folder section.spice] $section
    kearc::measure::deck $folder bq2_section.spice [list @VDD@ [dict get $spec vdd] @VOCM@ [dict get $spec vocm] \
        @OP_PRINTS@ [join $prints \n] @PER_DECADE@ $per_decade @FSTART@ $fstart @FSTOP@ $fstop \
        @LATCH@ [join $latch \n]]
    return bq2_section.spice
}

# Fill a run folder for one deck
proc kearc::bq2bench::prepare {folder bench plan corner options} {
    set options [dict merge {legs inputs error 0.0 tail 1.0 follow 0 ideal 0} $options]
    set setting [dict get $plan setting]
    set ideal [dict get $options ideal]
    kearc::measure::prepare_kit $folder [dict get $setting corners $corner] [expr {!$ideal}]
    if {$ideal} {
        kearc::run::write [file join $folder opamp.spice] [ideal_opamp [dict get $plan sized fold_level]]
        set prints [list "* the ideal op-amps have no devices to print"]
    } else {
        kearc::run::write [file join $folder opamp.spice] [kearc::opamp::netlist [dict get $plan sized]]
        file copy -force [file join $kearc::root cells kearc_res_unit.spice] [file join $folder res_unit.spice]
        set prints [op_prints $bench]
    }
    set latch [expr {$ideal ? {} : [latch_lines $bench [dict get $setting spec vdd]]}]
    return [write_deck $folder [dict get $setting spec] [netlist $bench $plan $corner $options] $prints $latch]
}

# Read f0, Q and the other figures of one deck's result
# result is a dict of code and output as kearc::run::decks returns it, and
# extra names figures beyond f0 and the gains that must be printed.
proc kearc::bq2bench::read {result what {extra {}}} {
    variable marker
    variable figures
    variable fstart
    variable fstop
    variable start_limit
    lassign [kearc::measure::finished $result $what $marker bq2_section "kearc bq2bench"] parsed problems
    set values [dict create]
    foreach key [concat $figures $extra] {
        set value [kearc::measure::figure $parsed $key problems]
        if {$value ne ""} {
            dict set values $key $value
        }
    }

    # Judge the crossing, the gains and the start of the sweep
    if {[dict exists $values f0_hz]} {
        set f0 [dict get $values f0_hz]
        if {$f0 < $fstart || $f0 > $fstop} {
            lappend problems "f0 $f0 Hz lies outside the sweep from $fstart to $fstop Hz"
        }
    }
    foreach key {gain_dc gain_f0} {
        if {[dict exists $values $key] && [dict get $values $key] <= 0} {
            lappend problems "$key is [dict get $values $key], not above zero"
        }
    }
    if {[dict exists $values phase_start_deg] && abs([dict get $values phase_start_deg]) > $start_limit} {
        lappend problems [format "the sweep starts %.3g degrees off the DC phase, beyond %g" \
            [dict get $values phase_start_deg] $start_limit]
    }
    if {[llength $problems]} {
        kearc::fail "kearc bq2bench: $what failed: [join $problems {; }]"
    }
    dict set values q [expr {[dict get $values gain_f0] / [dict get $values gain_dc]}]
    return $values
}

# Shift of a figure against its reference, in percent
proc kearc::bq2bench::shift {value reference} {
    foreach number [list $value $reference] {
        if {![kearc::measure::number $number] || $number <= 0} {
            kearc::fail "kearc bq2bench: a shift needs two figures above zero, got '$value' against '$reference'"
        }
    }
    return [expr {100.0 * ($value / $reference - 1)}]
}

# Check readings, a list of {label value}
proc kearc::bq2bench::check_readings {readings} {
    if {![llength $readings]} {
        kearc::fail "kearc bq2bench: no readings to judge"
    }
    foreach reading $readings {
        if {[llength $reading] != 2 || ![kearc::measure::number [lindex $reading 1]]} {
            kearc::fail "kearc bq2bench: the reading '$reading' is no label and number"
        }
    }
}

# Reading of largest magnitude, as {value label}
proc kearc::bq2bench::worst {readings} {
    check_readings $readings
    set worst ""
    foreach reading $readings {
        lassign $reading label value
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
            set at $label
        }
    }
    return [list $worst $at]
}

# Spread of readings, as a dict of spread, high, high_at, low and low_at
proc kearc::bq2bench::spread {readings} {
    check_readings $readings
    set high ""
    set low ""
    foreach reading $readings {
        lassign $reading label value
        if {$high eq "" || $value > $high} {
            set high $value
            set high_at $label
        }
        if {$low eq "" || $value < $low} {
            set low $value
            set low_at $label
        }
    }
    return [dict create spread [expr {$high - $low}] high $high high_at $high_at low $low low_at $low_at]
}

# Name of a setting
proc kearc::bq2bench::setting_name {legs error} {
    if {$legs eq "none"} {
        return none
    }
    return [format %s/%+g $legs [expr {round(100 * $error)}]]
}

# Settings of the run as {name options}
proc kearc::bq2bench::settings {{tail 1.0} {follow 0}} {
    variable errors
    set common [dict create tail $tail follow $follow]
    set result [list ideal [dict merge $common {legs inputs error 0.0 ideal 1}]]
    lappend result none [dict merge $common {legs none error 0.0 ideal 0}]
    foreach legs {inputs both} {
        foreach error $errors {
            lappend result [setting_name $legs $error] [dict merge $common [dict create legs $legs error $error ideal 0]]
        }
    }
    return $result
}

# Run decks of given settings and corners, returning figures by setting and corner
proc kearc::bq2bench::run_decks {plan workers settings corners tag} {
    set bench [bench $plan]
    set extra [op_figures $bench]
    set parent [kearc::run::folder $tag]
    set jobs {}
    set keys {}
    try {
        foreach corner $corners {
            foreach {name options} $settings {
                set folder [file join $parent [string map {/ _ + p - m} $name]_$corner]
                file mkdir $folder
                lappend jobs [list $folder [prepare $folder $bench $plan $corner $options]]
                lappend keys [list $name $corner [dict get $options ideal]]
            }
        }
        say "$tag: [llength $jobs] decks on $workers workers"
        set start [clock milliseconds]
        variable progress [dict create keys $keys extra $extra count [llength $jobs] done 0 figures {}]
        kearc::run::decks $jobs $workers kearc::bq2bench::deck_finished
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set figures [dict get $progress figures]
    } finally {
        file delete -force $parent
    }
    return [dict create figures $figures decks [llength $jobs] seconds $seconds bench $bench]
}

# Read a finished deck and report it
proc kearc::bq2bench::deck_finished {index result} {
    variable progress
    lassign [lindex [dict get $progress keys] $index] name corner ideal
    set extra {}
    if {!$ideal} {
        set extra [dict get $progress extra]
    }
    set values [read $result "$name at $corner" $extra]
    dict set progress figures $name $corner $values
    dict incr progress done
    say [format "%3d/%d %-10s %-16s f0 %.5g Hz  Q %.4f  %.1f s" [dict get $progress done] [dict get $progress count] \
        $name $corner [dict get $values f0_hz] [dict get $values q] [dict get $result seconds]]
}

# Shifts of every setting against the ideal section at its corner
proc kearc::bq2bench::shifts {figures} {
    if {![dict exists $figures ideal]} {
        kearc::fail "kearc bq2bench: the run has no ideal section to compare with"
    }
    set ideal [dict get $figures ideal]
    dict for {name corners} $figures {
        if {$name eq "ideal"} {
            continue
        }
        dict for {corner values} $corners {
            if {![dict exists $ideal $corner]} {
                kearc::fail "kearc bq2bench: no ideal section at $corner"
            }
            foreach key {f0_hz q} label {f0_shift q_shift} {
                dict set figures $name $corner $label [shift [dict get $values $key] [dict get $ideal $corner $key]]
            }
        }
    }
    return $figures
}

# Worst shifts and spreads of a run's figures
# Spreads are taken over corners at each setting, and over corners and the
# tracking errors together for each set of legs.
proc kearc::bq2bench::summary {figures} {
    variable errors
    set result [dict create]
    dict for {name corners} $figures {
        if {$name eq "ideal"} {
            continue
        }
        foreach key {f0_shift q_shift} {
            set readings {}
            dict for {corner values} $corners {
                lappend readings [list $corner [dict get $values $key]]
            }
            dict set result setting $name $key worst [worst $readings]
            dict set result setting $name $key spread [spread $readings]
        }
    }
    foreach legs {inputs both} {
        foreach key {f0_shift q_shift} {
            set readings {}
            foreach error $errors {
                set name [setting_name $legs $error]
                if {![dict exists $figures $name]} {
                    continue
                }
                dict for {corner values} [dict get $figures $name] {
                    lappend readings [list "$corner at [format %+g [expr {round(100 * $error)}]] %" [dict get $values $key]]
                }
            }
            if {[llength $readings]} {
                dict set result legs $legs $key worst [worst $readings]
                dict set result legs $legs $key spread [spread $readings]
            }
        }
    }
    return $result
}

# Run the bench at every corner and setting
# Returns figures by setting and corner with their shifts against the ideal
# section, the summary, and the deck count and wall time.
proc kearc::bq2bench::run_all {plan workers} {
    set corners [dict keys [dict get $plan setting corners]]
    set run [run_decks $plan $workers [settings] $corners bq2bench]
    set figures [shifts [dict get $run figures]]
    return [dict create figures $figures summary [summary $figures] decks [dict get $run decks] \
        seconds [dict get $run seconds] section [dict create f0 [dict get $run bench f0] q [dict get $run bench q]]]
}

# Run the bench at a few corners with IBTAIL of the section's op-amps scaled
# With follow, IBFOLD rises with it. Returns a dict by scale of what run_all
# returns for those corners.
proc kearc::bq2bench::run_tail {plan workers corners scales {follow 0}} {
    set result [dict create]
    foreach scale $scales {
        set run [run_decks $plan $workers [settings $scale $follow] $corners bq2bench-tail]
        set figures [shifts [dict get $run figures]]
        dict set result $scale [dict create figures $figures summary [summary $figures] \
            decks [dict get $run decks] seconds [dict get $run seconds]]
    }
    return $result
}

# Order of the settings in the tables
proc kearc::bq2bench::columns {} {
    variable errors
    set result [list none]
    foreach legs {inputs both} {
        foreach error $errors {
            lappend result [setting_name $legs $error]
        }
    }
    return $result
}

# Table of one shift by corner and setting
proc kearc::bq2bench::shift_table {figures key} {
    set names [lmap name [columns] {expr {[dict exists $figures $name] ? $name : [continue]}}]
    set line [format "  %-16s" corner]
    foreach name $names {
        append line [format " %10s" $name]
    }
    set lines [list $line]
    dict for {corner values} [dict get $figures ideal] {
        set line [format "  %-16s" $corner]
        foreach name $names {
            append line [format " %+10.2f" [dict get $figures $name $corner $key]]
        }
        lappend lines $line
    }
    return $lines
}

# Lines of a run's report
proc kearc::bq2bench::report_lines {run} {
    set figures [dict get $run figures]
    set summary [dict get $run summary]
    set lines {}
    lappend lines [format "Ideal section, design f0 %.4f MHz and Q %.4f" \
        [expr {[dict get $run section f0] / 1e6}] [dict get $run section q]]
    dict for {corner values} [dict get $figures ideal] {
        lappend lines [format "  %-16s f0 %.4f MHz  Q %.4f" $corner [expr {[dict get $values f0_hz] / 1e6}] [dict get $values q]]
    }
    foreach key {f0_shift q_shift} label {f0 Q} {
        lappend lines "" "$label shift against the ideal section (%)"
        lappend lines {*}[shift_table $figures $key]
    }
    lappend lines "" "Worst shift and spread over the corners of each setting (%)"
    lappend lines [format "  %-10s %9s %-16s %8s   %9s %-16s %8s" setting "f0 worst" at spread "Q worst" at spread]
    foreach name [columns] {
        if {![dict exists $summary setting $name]} {
            continue
        }
        set line [format "  %-10s" $name]
        foreach key {f0_shift q_shift} {
            lassign [dict get $summary setting $name $key worst] value at
            append line [format " %+9.2f %-16s %8.2f  " $value $at [dict get $summary setting $name $key spread spread]]
        }
        lappend lines $line
    }
    lappend lines "" "Spread over corners and tracking errors together (%)"
    foreach legs {inputs both} {
        foreach key {f0_shift q_shift} label {f0 Q} {
            set entry [dict get $summary legs $legs $key]
            lassign [dict get $entry worst] value at
            lappend lines [format "  %-7s %-3s spread %6.2f, from %+.2f at %s to %+.2f at %s; worst %+.2f at %s" $legs $label \
                [dict get $entry spread spread] [dict get $entry spread low] [dict get $entry spread low_at] \
                [dict get $entry spread high] [dict get $entry spread high_at] $value $at]
        }
    }
    return $lines
}

# Figures of some corners only
proc kearc::bq2bench::only {figures corners} {
    set result [dict create]
    dict for {name values} $figures {
        foreach corner $corners {
            if {![dict exists $values $corner]} {
                kearc::fail "kearc bq2bench: $name has no figures at $corner"
            }
            dict set result $name $corner [dict get $values $corner]
        }
    }
    return $result
}

# Q's change per percent of tracking error at a corner, in percent
proc kearc::bq2bench::sensitivity {figures legs corner key} {
    variable errors
    set low [dict get $figures [setting_name $legs [lindex $errors 0]] $corner $key]
    set high [dict get $figures [setting_name $legs [lindex $errors end]] $corner $key]
    set centre [dict get $figures [setting_name $legs 0.0] $corner $key]
    set span [expr {100.0 * ([lindex $errors end] - [lindex $errors 0])}]
    return [expr {100.0 * ($high - $low) / $centre / $span}]
}

# Exponent k and gm of spread ~ gm^-k at a target, from the two largest gm
proc kearc::bq2bench::reach {points target} {
    set points [lsort -real -index 0 $points]
    lassign [lindex $points end-1] gm1 spread1
    lassign [lindex $points end] gm2 spread2
    if {$spread2 >= $spread1 || $spread2 <= 0} {
        return [list "" ""]
    }
    set k [expr {log($spread1 / $spread2) / log($gm2 / $gm1)}]
    return [list $k [expr {$gm2 * pow($spread2 / $target, 1.0 / $k)}]]
}

# Least cascode current of the op-amps, as {amperes name}
proc kearc::bq2bench::cascode {values names} {
    set least ""
    foreach name $names {
        set current [expr {abs([dict get $values ${name}_xncp_id])}]
        if {$least eq "" || $current < $least} {
            set least $current
            set at $name
        }
    }
    return [list $least $at]
}

# Lines of the tail study
# studies is a list of {label figures}, each figures as run_all gives them,
# names the section's op-amps. A study in which a watched device leaves
# saturation, or a cascode carries less than the op-amp's cascode floor, at
# any corner is shown but left out of the reach.
proc kearc::bq2bench::tail_lines {studies corners names {target 1.0}} {
    variable errors
    lassign $names a b
    set lines [list "Tail study at [join $corners {, }]"]
    lappend lines [format "  %-8s %-16s %7s %7s %7s %-12s %7s  %-7s %8s %8s %8s %8s %8s" study corner "gm a" "gm b" \
        "margin" "(mV) at" "Icas" legs "f0 (%)" "Q (%)" "Q at -8" "Q at +8" "dQ/de"]
    set points [dict create inputs {} both {}]
    foreach {label figures} $studies {
        set broken {}
        foreach corner $corners {
            set values [dict get $figures inputs/+0 $corner]
            lassign [margin $values $names] least at
            if {$least < 0} {
                lappend broken "$at at $corner"
            }
            lassign [cascode $values $names] current owner
            if {$current < $kearc::opamp::cascode_floor} {
                lappend broken [format "XNCP of %s at %s carries %.1f uA" $owner $corner [expr {1e6 * $current}]]
            }
            foreach legs {inputs both} {
                set name [setting_name $legs 0.0]
                lappend lines [format "  %-8s %-16s %7.3f %7.3f %+7.0f %-12s %7.1f  %-7s %+8.2f %+8.2f %+8.2f %+8.2f %+8.3f" $label $corner \
                    [expr {1e3 * [dict get $values ${a}_xinp_gm]}] [expr {1e3 * [dict get $values ${b}_xinp_gm]}] \
                    [expr {1e3 * $least}] [lindex $at 0]/[lindex $at end] [expr {1e6 * $current}] $legs \
                    [dict get $figures $name $corner f0_shift] [dict get $figures $name $corner q_shift] \
                    [dict get $figures [setting_name $legs [lindex $errors 0]] $corner q_shift] \
                    [dict get $figures [setting_name $legs [lindex $errors end]] $corner q_shift] \
                    [sensitivity $figures $legs $corner q]]
            }
        }
        set summary [summary $figures]
        set gm [expr {([dict get $figures inputs/+0 tt ${a}_xinp_gm] + [dict get $figures inputs/+0 tt ${b}_xinp_gm]) / 2}]
        foreach legs {inputs both} {
            set corner_spread [dict get $summary setting [setting_name $legs 0.0] q_shift spread spread]
            set all_spread [dict get $summary legs $legs q_shift spread spread]
            if {![llength $broken]} {
                dict lappend points $legs [list $gm $corner_spread $all_spread [sensitivity $figures $legs tt q]]
            }
            lappend lines [format "  %-8s %-7s Q spread over the corners at e = 0 %6.2f %%, over corners and e %6.2f %%" \
                $label $legs $corner_spread $all_spread]
        }
        if {[llength $broken]} {
            lappend lines "  $label is out of its operating point: [join $broken {, }]; its figures stay out of the reach"
        }
    }

    # Extrapolate the gm that meets the target and the tracking it allows
    lappend lines "" "Reach of a Q spread of $target % (spread ~ gm^-k through the two largest gm at tt of the studies in their operating point)"
    foreach legs {inputs both} {
        set rows [dict get $points $legs]
        foreach index {1 2} label {"over the corners at e = 0" "over corners and e"} {
            lassign [reach [lmap row $rows {list [lindex $row 0] [lindex $row $index]}] $target] k gm
            if {[llength $rows] < 2} {
                lappend lines [format "  %-7s %-26s fewer than two studies in their operating point" $legs $label]
            } elseif {$k eq ""} {
                lappend lines [format "  %-7s %-26s the spread does not fall with gm" $legs $label]
            } else {
                lappend lines [format "  %-7s %-26s k %.2f, gm %.2f mS" $legs $label $k [expr {1e3 * $gm}]]
            }
        }
        if {![llength $rows]} {
            continue
        }
        lassign [lindex $rows 0] gm corner_spread all_spread slope
        set alone [expr {$target / 2.0 / abs($slope)}]
        set allowed [expr {max(0.0, $target - $corner_spread) / 2.0 / abs($slope)}]
        lappend lines [format "  %-7s at gm %.3f mS and tt, dQ/de %+.3f %% per %%: tracking within +-%.3f %% alone, or +-%.3f %% beside the corner spread of %.2f %%, keeps Q within %g %%" \
            $legs [expr {1e3 * $gm}] $slope $alone $allowed $corner_spread $target]
    }
    return $lines
}
