# Op-amp benches

namespace eval kearc::opbench {
    variable benches {loop cmloop swing noise}

    # Limits
    # Both loops keep phase_limit of phase margin. The differential output at
    # 1 dB of gain loss reaches swing_limit, and every output-stack device
    # keeps margin_limit above its saturation voltage at peak per side.
    variable phase_limit 60.0
    variable swing_limit 0.8
    variable margin_limit 0.0
    variable peak 0.4

    # AC sweep of both loop benches
    variable ac_start 1
    variable ac_stop 1e10
    variable per_decade 40

    # Ramp of the differential input in the swing bench, in V and s
    # The gain is the slope of the output over the input along the ramp,
    # which starts just below zero so that the gain at zero output lies
    # inside it.
    variable swing_back 0.02
    variable swing_sweep 0.4
    variable ramp 1e-3
    variable ramp_step 2e-6
    variable swing_drop 1.0

    # Noise band and sweep
    variable noise_start 1e3
    variable noise_stop 1e7
    variable noise_per_decade 20
    variable density_frequency 1e6
    variable spectrum_file noise_spectrum.dat

    # Output-stack devices with their roles
    variable stack {
        XFP fold XFN fold XNCP ncascode XNCN ncascode
        XPCP pcascode XPCN pcascode XLP load XLN load
    }

    # Node where the common-mode loop is cut, the error amplifier's output
    # The gates it drives move to a new port beside it.
    variable cut_node CMC

    # Counts of the last run
    variable deck_count 0
    variable failed_count 0
}

# Print a progress line
proc kearc::opbench::say {message} {
    puts "opbench: $message"
    flush stdout
}

# Cases of the benches, one per corner in sim mode
proc kearc::opbench::cases {plan} {
    return [lmap corner [dict keys [dict get $plan setting corners]] {string cat $corner /sim}]
}

# Resistor value at a case, formatted for a netlist
proc kearc::opbench::ohms {value r} {
    return [format %.8g [expr {$value * $r}]]
}

# Network of one integrator around its op-amp, as netlist lines
# The op-amp side of the network is netp and netn at the outputs and sump and
# sumn at the summing nodes. Nets that drive the integrator are the source
# drive, at their DC level, and the summing nodes that it drives are the
# source end at vicm.
proc kearc::opbench::network {plan name case {noisy 1}} {
    set design [dict get $plan setting design]
    set instance [dict get $plan instances $name]
    set entry [dict get $instance corners $case]
    set r [dict get $entry r]
    set quiet [expr {$noisy ? "" : " noisy=0"}]
    set lines {}

    # Place the input resistors, mirrored on the other half
    lappend lines "* input resistors"
    set index 0
    set local 0.0
    foreach part [dict get $instance inputs] {
        incr index
        set from [dict get $part from]
        switch -- $from \
            ${name}_op {set ends {netp sumn netn sump}} \
            ${name}_on {set ends {netn sumn netp sump}} \
            default {set ends {drive sumn drive sump}}
        if {$from in [list ${name}_op ${name}_on]} {
            set local [expr {$local + 1.0 / [dict get $part ohms]}]
        }
        set value [ohms [dict get $part ohms] $r]
        lassign $ends a b c d
        lappend lines "Rin${index}n $a $b $value$quiet" "Rin${index}p $c $d $value$quiet"
    }

    # Check that every local part the outputs drive is an input from them
    set driven_local 0.0
    foreach part [dict get $instance driven] {
        if {[dict get $part local]} {
            set driven_local [expr {$driven_local + 1.0 / [dict get $part ohms]}]
        }
    }
    if {abs($driven_local - $local) > 1e-9 * max($local, 1e-12)} {
        kearc::fail "kearc opbench: $name drives [format %.6g $driven_local] S into its own summing nodes\
            but takes [format %.6g $local] S from its outputs"
    }

    # End the resistors into other summing nodes at vicm
    lappend lines "* resistors into other summing nodes"
    set index 0
    foreach part [dict get $instance driven] {
        if {[dict get $part local]} {
            continue
        }
        incr index
        set value [ohms [dict get $part ohms] $r]
        lappend lines "Rout${index}p netp end $value$quiet" "Rout${index}n netn end $value$quiet"
    }

    # Shift the summing nodes to vicm
    lappend lines "* level shift"
    set shift {}
    foreach entry [dict get $design shifts] {
        if {[dict get $entry name] eq "${name}_rshift"} {
            set shift $entry
        }
    }
    if {$shift eq ""} {
        kearc::fail "kearc opbench: the design has no level shift ${name}_rshift"
    }
    set index 0
    foreach part [dict get $shift strings] {
        incr index
        set value [ohms [dict get $part ohms] $r]
        lappend lines "Rshift${index}n sumn 0 $value$quiet" "Rshift${index}p sump 0 $value$quiet"
    }

    # Tune the integrating capacitor to C over r
    lappend lines "* integrating capacitors"
    set farads [format %.8g [expr {[dict get $instance capacitance] / $r}]]
    lappend lines "Cintp sumn netp $farads" "Cintn sump netn $farads"
    return $lines
}

# Legs of one op-amp at its folding nodes, as netlist lines
# The controlled source reads its gate against drive, which sits at vocm. A
# gate on another op-amp's output or on the filter input is drive itself,
# held like every such net of the bench, so that leg keeps its DC current.
proc kearc::opbench::legs {plan name case} {
    set design [dict get $plan setting design]
    set names [dict get $design names]
    set instance [dict get $plan instances $name]
    set entry [dict get $instance corners $case]
    set r [dict get $entry r]
    set g_legs [dict get $instance g_legs]
    lassign [kearc::values::outputs $names [lsearch -exact $names $name]] op on
    set held [kearc::values::outputs $names -1]
    for {set index 0} {$index < [llength $names]} {incr index} {
        if {[lindex $names $index] ne $name} {
            lappend held {*}[kearc::values::outputs $names $index]
        }
    }

    # Place each leg under the output it serves
    set lines {}
    set sums [dict create foldp 0.0 foldn 0.0]
    set index 0
    foreach leg [dict get $design legs] {
        if {[dict get $leg opamp] ne $name} {
            continue
        }
        incr index
        set serves [dict get $leg serves]
        set gate [dict get $leg gate]
        set gm [dict get $leg gm]
        set node fold[kearc::opamp::leg_side $design $leg]
        if {$gate eq $op} {
            set control netp
        } elseif {$gate eq $on} {
            set control netn
        } elseif {$gate in $held} {
            set control drive
        } else {
            kearc::fail "kearc opbench: a leg of $name has its gate on $gate, which is no output and not the filter input"
        }
        dict set sums $node [expr {[dict get $sums $node] + $gm}]
        set side [string index $node end]
        set current [format %.8g [expr {[dict get $entry leg] * $gm / $g_legs}]]
        lappend lines "* [dict get $leg kind] leg of [dict get $leg resistor] gated by $gate" \
            "Ileg$index$side $node 0 dc $current" \
            "Gleg$index$side $node 0 $control drive [format %.8g [expr {$gm / $r}]]"
    }

    # Check that each folding node holds the plan's leg conductance
    if {!$index} {
        kearc::fail "kearc opbench: the design has no legs for $name"
    }
    dict for {node sum} $sums {
        if {abs($sum - $g_legs) > 1e-9 * $g_legs} {
            kearc::fail "kearc opbench: the legs of $name at $node sum to [format %.6g $sum] S, not the plan's [format %.6g $g_legs] S"
        }
    }
    return $lines
}

# Op-amp netlist with a node cut from the gates it drives
# The gates move to a new port NODE_GATE, and the node becomes a port.
proc kearc::opbench::cut_netlist {sized cut_node} {
    set cut_gate ${cut_node}_GATE
    set cell $kearc::opamp::cell
    set gates {}
    dict for {group members} [kearc::opamp::devices] {
        foreach member $members {
            lassign $member device drain gate
            if {$gate eq $cut_node && $drain ne $cut_node} {
                lappend gates $device
            }
        }
    }
    if {![llength $gates]} {
        kearc::fail "kearc opbench: no device of $cell has its gate alone on $cut_node"
    }
    set lines {}
    set seen {}
    set header 0
    foreach line [split [kearc::opamp::netlist $sized] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set line ".subckt ${cell}_cut [join [lrange $words 2 end]] $cut_node $cut_gate"
            incr header
        } elseif {[lindex $words 0] eq ".ends" && [lindex $words 1] eq $cell} {
            set line ".ends ${cell}_cut"
        } elseif {[lindex $words 0] in $gates} {
            if {[lindex $words 2] ne $cut_node} {
                kearc::fail "kearc opbench: [lindex $words 0] of $cell has gate [lindex $words 2], not $cut_node"
            }
            lset words 2 $cut_gate
            set line [join $words]
            lappend seen [lindex $words 0]
        }
        lappend lines $line
    }
    if {$header != 1 || [lsort $seen] ne [lsort $gates]} {
        kearc::fail "kearc opbench: the netlist of $cell holds [join [concat $header $seen] { }], not one header and $gates"
    }
    return [join $lines \n]
}

# Series chains of unit resistors in the op-amp's netlist
# A chain runs through nodes that join exactly two units and touch nothing
# else, and it ends at any other node. Returns a list with a dict of
# members, units, from and to for each chain, in netlist order, with nodes
# in lower case.
proc kearc::opbench::chains {text} {
    set cell $kearc::opamp::cell
    set model kearc_res_unit
    set units {}
    set ends [dict create]
    set touches [dict create]
    set inside 0
    set seen 0

    # Read the cell's lines, counting every node that a unit's ends do not use
    foreach line [kearc::measure::logical_lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$inside} {
                kearc::fail "kearc opbench: the netlist of $cell opens '$line' inside it"
            }
            if {[lindex $words 1] eq [string tolower $cell]} {
                set inside 1
                incr seen
                foreach port [lrange $words 2 end] {
                    dict incr touches $port
                }
            }
            continue
        }
        if {!$inside || $first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        if {$model in $words} {
            if {[llength $words] != 5 || [lindex $words end] ne $model} {
                kearc::fail "kearc opbench: cannot read the unit resistor line '$line' of $cell"
            }
            lassign $words name a b body
            if {$a eq $b} {
                kearc::fail "kearc opbench: the unit resistor line '$line' of $cell joins $a to itself"
            }
            dict lappend ends $a [llength $units]
            dict lappend ends $b [llength $units]
            lappend units [list [lindex [regexp -all -inline {\S+} $line] 0] $a $b]
            dict incr touches $body
            continue
        }
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                dict incr touches $word
            }
        }
    }
    if {$seen != 1 || $inside} {
        kearc::fail "kearc opbench: the netlist holds $seen definitions of $cell[expr {$inside ? ", the last without .ends" : ""}], not one whole"
    }
    if {![llength $units]} {
        kearc::fail "kearc opbench: the netlist of $cell holds no $model"
    }

    # Follow each unit through the inner nodes on both sides
    set inner [dict create]
    dict for {node list} $ends {
        dict set inner $node [expr {[llength $list] == 2 && ![dict exists $touches $node]}]
    }
    set chains {}
    set used [dict create]
    for {set index 0} {$index < [llength $units]} {incr index} {
        if {[dict exists $used $index]} {
            continue
        }
        dict set used $index 1
        set members [list $index]
        lassign [lindex $units $index] name a b
        foreach {side node} [list to $b from $a] {
            set current $index
            while {[dict get $inner $node]} {
                set next [lindex [lsearch -all -inline -not -exact [dict get $ends $node] $current] 0]
                if {[dict exists $used $next]} {
                    kearc::fail "kearc opbench: the units of $cell from [lindex $units $index 0] close a loop\
                        through $node with no end"
                }
                dict set used $next 1
                set members [expr {$side eq "to" ? [concat $members $next] : [concat $next $members]}]
                lassign [lindex $units $next] unused na nb
                set node [expr {$na eq $node ? $nb : $na}]
                set current $next
            }
            set $side $node
        }
        set names [lmap member $members {lindex $units $member 0}]
        if {$from eq $to} {
            kearc::fail "kearc opbench: the chain of $cell from [lindex $names 0] to [lindex $names end] begins and ends on $from"
        }
        lappend chains [dict create members $names units [llength $names] from $from to $to]
    }
    return $chains
}

# Noise source lines of the unit chains at a unit resistance
# ngspice gives res_xhigh_po no thermal noise, so each chain gets 4kT/R
# across its ends. An ideal resistor puts its noise current through the 0 V
# source that shorts it, and a CCCS copies that current across the chain, so
# the operating point and the AC solution stay as they were.
proc kearc::opbench::chain_noise {chains unit_ohm} {
    set lines {}
    set index 0
    foreach chain $chains {
        incr index
        set members [dict get $chain members]
        set ohms [format %.8g [expr {[dict get $chain units] * $unit_ohm}]]
        lappend lines "* thermal noise of [lindex $members 0] to [lindex $members end], [dict get $chain units] units, $ohms Ohm" \
            "Vchain$index chain$index 0 dc 0" \
            "Rchain$index chain$index 0 $ohms" \
            "Fchain$index [dict get $chain from] [dict get $chain to] Vchain$index 1"
    }
    return $lines
}

# Op-amp netlist with the thermal noise of its unit chains
# unit_ohm is the unit's resistance at the corner as ngspice gives it.
proc kearc::opbench::noisy_netlist {text unit_ohm} {
    set cell $kearc::opamp::cell
    set added [chain_noise [chains $text] $unit_ohm]
    set lines {}
    set placed 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".ends" && [lindex $words 1] eq [string tolower $cell]} {
            lappend lines "* unit chains' thermal noise" {*}$added
            incr placed
        }
        lappend lines $line
    }
    if {$placed != 1} {
        kearc::fail "kearc opbench: the netlist of $cell ends $placed times by name, not once"
    }
    return [join $lines \n]
}

# Unit resistance at a case as ngspice gives it, in Ohm
# The kit's resistors inside the op-amp keep their simulated value in the
# physical mode too.
proc kearc::opbench::unit_ohm {plan name case} {
    lassign [split $case /] corner
    set r [dict get $plan instances $name corners $corner/sim r]
    return [expr {[dict get $plan setting range unit_ohm] * $r}]
}

# Read a written input-referred spectrum as a list of {frequency density}
proc kearc::opbench::spectrum {path} {
    set text [string trim [kearc::slurp $path]]
    set points {}
    set previous ""
    if {$text ne ""} {
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 2 || ![kearc::measure::number [lindex $words 0]]
                || ![kearc::measure::number [lindex $words 1]] || [lindex $words 1] <= 0} {
                kearc::fail "kearc opbench: cannot read line '$line' of $path as a frequency and a density"
            }
            lassign $words frequency density
            if {$previous ne "" && $frequency <= $previous} {
                kearc::fail "kearc opbench: the frequencies of $path do not rise at $frequency"
            }
            lappend points [list [expr {double($frequency)}] [expr {double($density)}]]
            set previous $frequency
        }
    }
    if {[llength $points] < 2} {
        kearc::fail "kearc opbench: $path holds [llength $points] points, fewer than two"
    }
    return $points
}

# Print lines for the headroom of the output stack
proc kearc::opbench::headroom_prints {} {
    variable stack
    set lines {}
    foreach {device role} $stack {
        set model [kearc::opamp::role_device $role]
        set inner "@m.xop.[string tolower $device].m$kearc::opamp::prefix$model"
        set name headroom_[string tolower $device]
        lappend lines "let $name = abs($inner\[vds\]) - abs($inner\[vdsat\])" "print $name"
    }
    return $lines
}

# Print lines for the input pair's gm
proc kearc::opbench::input_gm_print {} {
    set model [kearc::opamp::role_device input]
    return "let noise_gm_s = @m.xop.xinp.m$kearc::opamp::prefix$model\[gm\]\nprint noise_gm_s"
}

# Index of the density frequency in the noise sweep
proc kearc::opbench::density_index {frequency} {
    variable noise_start
    variable noise_per_decade
    set index [expr {log10($frequency / $noise_start) * $noise_per_decade}]
    if {abs($index - round($index)) > 1e-6} {
        kearc::fail "kearc opbench: $frequency Hz is not a point of the noise sweep"
    }
    return [expr {round($index)}]
}

# Fill a run folder with one bench of one instance at one case
proc kearc::opbench::prepare {folder plan bench name case} {
    variable benches
    variable ac_start
    variable ac_stop
    variable per_decade
    variable swing_back
    variable swing_sweep
    variable ramp
    variable ramp_step
    variable swing_drop
    variable noise_start
    variable noise_stop
    variable noise_per_decade
    variable density_frequency
    variable peak
    variable cut_node
    variable spectrum_file
    if {$bench ni $benches} {
        kearc::fail "kearc opbench: bench '$bench' is not one of [join $benches {, }]"
    }
    if {![dict exists $plan instances $name]} {
        kearc::fail "kearc opbench: instance '$name' is not one of [join [dict keys [dict get $plan instances]] {, }]"
    }
    set instance [dict get $plan instances $name]
    if {![dict exists $instance corners $case]} {
        kearc::fail "kearc opbench: case '$case' is not one of [join [dict keys [dict get $instance corners]] {, }]"
    }
    set setting [dict get $plan setting]
    set sized [dict get $plan sized]
    set spec [dict get $setting spec]
    lassign [split $case /] corner

    # Copy the start-up file, the kit, the op-amp and the unit resistor
    file copy -force [file join $kearc::root benches spiceinit] [file join $folder .spiceinit]
    kearc::measure::prepare_kit $folder [dict get $setting corners $corner]
    if {$bench eq "cmloop"} {
        kearc::run::write [file join $folder opamp.spice] [cut_netlist $sized $cut_node]\n
    } elseif {$bench eq "noise"} {
        set text [noisy_netlist [kearc::opamp::netlist $sized] [unit_ohm $plan $name $case]]
        kearc::run::write [file join $folder opamp.spice] $text\n
    } else {
        kearc::run::write [file join $folder opamp.spice] [kearc::opamp::netlist $sized]\n
    }
    file copy -force [file join $kearc::root cells kearc_res_unit.spice] [file join $folder res_unit.spice]

    # Fill the template
    set entry [dict get $instance corners $case]
    set bias [kearc::opamp::bias $sized $instance $case]
    set map [list @VDD@ [dict get $spec vdd] @VOCM@ [dict get $spec vocm] @VICM@ [dict get $spec vicm] \
        @IBTAIL@ [dict get $bias ibtail] @IBFOLD@ [dict get $bias ibfold] @IBCM@ [dict get $bias ibcm] \
        @IBCAS@ [dict get $bias ibcas] @LEG@ [dict get $entry leg] \
        @FOLD@ [format %.3f [dict get $sized fold_level]] \
        @NETWORK@ [join [network $plan $name $case [expr {$bench ne "noise"}]] \n] \
        @START@ $ac_start @STOP@ $ac_stop @PER_DECADE@ $per_decade \
        @SWEEP_BACK@ $swing_back @SWEEP@ $swing_sweep @RAMP@ $ramp @RAMP_STEP@ $ramp_step \
        @DROP@ $swing_drop @HEADROOM@ [join [headroom_prints] \n] \
        @HIGH@ [expr {[dict get $spec vocm] + $peak}] @LOW@ [expr {[dict get $spec vocm] - $peak}] \
        @NOISE_START@ $noise_start @NOISE_STOP@ $noise_stop @NOISE_PER_DECADE@ $noise_per_decade \
        @DENSITY_INDEX@ [density_index $density_frequency] @TOP_INDEX@ [density_index $noise_stop] @CUT@ $cut_node \
        @GM@ [input_gm_print] @SPECTRUM@ $spectrum_file]
    if {$bench eq "swing"} {
        lappend map @LEGS@ [join [legs $plan $name $case] \n]
    }
    set deck opamp_$bench.spice
    kearc::measure::deck $folder $deck $map
    return $deck
}

# Figures each bench must print, beside those printed only at a crossing
proc kearc::opbench::needed {bench} {
    variable stack
    switch -- $bench {
        loop {return {loop_t0_db loop_t0_phase loop_peak_db loop_a0_db loop_a0_phase}}
        cmloop {return {cm_error_v cm_t0_db cm_t0_phase cm_peak_db}}
        swing {
            set names {headroom_output headroom_common headroom_input swing_zero_db swing_v swing_max_v}
            foreach {device role} $stack {
                lappend names headroom_[string tolower $device]
            }
            return $names
        }
        noise {return {noise_total_v noise_density_hz noise_density_v noise_top_hz noise_top_v noise_gm_s}}
    }
    kearc::fail "kearc opbench: bench '$bench' is not one of [join $kearc::opbench::benches {, }]"
}

# Read one bench's ngspice output into its figures, or fail naming the fault
# The exit code, every error line, the done marker and every needed figure
# are checked before any figure is taken.
proc kearc::opbench::read {bench output code vocm} {
    variable stack
    variable peak
    variable density_frequency
    variable noise_stop
    set parsed [kearc::measure::past_gmin [kearc::measure::parse $output opamp_${bench}_done]]
    set problems [kearc::measure::carried $parsed]
    if {$code ne "0"} {
        lappend problems "ngspice exited with $code"
    }
    set names [needed $bench]

    # Ask for the crossing of a loop whose gain rises above unity
    set prefix [dict get {loop loop cmloop cm swing {} noise {}} $bench]
    if {$prefix ne "" && [dict exists $parsed ${prefix}_peak_db]
            && [kearc::measure::number [dict get $parsed ${prefix}_peak_db]] && [dict get $parsed ${prefix}_peak_db] > 0} {
        lappend names ${prefix}_ugf_hz ${prefix}_pm_deg
    }
    set values [dict create]
    foreach name $names {
        dict set values $name [kearc::measure::figure $parsed $name problems]
    }
    if {[llength $problems]} {
        kearc::fail "kearc opbench: $bench: [join $problems {; }]"
    }

    # Derive the reported figures
    set result [dict create]
    switch -- $bench {
        loop - cmloop {
            dict set result t0_db [dict get $values ${prefix}_t0_db]
            dict set result peak_db [dict get $values ${prefix}_peak_db]
            dict set result feedback [feedback [dict get $values ${prefix}_t0_phase]]
            if {[dict exists $values ${prefix}_ugf_hz]} {
                dict set result ugf_mhz [expr {[dict get $values ${prefix}_ugf_hz] / 1e6}]
                dict set result pm_deg [dict get $values ${prefix}_pm_deg]
            } else {
                dict set result ugf_mhz none
                dict set result pm_deg none
            }
            if {$bench eq "loop"} {
                dict set result a0_db [dict get $values loop_a0_db]
                dict set result sign [expr {cos([dict get $values loop_a0_phase] * acos(-1) / 180) > 0 ? 1 : -1}]
            } else {
                dict set result error_mv [expr {1e3 * [dict get $values cm_error_v]}]
            }
        }
        swing {
            # Check that the holders held the outputs and balanced the pins
            set hold {}
            if {abs([dict get $values headroom_output] - 2 * $peak) > 2e-3} {
                lappend hold "the outputs were held [format %.4f [dict get $values headroom_output]] V apart, not [expr {2 * $peak}] V"
            }
            if {abs([dict get $values headroom_common] - $vocm) > 2e-3} {
                lappend hold "the outputs were held at a common mode of [format %.4f [dict get $values headroom_common]] V"
            }
            if {abs([dict get $values headroom_input]) > 1e-3} {
                lappend hold "the input pins were left [format %.4f [dict get $values headroom_input]] V apart"
            }
            if {[llength $hold]} {
                kearc::fail "kearc opbench: swing: [join $hold {; }]"
            }
            set least ""
            foreach {device role} $stack {
                set margin [dict get $values headroom_[string tolower $device]]
                if {$least eq "" || $margin < $least} {
                    set least $margin
                    set where $device
                }
            }
            # Refuse a sweep whose output ran against the ramp
            if {[dict get $values swing_v] <= 0 || [dict get $values swing_v] > [dict get $values swing_max_v] + 1e-3} {
                kearc::fail "kearc opbench: swing: the output ran against the input ramp, to\
                    [dict get $values swing_v] V at 1 dB of loss, so the op-amp's sign is not the one wired for"
            }
            dict set result swing_v [dict get $values swing_v]
            dict set result zero_db [dict get $values swing_zero_db]
            dict set result max_v [dict get $values swing_max_v]
            dict set result margin_v $least
            dict set result device $where
        }
        noise {
            set frequency [dict get $values noise_density_hz]
            if {abs($frequency / $density_frequency - 1) > 1e-6} {
                kearc::fail "kearc opbench: noise: the density was read at $frequency Hz, not $density_frequency Hz"
            }
            if {abs([dict get $values noise_top_hz] / $noise_stop - 1) > 1e-6} {
                kearc::fail "kearc opbench: noise: the top density was read at [dict get $values noise_top_hz] Hz, not $noise_stop Hz"
            }
            dict set result noise_uv [expr {1e6 * [dict get $values noise_total_v]}]
            dict set result density_nv [expr {1e9 * [dict get $values noise_density_v]}]
            dict set result top_nv [expr {1e9 * [dict get $values noise_top_v]}]
            if {[dict get $values noise_gm_s] <= 0} {
                kearc::fail "kearc opbench: noise: the input pair's gm reads [dict get $values noise_gm_s] S"
            }
            dict set result gm_s [dict get $values noise_gm_s]
        }
    }
    return $result
}

# Sign of a loop's feedback from the phase of its loop gain at the lowest frequency
# A negative feedback loop gain is positive real there, or rises as s from
# zero, so its phase lies near 0 or +90 degrees. Anything nearer 180 or -90
# degrees is positive feedback.
proc kearc::opbench::feedback {phase} {
    set radians [expr {($phase - 45.0) * acos(-1) / 180}]
    return [expr {cos($radians) > 0 ? "negative" : "positive"}]
}

# Judged figures as bench, figure, sense, limit, unit and text
# sense is least or greatest. A limit of {} is reported without a verdict.
proc kearc::opbench::figures {} {
    variable phase_limit
    variable swing_limit
    variable margin_limit
    return [list \
        loop sign equal 1 "" "the sign of (OUTP - OUTN) over (INP - INN), +1 by the op-amp's interface" \
        loop feedback equal negative "" "the integrator's differential feedback" \
        loop a0_db least {} dB "open-loop differential gain into the integrator's load" \
        loop ugf_mhz least {} MHz "unity-gain frequency of the differential loop gain" \
        loop pm_deg least $phase_limit deg "phase margin of the differential loop" \
        cmloop feedback equal negative "" "the common-mode loop's feedback" \
        cmloop t0_db least {} dB "DC gain of the common-mode loop" \
        cmloop ugf_mhz least {} MHz "unity-gain frequency of the common-mode loop" \
        cmloop pm_deg least $phase_limit deg "phase margin of the common-mode loop" \
        cmloop error_mv largest {} mV "output common mode against vocm" \
        swing swing_v least $swing_limit V "differential output at 1 dB of gain loss" \
        swing margin_v least $margin_limit V "least Vds - Vdsat of the output stack at vocm +- peak" \
        noise noise_uv greatest {} uVrms "input-referred noise from 1 kHz to 10 MHz" \
        noise density_nv greatest {} nV/rtHz "input-referred density at 1 MHz" \
        noise top_nv greatest {} nV/rtHz "input-referred density at 10 MHz"]
}

# Pick the worst reading of one figure over instances and cases
# readings is a dict of instance, case and figures. Returns a dict of
# verdict (pass, fail or report), worst, instance, case and problems. A
# reading that is not a number fails the figure, and so does a limit missed
# by the worst reading. Ties keep the first reading met.
proc kearc::opbench::judge {readings figure sense limit} {
    set worst ""
    set at {}
    set problems {}
    set count 0
    dict for {instance cases} $readings {
        dict for {case figures} $cases {
            incr count
            if {[dict exists $figures failed]} {
                lappend problems "$instance at $case failed: [dict get $figures failed]"
                continue
            }
            if {![dict exists $figures $figure]} {
                lappend problems "$instance at $case has no $figure"
                continue
            }
            set value [dict get $figures $figure]
            if {$sense eq "equal"} {
                if {$value ne $limit} {
                    lappend problems "$instance at $case reads $value"
                    if {$worst eq ""} {
                        set worst $value
                        set at [list $instance $case]
                    }
                }
                continue
            }
            if {![kearc::measure::number $value]} {
                lappend problems "$instance at $case reads '$value'"
                continue
            }
            set worse [switch -- $sense {
                least {expr {$worst eq "" || $value < $worst}}
                greatest {expr {$worst eq "" || $value > $worst}}
                largest {expr {$worst eq "" || abs($value) > abs($worst)}}
                default {kearc::fail "kearc opbench: sense '$sense' is not least, greatest, largest or equal"}
            }]
            if {$worse} {
                set worst $value
                set at [list $instance $case]
            }
        }
    }
    if {$sense eq "equal"} {
        if {$worst eq "" && ![llength $problems]} {
            set worst $limit
        }
    } elseif {$worst eq ""} {
        lappend problems "no reading of $figure"
    } elseif {$limit ne ""} {
        set missed [switch -- $sense {
            least {expr {$worst < $limit}}
            greatest - largest {expr {abs($worst) > $limit}}
        }]
        if {$missed} {
            lappend problems "[lindex $at 0] at [lindex $at 1] reads $worst against $limit"
        }
    }
    set verdict [expr {[llength $problems] ? "fail" : ($limit eq "" ? "report" : "pass")}]
    return [dict create verdict $verdict worst $worst instance [lindex $at 0] case [lindex $at 1] problems $problems count $count]
}

# Judge every figure of every bench
# results is a dict of bench, instance, case and figures. Returns a list of
# {bench figure unit text limit sense judgement}.
proc kearc::opbench::judge_all {results} {
    set lines {}
    foreach {bench figure sense limit unit text} [figures] {
        if {![dict exists $results $bench]} {
            set judgement [dict create verdict fail worst "" instance "" case "" problems [list "bench $bench did not run"]]
        } else {
            set judgement [judge [dict get $results $bench] $figure $sense $limit]
        }
        lappend lines [list $bench $figure $unit $text $limit $sense $judgement]
    }
    return $lines
}

# Print one line a bench and figure with its worst reading, and count failures
# Each failing line is followed by its first problems.
proc kearc::opbench::report {results} {
    set failed 0
    foreach line [judge_all $results] {
        lassign $line bench figure unit text limit sense judgement
        set verdict [dict get $judgement verdict]
        set worst [dict get $judgement worst]
        set shown [expr {[kearc::measure::number $worst] ? [format %.4g $worst] : ($worst eq "" ? "none" : $worst)}]
        if {$unit ne ""} {
            append shown " $unit"
        }
        set where ""
        if {[dict get $judgement instance] ne ""} {
            set where " at [dict get $judgement instance] [lindex [split [dict get $judgement case] /] 0]"
            set figures [dict get $results $bench [dict get $judgement instance] [dict get $judgement case]]
            if {$figure eq "margin_v" && [dict exists $figures device]} {
                append where " in [dict get $figures device]"
            }
        }
        set problems [dict get $judgement problems]
        if {$sense eq "equal"} {
            set body [expr {$verdict eq "pass" ? "$limit at every reading" : \
                "$shown$where, off at [llength $problems] of [dict get $judgement count] readings, must be $limit"}]
        } else {
            set body "$sense $shown$where"
            if {$limit ne ""} {
                append body ", limit [expr {$sense eq "least" ? "at least" : "at most"}] $limit $unit"
            }
        }
        puts "[dict get {pass PASS fail FAIL report INFO} $verdict] opamp-$bench-$figure: $body ($text)"
        foreach problem [lrange $problems 0 4] {
            say "  $problem"
        }
        if {[llength $problems] > 5} {
            say "  and [expr {[llength $problems] - 5}] more"
        }
        if {$verdict eq "fail"} {
            incr failed
        }
    }
    flush stdout
    return $failed
}

# Print each instance's worst reading and its tt reading of every figure
proc kearc::opbench::table {results} {
    foreach {bench figure sense limit unit text} [figures] {
        if {![dict exists $results $bench]} {
            continue
        }
        dict for {name cases} [dict get $results $bench] {
            set judgement [judge [dict create $name $cases] $figure $sense $limit]
            set worst [dict get $judgement worst]
            set typical [expr {[dict exists $cases tt/sim $figure] ? [dict get $cases tt/sim $figure] : "none"}]
            set corner [lindex [split [dict get $judgement case] /] 0]
            if {$figure eq "margin_v" && $corner ne "" && [dict exists $cases [dict get $judgement case] device]} {
                append corner " [dict get $cases [dict get $judgement case] device]"
            }
            puts [format "opbench: %-6s %-10s %-5s worst %-10s at %-21s tt %s" $bench $figure $name \
                [expr {[kearc::measure::number $worst] ? [format %.4g $worst] : $worst}] \
                [expr {$corner eq "" ? "-" : $corner}] \
                [expr {[kearc::measure::number $typical] ? [format %.4g $typical] : $typical}]]
        }
    }
    flush stdout
}

# Report each finished deck
proc kearc::opbench::finished {labels index result} {
    say [format "%d/%d %s done in %.1f s, exit %s" [expr {$index + 1}] [llength $labels] \
        [lindex $labels $index] [dict get $result seconds] [dict get $result code]]
}

# Read one finished deck of run_all, with the noise bench's spectrum
proc kearc::opbench::read_run {key outcome folder vocm} {
    variable spectrum_file
    set figures [read [lindex $key 0] [dict get $outcome output] [dict get $outcome code] $vocm]
    if {[lindex $key 0] eq "noise"} {
        dict set figures spectrum [band_spectrum [file join $folder $spectrum_file]]
    }
    return $figures
}

# Read the noise bench's spectrum and check that it spans the noise band
proc kearc::opbench::band_spectrum {path} {
    variable noise_start
    variable noise_stop
    set points [spectrum $path]
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {abs($low / $noise_start - 1) > 1e-6 || abs($high / $noise_stop - 1) > 1e-6} {
        kearc::fail "kearc opbench: noise: the spectrum in $path runs from $low Hz to $high Hz, not $noise_start Hz to $noise_stop Hz"
    }
    return $points
}

# Run every bench on every instance at every case
# Returns a dict of bench, instance, case and figures. A deck that fails
# gives the figures {failed REASON}, which fails every figure judged on it.
proc kearc::opbench::run_all {plan workers {benches ""} {names ""} {cases ""}} {
    variable deck_count
    variable failed_count
    if {$benches eq ""} {
        set benches $kearc::opbench::benches
    }
    if {$names eq ""} {
        set names [dict keys [dict get $plan instances]]
    }
    if {$cases eq ""} {
        set cases [cases $plan]
    }
    set vocm [dict get $plan setting spec vocm]
    set parent [kearc::run::folder opbench]
    set jobs {}
    set keys {}
    set labels {}
    try {
        foreach bench $benches {
            foreach name $names {
                foreach case $cases {
                    set folder [file join $parent $bench-$name-[string map {/ -} $case]]
                    file mkdir $folder
                    lappend jobs [list $folder [prepare $folder $plan $bench $name $case]]
                    lappend keys [list $bench $name $case]
                    lappend labels "$bench $name [lindex [split $case /] 0]"
                }
            }
        }
        set deck_count [llength $jobs]
        say "[llength $jobs] decks on $workers workers under $parent"
        set outcomes [kearc::run::decks $jobs $workers [list kearc::opbench::finished $labels]]
        set results [dict create]
        set failed_count 0
        foreach key $keys outcome $outcomes label $labels job $jobs {
            if {[catch {read_run $key $outcome [lindex $job 0] $vocm} figures]} {
                say "$label failed: $figures"
                set figures [dict create failed $figures]
                incr failed_count
            }
            dict set results {*}$key $figures
        }
    } finally {
        file delete -force $parent
    }
    return $results
}
