# Noise against supply study

namespace eval kearc::study {
    # Candidate points
    variable bases {3.0 4.0 5.0 6.0 7.0 8.0}
    variable vicms {0.50 0.55 0.60 0.65 0.70 0.75}
    variable leg_devices {
        {nfet_03v3_nvt 0.5} {nfet_03v3_nvt 0.9}
        {nfet_01v8 0.5} {nfet_01v8 0.9}
        {nfet_01v8_lvt 0.5} {nfet_01v8_lvt 0.9}
    }
    variable leg_vds {0.10 0.15 0.20 0.25 0.30}
    variable leg_sets {inputs both}
    variable input_lengths {0.15 0.25}
    # Input gm of the op-amps at tt
    # Below 1 mS an op-amp's gm over its 5 pF integrating capacitor falls
    # under 30 MHz, six times the bandedge, so no lower gm is tried.
    variable input_gms {1.0e-3 1.5e-3 2.0e-3 3.0e-3 4.0e-3}

    # Corners of each figure
    variable noise_corner ss_rc_high_hot
    variable supply_corners {ff_rc_low_hot ss_rc_low_hot}
    variable headroom_corners {ss_rc_low_cold ss_rc_high_cold}

    # Op-amp allocation
    # Each input device has its candidate gm at tt, biased at input_gm_id, and
    # the constant-gm bias makes its gm follow 1/R. The op-amp's own input
    # noise is 4kT e / gm, differential, where e is that op-amp's excess as
    # the measured method reads it at the specification's point. Every op-amp
    # keeps at least branch in each output branch, and the bias, replica and
    # monitor draw bias_current.
    variable input_gm_id 14.0
    variable branch 20e-6
    variable bias_current 0.4e-3

    # Agreement of the supply floor with the operating points
    variable floor_tolerance 0.05

    # Tail of the input pair, with its own gm/ID and length
    variable tail_gm_id 12.0
    variable tail_length 0.5
    variable headroom_margin 0.15

    # A leg must keep gm_hold of its gm down to the bottom of the swing,
    # swing below its gate level, at every corner, so that it stays triode
    variable swing 0.4
    variable gm_hold 0.9

    # Below the bottom of the output swing sit the output cascode and the
    # leg's cascode, each given cascode_vdsat, and then the leg's Vds
    variable cascode_vdsat 0.1

    # Gate level of every leg, the signal common mode
    variable leg_gate 0.9

    # Noise band and sweep
    variable fstart 1e3
    variable fstop 10e6
    variable per_decade 100

    variable boltzmann 1.380649e-23

    # Q spread of BQ2 per 8 % of leg tracking error at an op-amp gm of 3 mS,
    # from the behavioural probe of BQ2, for legs on inputs and at both ends
    variable q_spread {inputs 0.037 both 0.023}
    variable q_spread_gm 3e-3
}

# Read one limit of a spec row from a limits file
proc kearc::study::limit {text row key} {
    set inside 0
    set name ""
    set found ""
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set name ""
            continue
        }
        if {!$inside || $line eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> field value]} {
            kearc::fail "kearc study: cannot read line '$line' of a spec row"
        }
        set value [string trim $value \"]
        if {$field eq "name"} {
            set name $value
        } elseif {$name eq $row && $field eq $key} {
            if {![kearc::measure::number $value]} {
                kearc::fail "kearc study: $row.$key is '$value', not a number"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        kearc::fail "kearc study: the limits file gives no $key for row $row"
    }
    return $found
}

# Resistance of a corner relative to the unit at tt, 27 C, as ngspice gives it
# mode sim leaves the body without temperature coefficients, physical applies them.
proc kearc::study::resistor_factor {kit corners corner mode} {
    if {![dict exists $corners $corner]} {
        kearc::fail "kearc study: corner $corner is not in the limits file"
    }
    set entry [dict get $corners $corner]
    set process [dict get $entry process]
    set bias [expr {$process in {ss ff} ? [dict get $kit polycd $process] : 0}]
    set r [kearc::range::resistor $kit [dict get $entry passives] $bias [dict get $entry temp] $mode]
    return [expr {$r / [kearc::range::resistor $kit nom 0 27 sim]}]
}

# Flatten the values view into a deck body with an injection source per op-amp
# Every op-amp instance gets a zero source in series with its XP input, so
# that one AC run per op-amp gives its noise gain.
proc kearc::study::network {spice} {
    set lines {}
    set opamps {}
    set inside 0
    foreach line [split $spice \n] {
        if {[regexp {^\.subckt\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set inside 2
            continue
        }
        if {$inside != 1 || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+opamp$} $line -> name xp xn op on]} {
            lappend lines "Vnoise_$name $xp ${name}_in dc 0 ac 0" "X$name ${name}_in $xn $op $on opamp"
            lappend opamps $name
        } elseif {[regexp {^([RC])\w+\s+\S+\s+\S+\s+\{([rc])scale\*[0-9.eE+-]+\}$} $line -> kind scale]
                  && [string tolower $kind] eq $scale} {
            lappend lines $line
        } else {
            kearc::fail "kearc study: cannot read line '$line' of the values view"
        }
    }
    if {$inside != 2 || ![llength $opamps]} {
        kearc::fail "kearc study: the values view holds no whole subcircuit with op-amps"
    }
    return [list [join $lines \n] $opamps]
}

# Write the noise deck of one design at one corner
proc kearc::study::noise_deck {folder design rscale cscale temp} {
    variable fstart
    variable fstop
    variable per_decade
    lassign [network [kearc::values::spice $design]] body opamps
    set runs {}
    set previous ""
    foreach name $opamps {
        if {$previous ne ""} {
            lappend runs "alter @vnoise_$previous\[acmag\] = 0"
        }
        lappend runs "alter @vnoise_$name\[acmag\] = 1" \
            "ac dec $per_decade $fstart $fstop" \
            "wrdata gain_$name mag(v(OUTP)-v(OUTN))^2"
        set previous $name
    }
    kearc::measure::deck $folder study_noise.spice [list \
        @RSCALE@ $rscale @CSCALE@ $cscale @TEMP@ $temp \
        @VOCM@ [dict get $design spec vocm] @NETWORK@ $body \
        @PER_DECADE@ $per_decade @FSTART@ $fstart @FSTOP@ $fstop \
        @OPAMP_RUNS@ [join $runs \n]]
    file copy -force [file join $kearc::root benches spiceinit] [file join $folder .spiceinit]
    return $opamps
}

# Read a two-column wrdata file as {frequency value} points
# Every line must hold two numbers, and the frequencies must rise.
proc kearc::study::samples {path} {
    set text [kearc::slurp $path]
    set points {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![kearc::measure::number [lindex $words 0]]
            || ![kearc::measure::number [lindex $words 1]]} {
            kearc::fail "kearc study: cannot read line '$line' of $path"
        }
        lappend points $words
    }
    if {[llength $points] < 2} {
        kearc::fail "kearc study: $path holds fewer than two points"
    }
    set previous [lindex $points 0 0]
    foreach point [lrange $points 1 end] {
        if {[lindex $point 0] <= $previous} {
            kearc::fail "kearc study: the frequencies of $path do not rise at [lindex $point 0]"
        }
        set previous [lindex $point 0]
    }
    return $points
}

# Integrate {frequency value} points over frequency by the trapezoid rule
proc kearc::study::trapezoid {points} {
    if {[llength $points] < 2} {
        kearc::fail "kearc study: [llength $points] points are too few to integrate"
    }
    set sum 0.0
    lassign [lindex $points 0] f0 y0
    foreach point [lrange $points 1 end] {
        lassign $point f1 y1
        if {$f1 <= $f0} {
            kearc::fail "kearc study: the frequencies to integrate do not rise at $f1"
        }
        set sum [expr {$sum + 0.5 * ($y0 + $y1) * ($f1 - $f0)}]
        set f0 $f1
        set y0 $y1
    }
    return $sum
}

# Integrate a two-column wrdata file over frequency by the trapezoid rule
proc kearc::study::integrate {path} {
    return [trapezoid [samples $path]]
}

# Read the resistor noise and the op-amp noise gains of a finished deck
proc kearc::study::noise_result {folder run opamps} {
    set figures [kearc::measure::parse [dict get $run output] study_noise_done]
    set problems [kearc::measure::carried $figures]
    if {[dict get $run code] ne "0"} {
        lappend problems "ngspice exited with [dict get $run code]"
    }
    set total [kearc::measure::figure $figures onoise_total problems]
    if {[llength $problems]} {
        kearc::fail "kearc study: noise deck in $folder: [join $problems {, }]"
    }
    set gains [dict create]
    foreach name $opamps {
        dict set gains $name [integrate [file join $folder gain_$name]]
    }
    return [dict create resistors $total gains $gains]
}

# Channel noise of a triode leg over 4kT gm, from its Id/gm and Vds
# In triode Id/gm is Vov - Vds/2. The channel noise is 4kT gd0 times
# (2/3)(1 + eta + eta^2)/(1 + eta), eta = 1 - Vds/Vov, and gd0/gm = Vov/Vds.
proc kearc::study::leg_gamma {id_gm vds} {
    set vov [expr {$id_gm + $vds / 2.0}]
    if {$vds <= 0 || $vov <= $vds} {
        kearc::fail "kearc study: a leg at Vds $vds V with Id/gm $id_gm V is not in triode"
    }
    set eta [expr {1.0 - $vds / $vov}]
    return [expr {$vov / $vds * 2.0 / 3.0 * (1 + $eta + $eta * $eta) / (1 + $eta)}]
}

# Leg conductance of each op-amp, one half, in S at tt
proc kearc::study::leg_conductance {design} {
    set sums [dict create]
    foreach name [dict get $design names] {
        dict set sums $name 0.0
    }
    foreach leg [dict get $design legs] {
        dict set sums [dict get $leg opamp] [expr {[dict get $sums [dict get $leg opamp]] + [dict get $leg gm] / 2.0}]
    }
    return $sums
}

# Supply current of the input pair's tail at a corner, in A
# The constant-gm bias holds gm R, so at a corner of resistance factor r the
# input device's gm is gm / r, and the tail carries twice the current that
# gives that gm in the device sized at tt.
proc kearc::study::tail_current {rows corner r gm} {
    return [expr {2 * [density $rows $corner $r $gm] * [input_width $rows $gm]}]
}

# Width in um of an input device of the given gm at tt
proc kearc::study::input_width {rows gm} {
    variable input_gm_id
    set id_w [kearc::gmid::interpolate $rows tt gm_id $input_gm_id id_w]
    return [expr {$gm / $input_gm_id / $id_w}]
}

# Current density in A/um of the input device at a corner
# The device keeps its width from tt, and its gm is gm / r there.
proc kearc::study::density {rows corner r gm} {
    set width [input_width $rows $gm]
    set gm_w [expr {$gm / $r / $width}]

    # Find the current density with that gm per width at the corner
    set points {}
    foreach row $rows {
        if {[dict get $row corner] eq $corner} {
            lappend points [list [expr {[dict get $row gm_id] * [dict get $row id_w]}] [dict get $row id_w]]
        }
    }
    set rows_gm [lmap point $points {dict create table "gm per width" corner $corner gm_w [lindex $point 0] id_w [lindex $point 1]}]
    return [kearc::gmid::interpolate $rows_gm $corner gm_w $gm_w id_w]
}

# Margin of the tail's drain-source voltage above saturation and the 150 mV reserve
# The input device runs at the current density that its tracked gm asks for.
proc kearc::study::headroom {input_rows tail_rows corner r gm vdd vicm} {
    variable tail_gm_id
    variable headroom_margin
    set vsg [kearc::gmid::interpolate $input_rows $corner id_w [density $input_rows $corner $r $gm] vgs]
    set vdsat [kearc::gmid::interpolate $tail_rows $corner gm_id $tail_gm_id vdsat]
    return [expr {$vdd - $vicm - $vsg - $vdsat - $headroom_margin}]
}

# Input length with the most tail headroom, from a dict of length and headroom
proc kearc::study::input_length {headrooms} {
    set best ""
    dict for {length room} $headrooms {
        if {![kearc::measure::number $room]} {
            error "kearc study: the headroom of input length $length is '$room', not a number"
        }
        if {$best eq "" || $room > [dict get $headrooms $best]} {
            set best $length
        }
    }
    if {$best eq ""} {
        error "kearc study: no input length to choose from"
    }
    return $best
}

# Input gm of each op-amp, in S at tt
# Each op-amp gets at least the candidate gm. Where its legs carry more
# current than its tail and branches need, the tail's current leaves through
# the legs, so the tail is raised to what the legs carry at the corner that
# leaves the least. loads is a list of {r id_gm tail_per_gm} per corner.
proc kearc::study::input_gms {design gm loads} {
    variable branch
    set result [dict create]
    dict for {name conductance} [leg_conductance $design] {
        set free Inf
        foreach load $loads {
            lassign $load r id_gm per_gm
            set legs [expr {2 * $conductance / $r * $id_gm}]
            set free [expr {min($free, ($legs - 2 * $branch) / $per_gm)}]
        }
        dict set result $name [expr {max($gm, $free)}]
    }
    return $result
}

# Supply current of a design at a corner, in A
# r is the resistance factor of the corner, id_gm the legs' Id/gm there and
# per_gm the tail current per S of input gm at tt. Each op-amp draws the
# larger of its legs' current and its tail with the least branch current,
# since the tail's current leaves through the legs, and the shift current
# beside it.
proc kearc::study::supply {design gms r id_gm per_gm} {
    variable branch
    variable bias_current
    set total $bias_current
    set parts [dict create]
    dict for {name conductance} [leg_conductance $design] {
        set legs [expr {2 * $conductance / $r * $id_gm}]
        set own [expr {[dict get $gms $name] * $per_gm + 2 * $branch}]
        set current [expr {max($legs, $own)}]
        dict set parts $name [dict create legs $legs own $own current $current]
        set total [expr {$total + $current}]
    }
    set shift 0.0
    foreach resistor [dict get $design shifts] {
        set shift [expr {$shift + [dict get $resistor current] / $r}]
    }
    return [dict create total [expr {$total + $shift}] shift $shift parts $parts]
}

# Output noise of the op-amps in V rms
# Each op-amp's differential input noise density squared is its own part,
# 4kT e / gm with its measured excess e, and its legs' channel noise, both
# referred through the input pair's gm.
proc kearc::study::opamp_noise {design gains r temp gamma gms excesses} {
    variable boltzmann
    set four_kt [expr {4 * $boltzmann * ($temp + 273.15)}]
    set sum 0.0
    dict for {name conductance} [leg_conductance $design] {
        if {![dict exists $gains $name] || ![dict exists $gms $name] || ![dict exists $excesses $name]} {
            kearc::fail "kearc study: no noise gain, gm or excess for op-amp $name"
        }
        set excess [dict get $excesses $name]
        set gm [expr {[dict get $gms $name] / $r}]
        set density [expr {$four_kt * $excess / $gm + 2 * $four_kt * $gamma * $conductance / $r / ($gm * $gm)}]
        set sum [expr {$sum + $density * [dict get $gains $name]}]
    }
    return [expr {sqrt($sum)}]
}

# Q spread of the highest-Q biquad per 8 % of tracking error
# The probe's spread is scaled by the smaller gm of the biquad's two op-amps,
# as the probe showed it falling about as 1/gm.
proc kearc::study::q_spread {design gms injection} {
    variable q_spread
    variable q_spread_gm
    set last [dict get [lindex [dict get $design sections] end] name]
    if {![string match bq* $last]} {
        return 0.0
    }
    set gm [expr {min([dict get $gms ${last}a], [dict get $gms ${last}b])}]
    return [expr {[dict get $q_spread $injection] * $q_spread_gm / $gm}]
}

# Combine noise parts in root-sum-square
proc kearc::study::rss {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# Pick the point that meets both rows with the most margin, or the nearest miss
# Each point is a dict with noise and supply. The score is the larger of the
# two figures over their limits, so below 1 both rows hold.
proc kearc::study::choose {points noise_limit supply_limit} {
    set best ""
    foreach point $points {
        foreach key {noise supply} {
            if {![dict exists $point $key] || ![kearc::measure::number [dict get $point $key]]} {
                kearc::fail "kearc study: a point has no $key figure"
            }
        }
        set score [expr {max([dict get $point noise] / $noise_limit, [dict get $point supply] / $supply_limit)}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $point]
        }
    }
    if {$best eq ""} {
        kearc::fail "kearc study: no candidate point to choose from"
    }
    return $best
}

# Print a line of progress
proc kearc::study::say {message} {
    puts "study: $message"
    flush stdout
}

# Keep only the legs of the input resistors
proc kearc::study::inputs_only {design} {
    dict set design legs [lmap leg [dict get $design legs] {
        expr {[dict get $leg kind] eq "input" ? $leg : [continue]}
    }]
    return $design
}

# Run the noise decks of every base and vicm
proc kearc::study::noise_runs {designs kit corners workers} {
    variable noise_corner
    set temp [dict get $corners $noise_corner temp]
    set jobs {}
    set places {}
    dict for {key design} $designs {
        foreach mode {sim physical} {
            set r [resistor_factor $kit $corners $noise_corner $mode]
            set folder [kearc::run::folder study-[string map {. p} [join $key _]]-$mode]
            set opamps [noise_deck $folder $design $r [expr {1.0 / $r}] $temp]
            lappend jobs [list $folder study_noise.spice]
            lappend places [list $key $mode $folder $opamps]
        }
    }
    say "[llength $jobs] noise decks at $noise_corner on $workers workers"
    set runs [kearc::run::decks $jobs $workers]
    set results [dict create]
    foreach place $places run $runs {
        lassign $place key mode folder opamps
        dict set results $key $mode [noise_result $folder $run $opamps]
        file delete -force $folder
    }
    return $results
}

# Evaluate every candidate point
proc kearc::study::evaluate {spec kit corners range workers excesses} {
    variable bases
    variable vicms
    variable leg_devices
    variable leg_vds
    variable leg_sets
    variable input_lengths
    variable noise_corner
    variable supply_corners
    variable headroom_corners
    variable leg_gate
    variable swing
    variable gm_hold
    variable cascode_vdsat
    variable tail_length
    variable input_gms

    # Size the designs
    set all_bases [lsort -real -unique [concat $bases [format %.3f [dict get $range base_pf]]]]
    set designs [dict create]
    set failed {}
    foreach base $all_bases {
        foreach vicm $vicms {
            set options [dict create base_pf $base k [dict get $spec cap_k] vicm $vicm legs both]
            # Leave out a pair that kearc values refuses, and stop on any other error
            if {[catch {kearc::values::design $spec $options [dict get $range unit_ohm] [dict get $range n_nom]} design details]} {
                if {[lindex [dict get $details -errorcode] 0] ne "KEARC"} {
                    return -options $details $design
                }
                lappend failed [list $base $vicm $design]
                continue
            }
            dict set designs [list $base $vicm] $design
        }
    }
    say "[dict size $designs] designs sized, [llength $failed] refused by kearc values"

    # Run the noise decks
    set noise [noise_runs $designs $kit $corners $workers]

    # Read the tables
    set tail_rows [kearc::gmid::load pfet_01v8 $tail_length]
    foreach length $input_lengths {
        dict set input_rows $length [kearc::gmid::load_pair pfet_01v8 $length]
    }
    foreach device $leg_devices {
        set rows [kearc::gmid::load_triode {*}$device]
        foreach vds $leg_vds {
            foreach corner [concat $noise_corner $supply_corners] {
                dict set id_gm $device $vds $corner [kearc::gmid::interpolate $rows $corner vgs $leg_gate id_gm [list vds $vds]]
            }
        }
    }

    # Factors, tails and headroom
    # Headroom is judged with the mode of each corner that leaves the least.
    set vdd [dict get $spec vdd]
    foreach mode {sim physical} {
        dict set factor noise $mode [resistor_factor $kit $corners $noise_corner $mode]
        foreach corner [concat $supply_corners $headroom_corners] {
            dict set factor $corner $mode [resistor_factor $kit $corners $corner $mode]
        }
    }
    foreach length $input_lengths {
        set rows [dict get $input_rows $length]
        foreach corner $supply_corners {
            foreach mode {sim physical} {
                dict set tails $length $corner $mode [expr {[tail_current $rows $corner [dict get $factor $corner $mode] 1e-3] / 1e-3}]
            }
        }
        foreach gm $input_gms {
            foreach vicm $vicms {
                set worst Inf
                foreach corner $headroom_corners {
                    foreach mode {sim physical} {
                        set margin [headroom $rows $tail_rows $corner [dict get $factor $corner $mode] $gm $vdd $vicm]
                        set worst [expr {min($worst, $margin)}]
                    }
                }
                dict set room $length $gm $vicm $worst
            }
        }
    }

    # Keep each leg in triode down to the bottom of the swing
    foreach device $leg_devices {
        set rows [kearc::gmid::load_triode {*}$device]
        foreach vds $leg_vds {
            set hold Inf
            foreach corner [dict keys $corners] {
                set filter [list vds $vds]
                set top [kearc::gmid::interpolate $rows $corner vgs $leg_gate gm_w $filter]
                set bottom [kearc::gmid::interpolate $rows $corner vgs [expr {$leg_gate - $swing}] gm_w $filter]
                set hold [expr {min($hold, $bottom / $top)}]
            }
            set reserve [expr {$leg_gate - $swing - 2 * $cascode_vdsat}]
            dict set linearity $device $vds [expr {$hold >= $gm_hold && $vds <= $reserve + 1e-9}]
            dict set holds $device $vds $hold
        }
    }

    # Combine
    set temp [dict get $corners $noise_corner temp]
    set points {}
    dict for {key both} $designs {
        lassign $key base vicm
        foreach injection $leg_sets {
            set design [expr {$injection eq "both" ? $both : [inputs_only $both]}]
            foreach gm $input_gms {

                set headrooms [dict create]
                foreach length $input_lengths {
                    dict set headrooms $length [dict get $room $length $gm $vicm]
                }
                set length [input_length $headrooms]
                foreach device $leg_devices {
                    foreach vds $leg_vds {
                        set point [dict create base $base vicm $vicm legs $injection device [lindex $device 0] \
                            length [lindex $device 1] vds $vds gm $gm input_length $length \
                            headroom [dict get $room $length $gm $vicm] linear [dict get $linearity $device $vds]]

                        # Raise each op-amp's gm to what its legs carry
                        set loads {}
                        foreach corner $supply_corners {
                            foreach mode {sim physical} {
                                lappend loads [list [dict get $factor $corner $mode] \
                                    [dict get $id_gm $device $vds $corner] [dict get $tails $length $corner $mode]]
                            }
                        }
                        set gms [input_gms $design $gm $loads]
                        dict set point gms $gms
                        dict set point q_spread [q_spread $design $gms $injection]

                        # Noise at the R-high hot corner
                        set gamma [leg_gamma [dict get $id_gm $device $vds $noise_corner] $vds]
                        foreach mode {sim physical} {
                            set result [dict get $noise $key $mode]
                            set r [dict get $factor noise $mode]
                            set amps [opamp_noise $design [dict get $result gains] $r $temp $gamma $gms $excesses]
                            dict set point noise_res_$mode [dict get $result resistors]
                            dict set point noise_amp_$mode $amps
                            dict set point noise_$mode [rss [dict get $result resistors] $amps]
                        }

                        # Supply at the R-low hot corners
                        set worst 0.0
                        foreach mode {sim physical} {
                            dict set point supply_$mode 0.0
                            foreach corner $supply_corners {
                                set parts [supply $design $gms [dict get $factor $corner $mode] \
                                    [dict get $id_gm $device $vds $corner] [dict get $tails $length $corner $mode]]
                                set current [dict get $parts total]
                                if {$current > [dict get $point supply_$mode]} {
                                    dict set point supply_$mode $current
                                }
                                if {$current > $worst} {
                                    set worst $current
                                    dict set point supply_parts [dict merge $parts [dict create corner $corner mode $mode]]
                                }
                            }
                        }
                        dict set point noise [expr {max([dict get $point noise_sim], [dict get $point noise_physical])}]
                        dict set point supply [expr {max([dict get $point supply_sim], [dict get $point supply_physical])}]
                        lappend points $point
                    }
                }
            }
        }
    }
    return [dict create points $points failed $failed designs $designs holds $holds excesses $excesses]
}

# Score of a point, the larger of its two figures over their limits
proc kearc::study::score {point noise_limit supply_limit} {
    return [expr {max([dict get $point noise] / $noise_limit, [dict get $point supply] / $supply_limit)}]
}

# Points that keep their legs in triode and their tail out of saturation trouble
proc kearc::study::feasible {points} {
    return [lmap point $points {
        expr {[dict get $point linear] && [dict get $point headroom] >= 0 ? $point : [continue]}
    }]
}

# Best point among those whose keys hold the given values
proc kearc::study::best {points match noise_limit supply_limit} {
    set chosen {}
    foreach point $points {
        set keep 1
        dict for {key value} $match {
            if {[dict get $point $key] != $value} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend chosen $point
        }
    }
    if {![llength $chosen]} {
        return ""
    }
    return [lindex [choose $chosen $noise_limit $supply_limit] 1]
}

# Format a point's figures for a table row
proc kearc::study::figures {point} {
    return [format "%.0f | %.0f | %.2f | %.2f" \
        [expr {1e6 * [dict get $point noise_sim]}] [expr {1e6 * [dict get $point noise_physical]}] \
        [expr {1e3 * [dict get $point supply_sim]}] [expr {1e3 * [dict get $point supply_physical]}]]
}

# Describe a point's legs
proc kearc::study::legs_words {point} {
    return [format "%s, L %.1f um, Vds %.2f V, on %s" [dict get $point device] \
        [dict get $point length] [dict get $point vds] [dict get $point legs]]
}

# Write the gnuplot data and script, and draw the plot
proc kearc::study::plot {points best_per_base noise_limit supply_limit folder} {
    if {[auto_execok gnuplot] eq ""} {
        kearc::fail "kearc study: gnuplot is not on PATH"
    }
    set lines {}
    foreach point $points {
        lappend lines [format "%.4f %.2f" [expr {1e3 * [dict get $point supply]}] [expr {1e6 * [dict get $point noise]}]]
    }
    kearc::run::write [file join $folder points.dat] [join $lines \n]\n
    set lines {}
    foreach point $best_per_base {
        lappend lines [format "%.4f %.2f %.3f" [expr {1e3 * [dict get $point supply]}] \
            [expr {1e6 * [dict get $point noise]}] [dict get $point base]]
    }
    kearc::run::write [file join $folder best.dat] [join $lines \n]\n
    set script [join [list \
        "set terminal svg size 720,480 font 'sans,12'" \
        "set output 'study.svg'" \
        "set xlabel 'supply current at R low, 85 C (mA)'" \
        "set ylabel 'output noise at R high, 85 C (uVrms)'" \
        "set grid" \
        "set key top right" \
        "set xrange \[1.5:8\]" \
        "set yrange \[250:650\]" \
        "set arrow from $supply_limit*1e3, graph 0 to $supply_limit*1e3, graph 1 nohead dt 2" \
        "set arrow from graph 0, first $noise_limit*1e6 to graph 1, first $noise_limit*1e6 nohead dt 2" \
        "plot 'points.dat' using 1:2 with points pt 7 ps 0.8 lc rgb '#b0b0b0' title 'best point of each base and vicm', \\" \
        "     'best.dat' using 1:2 with linespoints pt 7 lw 2 lc rgb '#1f4e9a' title 'best point per base capacitance', \\" \
        "     'best.dat' using 1:2:(sprintf('%.1f pF', \$3)) with labels offset 1.2,0.8 notitle"] \n]
    kearc::run::write [file join $folder study.gp] $script\n
    set here [pwd]
    cd $folder
    set status [catch {exec gnuplot study.gp 2>@1} message]
    cd $here
    if {$status || ![file exists [file join $folder study.svg]]} {
        kearc::fail "kearc study: gnuplot failed: $message"
    }
}

# Write the study page
proc kearc::study::page {path command spec result chosen score noise_limit supply_limit seconds workers} {
    variable bases
    variable vicms
    variable leg_devices
    variable leg_vds
    variable input_gms
    variable input_lengths
    variable noise_corner
    variable supply_corners
    variable headroom_corners
    variable input_gm_id
    variable branch
    variable bias_current
    variable tail_gm_id
    variable tail_length
    variable headroom_margin
    variable swing
    variable gm_hold

    set points [dict get $result points]
    set usable [feasible $points]
    set met [lmap point $usable {expr {[score $point $noise_limit $supply_limit] <= 1 ? $point : [continue]}}]
    set noise_margin [expr {1e6 * ($noise_limit - [dict get $chosen noise])}]
    set supply_margin [expr {1e3 * ($supply_limit - [dict get $chosen supply])}]
    set name [dict get $spec name]

    set out {}
    lappend out "<!-- generated by $command, do not edit -->" ""
    lappend out "# Noise against supply study of $name" ""
    lappend out "This study fixes the design point of $name before any filter layout. It sizes the component values of each candidate point, runs the output noise in ngspice at the R-high, 85 C corner, and adds up the supply current at the R-low, 85 C corners from the gm/ID tables. You rerun it with `make study`, which needs the tables of `bin/kearc gmid`." ""

    # Outcome
    lappend out "## Outcome" ""
    if {[llength $met]} {
        lappend out "[llength $met] of the [llength $usable] usable points meet both rows. The chosen point below is the one with the most margin on the row that it comes nearest." ""
    } else {
        lappend out "No point meets both rows. Of the [llength $usable] usable points, the one below comes nearest, at [format %.3f $score] times the limit of its worse row. The noise and supply rows therefore stay pending with these figures." ""
    }
    lappend out "| Design point | Value |" "|---|---|"
    lappend out [format "| base capacitance | %.3f pF (the built bank at k = 1) |" [dict get $chosen base]]
    lappend out [format "| op-amp input common mode | %.2f V |" [dict get $chosen vicm]]
    lappend out "| legs | [legs_words $chosen] |"
    lappend out [format "| input pair | pfet_01v8, L %.2f um, gm at least %.1f mS at tt |" [dict get $chosen input_length] [expr {1e3 * [dict get $chosen gm]}]]
    lappend out [format "| tail headroom at ss, -40 C | %+.0f mV beyond the %.0f mV reserve |" [expr {1e3 * [dict get $chosen headroom]}] [expr {1e3 * $headroom_margin}]]
    lappend out [format "| Q spread of the last biquad | %.1f %% per 8 %% of tracking error, estimated |" [expr {100 * [dict get $chosen q_spread]}]]
    lappend out "" "| Row | Without temperature coefficient | With it | Limit | Margin |" "|---|---|---|---|---|"
    lappend out [format "| noise at %s (uVrms) | %.0f | %.0f | %.0f | %+.0f |" $noise_corner \
        [expr {1e6 * [dict get $chosen noise_sim]}] [expr {1e6 * [dict get $chosen noise_physical]}] [expr {1e6 * $noise_limit}] $noise_margin]
    lappend out [format "| resistors and shift resistors (uVrms) | %.0f | %.0f | | |" \
        [expr {1e6 * [dict get $chosen noise_res_sim]}] [expr {1e6 * [dict get $chosen noise_res_physical]}]]
    lappend out [format "| op-amps and legs (uVrms) | %.0f | %.0f | | |" \
        [expr {1e6 * [dict get $chosen noise_amp_sim]}] [expr {1e6 * [dict get $chosen noise_amp_physical]}]]
    lappend out [format "| supply at %s (mA) | %.2f | %.2f | %.1f | %+.2f |" [join $supply_corners " and "] \
        [expr {1e3 * [dict get $chosen supply_sim]}] [expr {1e3 * [dict get $chosen supply_physical]}] [expr {1e3 * $supply_limit}] $supply_margin]
    lappend out "" "Each row is held to the worse of its two columns. The kit's res_xhigh_po has no temperature coefficient in ngspice, so the first column is what the benches will see. The second applies the body's tc1 and tc2, which lower the resistance by some 13% at 85 C. Lower resistance means a larger tuned capacitance and less noise, but more leg and shift current." ""
    lappend out "The input gm of each op-amp is at least the point's figure. An op-amp whose legs carry more current than its tail needs gets the larger tail for free, since that current leaves through the legs, so its gm is raised to match, as the table shows." ""
    lappend out "| Op-amp | Input gm at tt (mS) |" "|---|---|"
    dict for {opamp gm} [dict get $chosen gms] {
        lappend out [format "| %s | %.2f |" $opamp [expr {1e3 * $gm}]]
    }
    lappend out ""

    # Supply parts
    set parts [dict get $chosen supply_parts]
    set mode [expr {[dict get $parts mode] eq "sim" ? "without" : "with"}]
    lappend out "The supply current is largest at [dict get $parts corner], $mode the temperature coefficient. It is made up as follows." ""
    lappend out "| Part | Legs (mA) | Tail and branches (mA) | Drawn (mA) |" "|---|---|---|---|"
    dict for {opamp part} [dict get $parts parts] {
        lappend out [format "| op-amp %s | %.3f | %.3f | %.3f |" $opamp [expr {1e3 * [dict get $part legs]}] \
            [expr {1e3 * [dict get $part own]}] [expr {1e3 * [dict get $part current]}]]
    }
    lappend out [format "| level shift | | | %.3f |" [expr {1e3 * [dict get $parts shift]}]]
    lappend out [format "| bias, replica and monitor | | | %.3f |" [expr {1e3 * $bias_current}]]
    lappend out [format "| total | | | %.3f |" [expr {1e3 * [dict get $parts total]}]] ""

    # Curve over base capacitance
    lappend out "## Noise against supply current" ""
    lappend out "The plot shows the best usable point of each base capacitance and vicm, and as a line the best point of each base capacitance. The dashed lines are the limits, and a point that meets both rows lies below and left of them." ""
    lappend out {![Noise against supply current](study.svg)} ""
    lappend out "| Base (pF) | Vicm (V) | Legs | Input gm (mS) | Noise (uVrms) | With tc | Supply (mA) | With tc | Score |" "|---|---|---|---|---|---|---|---|---|"
    set per_base {}
    foreach base [lsort -real -unique [lmap point $usable {dict get $point base}]] {
        set point [best $usable [dict create base $base] $noise_limit $supply_limit]
        lappend per_base $point
        lappend out [format "| %.3f | %.2f | %s | %.1f | %s | %.3f |" $base [dict get $point vicm] [legs_words $point] \
            [expr {1e3 * [dict get $point gm]}] [figures $point] [score $point $noise_limit $supply_limit]]
    }
    lappend out ""

    # Input common mode
    lappend out "## Input common mode and headroom" ""
    lappend out "A higher Vicm needs less shift current and adds less shift-resistor noise, but the input pair's source then rises towards VDD. The tail keeps its drain-source voltage [format %.0f [expr {1e3 * $headroom_margin}]] mV above saturation only while the margin below is positive, at [join $headroom_corners { and }], with each corner's resistance with and without its temperature coefficient." ""
    lappend out "| Vicm (V) | Tail margin (mV) | Best noise (uVrms) | With tc | Supply (mA) | With tc |" "|---|---|---|---|---|---|"
    foreach vicm $vicms {
        set point [best $points [dict create base [dict get $chosen base] vicm $vicm legs [dict get $chosen legs] \
            device [dict get $chosen device] length [dict get $chosen length] vds [dict get $chosen vds] gm [dict get $chosen gm]] \
            $noise_limit $supply_limit]
        if {$point eq ""} {
            continue
        }
        lappend out [format "| %.2f | %+.0f | %s |" $vicm [expr {1e3 * [dict get $point headroom]}] [figures $point]]
    }
    lappend out ""

    # Leg devices
    lappend out "## Leg device" ""
    lappend out "Each leg device is shown at its best Vds. A leg must keep [format %.0f [expr {100 * $gm_hold}]]% of its gm with its gate [format %.1f $swing] V below the common mode at every corner, or it leaves triode at the bottom of the swing and the point is not usable." ""
    lappend out "| Device | L (um) | Vds (V) | gm held | Noise (uVrms) | With tc | Supply (mA) | With tc |" "|---|---|---|---|---|---|---|---|"
    foreach device $leg_devices {
        lassign $device type length
        set match [dict create base [dict get $chosen base] vicm [dict get $chosen vicm] legs [dict get $chosen legs] \
            device $type length $length gm [dict get $chosen gm]]
        set point [best $points $match $noise_limit $supply_limit]
        set hold [dict get $result holds $device [dict get $point vds]]
        lappend out [format "| %s | %.1f | %.2f | %.0f%% | %s |" $type $length [dict get $point vds] [expr {100 * $hold}] [figures $point]]
    }
    lappend out ""

    # Legs at both ends
    lappend out "## Legs at both ends" ""
    lappend out "Legs at the driving end of each resistor between op-amps cut the Q spread that tracking errors cause, but every resistor except the filter's input one gets a second leg. The Q spread here scales the behavioural probe of BQ2 in kearc architecture, section Current injection, by the smaller input gm of the last biquad's op-amps. It is an estimate that the op-amp sizing replaces, and it does not count in the choice. The ripple budget leaves about 1 % for it." ""
    lappend out "| Legs | Noise (uVrms) | With tc | Supply (mA) | With tc | Q spread |" "|---|---|---|---|---|---|"
    foreach injection {inputs both} {
        set point [best $points [dict create base [dict get $chosen base] vicm [dict get $chosen vicm] legs $injection \
            device [dict get $chosen device] length [dict get $chosen length] vds [dict get $chosen vds] gm [dict get $chosen gm]] \
            $noise_limit $supply_limit]
        lappend out [format "| %s | %s | %.1f %% |" $injection [figures $point] [expr {100 * [dict get $point q_spread]}]]
    }
    lappend out ""

    # Method
    lappend out "## Method" ""
    lappend out "The candidates are base capacitances of [join $bases {, }] pF and the built bank's, Vicm from [lindex $vicms 0] V to [lindex $vicms end] V, the leg devices [join [lmap device $leg_devices {format {%s at L %.1f um} {*}$device}] {, }], leg Vds of [join $leg_vds {, }] V, legs on the input resistors only or at both ends, input pair lengths of [join $input_lengths { and }] um, and an input gm of [join [lmap gm $input_gms {format %.1f [expr {1e3 * $gm}]}] {, }] mS. That gives [llength $points] points, of which [llength $usable] are usable." ""
    set failed [dict get $result failed]
    if {[llength $failed]} {
        lappend out "[llength $failed] pairs of base capacitance and vicm were refused by kearc values and are left out." ""
        lappend out "| Base (pF) | Vicm (V) | Reason |" "|---|---|---|"
        foreach entry $failed {
            lassign $entry base vicm reason
            lappend out [format "| %.3f | %.2f | %s |" $base $vicm $reason]
        }
        lappend out ""
    } else {
        lappend out "kearc values sized every pair of base capacitance and vicm." ""
    }
    lappend out "| Figure | How it is found |" "|---|---|"
    lappend out "| resistor noise | ngspice .noise from 1 kHz to 10 MHz on the quantized values with ideal resistors and op-amps, each resistor at its corner value and each capacitor at its nominal value divided by the same factor, as the code search would tune it |"
    lappend out "| op-amp noise | an AC run per op-amp with 1 V in series with its input gives its noise gain, which weighs a white input noise of 4kT e / gm plus the legs' channel noise 4kT gamma G_legs / gm^2 on each side, gamma from the triode table's Id/gm. Each op-amp's excess e is its own part of the measured noise at the specification's point against 4kT/gm through its noise gain, [join [lmap {name value} [dict get $result excesses] {format "%s %.2f" $name $value}] {, }] |"
    lappend out "| leg current | the gm of every leg is 1/R at the corner, times Id/gm at a gate of 0.9 V and the leg's Vds from the triode table |"
    lappend out "| tail current | the constant-gm bias holds gm R, so the input device sized at gm/ID [format %.0f $input_gm_id] at tt runs at the current density that gives gm/r at the corner |"
    lappend out [format "| allocation | %.0f uA in each output branch, %.1f mA for the bias, replica and monitor |" [expr {1e6 * $branch}] [expr {1e3 * $bias_current}]]
    lappend out [format "| tail headroom | VDD minus Vicm, minus the input device's Vsg at its corner current, minus the Vdsat of a pfet_01v8 tail of L %.1f um at gm/ID %.0f, minus %.0f mV |" $tail_length $tail_gm_id [expr {1e3 * $headroom_margin}]]
    lappend out ""
    lappend out "The op-amp's own noise takes the excess of the specification's op-amps, flicker noise and all, so a candidate whose op-amps would run their loads and folding sources at other currents is ranked with the specification's ratio of those to the input pair. The level-shift path's share of the op-amp's output current and the bias noise are not modelled, and the common-mode loop is taken to hold. [format {The run took %.0f s on %d workers.} $seconds $workers]" ""
    kearc::run::write $path [join $out \n]
    return $per_base
}

# Print the resistor noise and op-amp noise gains of one point
proc kearc::study::noise_point {spec text base vicm mode} {
    variable noise_corner
    set corners [kearc::measure::corners $text]
    set kit [kearc::kit::parameters]
    set range [kearc::range::compute $spec $kit]
    set options [dict create base_pf $base k [dict get $spec cap_k] vicm $vicm legs inputs]
    set design [kearc::values::design $spec $options [dict get $range unit_ohm] [dict get $range n_nom]]
    set r [resistor_factor $kit $corners $noise_corner $mode]
    set temp [dict get $corners $noise_corner temp]
    set folder [kearc::run::folder study-point]
    set opamps [noise_deck $folder $design $r [expr {1.0 / $r}] $temp]
    set run [lindex [kearc::run::decks [list [list $folder study_noise.spice]] 1] 0]
    set result [noise_result $folder $run $opamps]
    puts [format "corner = %s" $noise_corner]
    puts [format "temp = %g" $temp]
    puts [format "rscale = %.9g" $r]
    puts [format "cscale = %.9g" [expr {1.0 / $r}]]
    puts [format "resistors = %.9g" [dict get $result resistors]]
    dict for {name gain} [dict get $result gains] {
        puts [format "gain_%s = %.9g" $name $gain]
    }
    file delete -force $folder
    return 0
}

# Density of a spectrum at a frequency, interpolated log-log
# spectrum is a list of {frequency density} with rising frequencies, and
# hint the index to start the search from. Returns {density index}.
proc kearc::study::loglog {spectrum frequency hint} {
    set index $hint
    set last [expr {[llength $spectrum] - 2}]
    while {$index < $last && [lindex $spectrum $index+1 0] < $frequency} {
        incr index
    }
    lassign [lindex $spectrum $index] f0 d0
    lassign [lindex $spectrum $index+1] f1 d1
    set t [expr {log($frequency / $f0) / log($f1 / $f0)}]
    return [list [expr {exp(log($d0) + $t * (log($d1) - log($d0)))}] $index]
}

# Power of an input-referred spectrum at the filter output, in V^2
# spectrum is a list of {frequency density} in V/rtHz and gain one of
# {frequency |H|^2}. The density is interpolated log-log onto the gain's
# frequencies, and its square times the gain is integrated by the trapezoid
# rule.
proc kearc::study::weighted {spectrum gain} {
    if {[llength $spectrum] < 2 || [llength $gain] < 2} {
        kearc::fail "kearc study: a spectrum of [llength $spectrum] points and a gain of [llength $gain] points, too few to weigh"
    }
    set previous 0.0
    foreach point $spectrum {
        lassign $point frequency density
        if {![kearc::measure::number $frequency] || ![kearc::measure::number $density] || $frequency <= 0 || $density <= 0} {
            kearc::fail "kearc study: the spectrum's point '$point' is not a positive frequency and density"
        }
        if {$frequency <= $previous} {
            kearc::fail "kearc study: the spectrum's frequencies do not rise at $frequency"
        }
        set previous $frequency
    }
    set low [lindex $spectrum 0 0]
    set high [lindex $spectrum end 0]
    set first [lindex $gain 0 0]
    set last [lindex $gain end 0]
    if {$first < $low * (1 - 1e-9) || $last > $high * (1 + 1e-9)} {
        kearc::fail "kearc study: the noise gain runs from $first Hz to $last Hz, beyond the spectrum's $low Hz to $high Hz"
    }

    # Weigh each point of the gain
    # A gain frequency within the tolerance outside the spectrum is read at
    # the spectrum's end.
    set products {}
    set index 0
    foreach point $gain {
        lassign $point frequency value
        set at [expr {min(max($frequency, $low), $high)}]
        lassign [loglog $spectrum $at $index] density index
        lappend products [list $frequency [expr {$density * $density * $value}]]
    }
    return [trapezoid $products]
}

# Legs' channel noise of an op-amp at the filter output, in V^2
# Each half's legs give factor times 4kT G_legs at its folding node, which
# the input pair's gm refers to the input, and the two halves add. gain is
# the integrated noise gain in Hz.
proc kearc::study::leg_power {temp factor g_legs gm gain} {
    variable boltzmann
    set four_kt [expr {4 * $boltzmann * ($temp + 273.15)}]
    return [expr {2 * $four_kt * $factor * $g_legs / ($gm * $gm) * $gain}]
}

# Parts of the measured noise, in V rms
# resistors is the filter's resistor noise in V rms. opamps holds for each
# op-amp its input-referred spectrum, its noise gain as {frequency |H|^2}
# points, and its input gm and leg conductance per half at the corner. factor
# is the legs' noise over 4kT gm, one number or a spectrum of {frequency
# factor} points.
proc kearc::study::measured_parts {resistors opamps temp factor} {
    if {![kearc::measure::number $resistors] || $resistors < 0} {
        kearc::fail "kearc study: the resistor noise '$resistors' is not a number of 0 or more"
    }
    set spectral [expr {[llength $factor] > 1}]
    if {$spectral} {
        set root [lmap point $factor {
            if {[llength $point] != 2 || ![kearc::measure::number [lindex $point 1]] || [lindex $point 1] <= 0} {
                kearc::fail "kearc study: the legs' noise spectrum holds '$point', not a frequency and a positive factor"
            }
            list [lindex $point 0] [expr {sqrt([lindex $point 1])}]
        }]
    } elseif {![kearc::measure::number $factor] || $factor <= 0} {
        kearc::fail "kearc study: the legs' noise factor must be a positive number, got '$factor'"
    }
    if {![dict size $opamps]} {
        kearc::fail "kearc study: no op-amp to add"
    }
    set parts [dict create]
    set own_sum 0.0
    set leg_sum 0.0
    dict for {name entry} $opamps {
        foreach key {spectrum gain gm g_legs} {
            if {![dict exists $entry $key]} {
                kearc::fail "kearc study: op-amp $name has no $key"
            }
        }
        set gm [dict get $entry gm]
        set g_legs [dict get $entry g_legs]
        if {![kearc::measure::number $gm] || $gm <= 0 || ![kearc::measure::number $g_legs] || $g_legs < 0} {
            kearc::fail "kearc study: op-amp $name has gm '$gm' and leg conductance '$g_legs'"
        }
        set gain [dict get $entry gain]
        set own [weighted [dict get $entry spectrum] $gain]
        if {$spectral} {
            set legs [leg_power $temp 1.0 $g_legs $gm [weighted $root $gain]]
        } else {
            set legs [leg_power $temp $factor $g_legs $gm [trapezoid $gain]]
        }
        dict set parts $name [dict merge [dict remove $entry spectrum gain] \
            [dict create opamp [expr {sqrt($own)}] legs [expr {sqrt($legs)}] weight [trapezoid $gain]]]
        set own_sum [expr {$own_sum + $own}]
        set leg_sum [expr {$leg_sum + $legs}]
    }
    return [dict create total [expr {sqrt($resistors * $resistors + $own_sum + $leg_sum)}] resistors $resistors \
        opamps [expr {sqrt($own_sum)}] legs [expr {sqrt($leg_sum)}] parts $parts]
}

# Check a corner of a sized plan, and return its temperature and resistance factor
proc kearc::study::plan_corner {plan corner} {
    set setting [dict get $plan setting]
    set corners [dict get $setting corners]
    if {![dict exists $corners $corner]} {
        kearc::fail "kearc study: corner '$corner' is not one of [join [dict keys $corners] {, }]"
    }
    set r [resistor_factor [dict get $setting kit] $corners $corner sim]
    return [list [dict get $corners $corner temp] $r]
}

# Measured output noise of a sized design at a corner, in V rms
# The resistors come from the filter's noise deck with ideal op-amps. Each
# op-amp adds its noise bench's spectrum through its noise gain, and its legs
# their channel noise, factor times 4kT G_legs per half, referred through
# the input pair's gm at the bench's operating point. The factor defaults to
# that of the spec's leg bias. Returns total, resistors, opamps, legs and the
# parts of each op-amp.
proc kearc::study::measured_noise {plan corner workers {factor ""}} {
    set setting [dict get $plan setting]
    set design [dict get $setting design]
    set spec [dict get $setting spec]
    set names [dict keys [dict get $plan instances]]
    set case $corner/sim
    lassign [plan_corner $plan $corner] temp r

    # Take the legs' noise spectrum from the kit's .noise unless a factor is given
    # The legs' flicker corner lies at 0.1 to 0.8 MHz, inside the band, so
    # the whole spectrum counts, not its white floor.
    set white ""
    if {$factor eq ""} {
        say "running the legs' noise bench at $corner"
        set leg [dict get [kearc::leg::noise $setting [list $corner] 1] $corner]
        set factor [dict get $leg spectrum]
        set white [dict get $leg white]
    } elseif {![kearc::measure::number $factor] || $factor <= 0} {
        kearc::fail "kearc study: the legs' noise factor must be a positive number, got '$factor'"
    } else {
        set white $factor
    }

    # Run the filter's noise deck, capacitors tuned to 1/r
    set folder [kearc::run::folder measured-noise]
    try {
        set opamps [noise_deck $folder $design $r [expr {1.0 / $r}] $temp]
        if {[lsort $opamps] ne [lsort $names]} {
            kearc::fail "kearc study: the values view holds the op-amps [join $opamps {, }], the plan [join $names {, }]"
        }
        say "running the filter's noise deck at $corner"
        set run [lindex [kearc::run::decks [list [list $folder study_noise.spice]] 1] 0]
        set result [noise_result $folder $run $opamps]
        set gains [dict create]
        foreach name $opamps {
            dict set gains $name [samples [file join $folder gain_$name]]
        }
    } finally {
        file delete -force $folder
    }

    # Run each op-amp's noise bench at the corner
    say "running the op-amps' noise benches at $corner"
    set benches [dict get [kearc::opbench::run_all $plan $workers noise $names $case] noise]
    set conductances [leg_conductance $design]
    set entries [dict create]
    foreach name $names {
        set figures [dict get $benches $name $case]
        if {[dict exists $figures failed]} {
            kearc::fail "kearc study: the noise bench of $name at $corner failed: [dict get $figures failed]"
        }
        dict set entries $name [dict create spectrum [dict get $figures spectrum] gain [dict get $gains $name] \
            gm [dict get $figures gm_s] g_legs [expr {[dict get $conductances $name] / $r}] \
            bench [expr {1e-6 * [dict get $figures noise_uv]}]]
    }
    set parts [measured_parts [dict get $result resistors] $entries $temp $factor]
    return [dict merge $parts [dict create corner $corner temp $temp r $r factor $white \
        flicker [expr {[llength $factor] > 1}]]]
}

# Lines that report the measured noise
proc kearc::study::measured_lines {result} {
    set lines {}
    lappend lines [format "corner %s, %g C, resistance factor %.4f, legs' noise factor %.3f%s" \
        [dict get $result corner] [dict get $result temp] [dict get $result r] [dict get $result factor] \
        [expr {[dict exists $result flicker] && [dict get $result flicker] ? " white, with the kit's flicker noise" : ""}]]
    foreach {key text} {total "total" resistors "resistors and shift resistors" opamps "op-amps" legs "legs"} {
        lappend lines [format "%-30s %7.1f uVrms" $text [expr {1e6 * [dict get $result $key]}]]
    }
    lappend lines [format "%-6s %13s %13s %15s %18s %20s %18s" op-amp "own (uVrms)" "legs (uVrms)" "input gm (mS)" \
        "legs a half (uS)" "bench input (uVrms)" "noise gain (MHz)"]
    dict for {name part} [dict get $result parts] {
        lappend lines [format "%-6s %13.1f %13.1f %15.3f %18.1f %20.2f %18.1f" $name \
            [expr {1e6 * [dict get $part opamp]}] [expr {1e6 * [dict get $part legs]}] [expr {1e3 * [dict get $part gm]}] \
            [expr {1e6 * [dict get $part g_legs]}] [expr {1e6 * [dict get $part bench]}] [expr {1e-6 * [dict get $part weight]}]]
    }
    return $lines
}

# Output noise of one transistor-level op-amp in the whole filter, in V rms
# The filter's noise deck gets the op-amp in place of the ideal one, with its
# bias currents and its legs' DC sinks as its noise bench has them and the
# noise of its unit chains. Every resistor is noiseless and the other
# op-amps are ideal, so only that op-amp is heard. With legs injection, each
# leg also draws gm/r times its gate net's swing from its folding node, as
# the legs of the filter do. Returns noise, the input pair's gm and the
# noise gain from the op-amp's input as {frequency |H|^2} points.
proc kearc::study::whole_opamp_noise {plan corner name {legs sinks}} {
    variable fstart
    variable fstop
    variable per_decade
    set setting [dict get $plan setting]
    set design [dict get $setting design]
    set spec [dict get $setting spec]
    set sized [dict get $plan sized]
    set case $corner/sim
    if {![dict exists $plan instances $name]} {
        kearc::fail "kearc study: op-amp '$name' is not one of [join [dict keys [dict get $plan instances]] {, }]"
    }
    if {$legs ni {sinks injection}} {
        kearc::fail "kearc study: legs must be sinks or injection, got '$legs'"
    }
    lassign [plan_corner $plan $corner] temp r
    set instance [dict get $plan instances $name]

    # Gate each leg of the op-amp by its net against vocm
    set injected {}
    if {$legs eq "injection"} {
        set index 0
        foreach leg [dict get $design legs] {
            if {[dict get $leg opamp] ne $name} {
                continue
            }
            incr index
            set node fold[kearc::opamp::leg_side $design $leg]
            lappend injected "Gleg$index $node 0 [dict get $leg gate] vocm [format %.8g [expr {[dict get $leg gm] / $r}]]"
        }
    }

    # Put the transistor-level op-amp in place and silence the resistors
    lassign [network [kearc::values::spice $design]] body opamps
    set lines {}
    set placed 0
    foreach line [split $body \n] {
        if {[regexp "^X$name\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+opamp\$" $line -> xp xn op on]} {
            set line "X$name $xp $xn $op $on foldp foldn vocm ibtail ibfold ibcm ibcas vdd 0 $kearc::opamp::cell"
            set nodes [list $xp $xn $op $on]
            incr placed
        } elseif {[string index $line 0] eq "R"} {
            append line " noisy=0"
        }
        lappend lines $line
    }
    if {$placed != 1} {
        kearc::fail "kearc study: the values view holds op-amp $name $placed times, not once"
    }
    lassign $nodes xp xn op on

    # Fill the run folder
    set folder [kearc::run::folder whole-opamp-noise]
    try {
        file copy -force [file join $kearc::root benches spiceinit] [file join $folder .spiceinit]
        kearc::measure::prepare_kit $folder [dict get $setting corners $corner]
        set text [kearc::opbench::noisy_netlist [kearc::opamp::netlist $sized] [kearc::opbench::unit_ohm $plan $name $case]]
        kearc::run::write [file join $folder opamp.spice] $text\n
        file copy -force [file join $kearc::root cells kearc_res_unit.spice] [file join $folder res_unit.spice]
        set bias [kearc::opamp::bias $sized $instance $case]
        set vocm [dict get $spec vocm]
        set vicm [dict get $spec vicm]
        set model [kearc::opamp::role_device input]
        kearc::measure::deck $folder study_opamp_noise.spice [list \
            @NAME@ $name @RSCALE@ $r @CSCALE@ [expr {1.0 / $r}] @VDD@ [dict get $spec vdd] @VOCM@ $vocm \
            @IBTAIL@ [dict get $bias ibtail] @IBFOLD@ [dict get $bias ibfold] @IBCM@ [dict get $bias ibcm] \
            @IBCAS@ [dict get $bias ibcas] @LEG@ [dict get $instance corners $case leg] \
            @NETWORK@ [join [concat $lines $injected] \n] \
            @NODESETS@ ".nodeset v($op)=$vocm v($on)=$vocm v($xp)=$vicm v($xn)=$vicm v(x$name.cms)=$vocm\
                v(foldp)=[format %.3f [dict get $sized fold_level]] v(foldn)=[format %.3f [dict get $sized fold_level]]" \
            @GM@ "@m.x$name.xinp.m$kearc::opamp::prefix$model\[gm\]" \
            @GAIN_SOURCE@ "@vnoise_$name\[acmag\]" @PER_DECADE@ $per_decade @FSTART@ $fstart @FSTOP@ $fstop]

        # Run it and read the noise, gm and noise gain
        set run [lindex [kearc::run::decks [list [list $folder study_opamp_noise.spice]] 1] 0]
        set figures [kearc::measure::parse [dict get $run output] study_opamp_noise_done]
        set problems [kearc::measure::carried $figures]
        if {[dict get $run code] ne "0"} {
            lappend problems "ngspice exited with [dict get $run code]"
        }
        set noise [kearc::measure::figure $figures whole_noise_v problems]
        set gm [kearc::measure::figure $figures whole_gm_s problems]
        if {[llength $problems]} {
            kearc::fail "kearc study: the whole-filter noise deck of $name at $corner: [join $problems {; }]"
        }
        set gain [samples [file join $folder whole_gain]]
    } finally {
        file delete -force $folder
    }
    return [dict create noise $noise gm $gm gain $gain]
}

# Run the study
proc kearc::study::main {argv} {
    variable noise_corner
    set params [kearc::params::check study [kearc::params::parse study $argv] {
        {spec    path {} {}  specs/lpf5.tcl}
        {page    path {} {}  build/study/study.md}
        {limits  path {} {}  signoff/lpf5.limits.toml}
        {workers int  1  256 {}}
        {base    real 1.0 20.0 {}}
        {vicm    real 0.3 1.2 {}}
        {mode    choice {sim physical} {} sim}
    }]
    if {![dict exists $params workers]} {
        dict set params workers [kearc::budget::cores]
    }
    set started [clock milliseconds]
    set spec [kearc::spec::read [dict get $params spec]]
    set text [kearc::slurp [dict get $params limits]]

    # Print the noise of one base and vicm only
    if {[dict exists $params base] || [dict exists $params vicm]} {
        foreach key {base vicm} {
            if {![dict exists $params $key]} {
                kearc::fail "kearc study: $key is missing, a single point needs base and vicm"
            }
        }
        return [noise_point $spec $text [dict get $params base] [dict get $params vicm] [dict get $params mode]]
    }
    set noise_limit [expr {[limit $text noise max] * 1e-6}]
    set supply_limit [expr {[limit $text supply max] * 1e-3}]
    set corners [kearc::measure::corners $text]
    set kit [kearc::kit::parameters]
    set range [kearc::range::compute $spec $kit]
    say "[dict get $spec name]: noise limit [format %.0f [expr {1e6 * $noise_limit}]] uVrms, supply limit [format %.1f [expr {1e3 * $supply_limit}]] mA"

    # Measure the specification's op-amps for the excess of each
    say "sizing the op-amp of [dict get $params spec]"
    set plan [kearc::opamp::plan [dict get $params spec]]
    set measured [dict create]
    foreach corner {ss_rc_high_hot ff_rc_high_hot} {
        dict set measured $corner [measured_noise $plan $corner [dict get $params workers]]
        say [format "measured noise at %s: %.1f uVrms" $corner [expr {1e6 * [dict get $measured $corner total]}]]
    }
    set excesses [excesses [dict get $measured $noise_corner]]
    say "op-amp excess at $noise_corner: [join [lmap {name value} $excesses {format {%s %.2f} $name $value}] {, }]"

    set result [evaluate $spec $kit $corners $range [dict get $params workers] $excesses]
    set usable [feasible [dict get $result points]]
    say "[llength [dict get $result points]] points, [llength $usable] usable"

    # Choose among the points that the built bank can give
    set base [format %.3f [dict get $range base_pf]]
    set candidates [lmap point $usable {expr {[dict get $point base] == $base ? $point : [continue]}}]
    lassign [choose $candidates $noise_limit $supply_limit] score chosen
    say [format "chosen: base %.3f pF, vicm %.2f V, %s, input gm %.1f mS, score %.3f" $base [dict get $chosen vicm] \
        [legs_words $chosen] [expr {1e3 * [dict get $chosen gm]}] $score]

    # Write the page and the plot in a run folder, then install both
    # Neither file reaches its place unless both were made.
    set path [dict get $params page]
    set folder [kearc::run::folder study-page]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set command "tclsh benches/study.tcl"
    set per_base [page [file join $folder study.md] $command $spec $result $chosen $score \
        $noise_limit $supply_limit $seconds [dict get $params workers]]

    # Plot the best point of each base and vicm, and the best of each base
    set shown {}
    foreach value [lsort -real -unique [lmap point $usable {dict get $point base}]] {
        foreach vicm [lsort -real -unique [lmap point $usable {dict get $point vicm}]] {
            set point [best $usable [dict create base $value vicm $vicm] $noise_limit $supply_limit]
            if {$point ne ""} {
                lappend shown $point
            }
        }
    }
    plot $shown $per_base $noise_limit $supply_limit $folder

    # Add the measured noise and the supply floor of the specification's op-amp
    set cases {tt/sim ff_rc_low_hot/sim ff_rc_low_hot/physical}
    set points [kearc::opamp::operating_points [dict get $plan setting] [dict get $plan sized] \
        [dict get $plan instances] $cases [dict get $params workers]]
    lassign [floor_lines $plan $points $cases] lines worst
    set verdict [floor_check $worst]
    puts [format "%s study-floor-check: %+.2f %%, at most 5 %% between the floor and kearc opamp's supply (tt and ff_rc_low_hot)" \
        $verdict [expr {100 * $worst}]]
    set noise_lines [list "## Measured noise of the specification's point" ""]
    lappend noise_lines "The figures above rank candidates with a quick model. The noise of a sized point comes from the measured method: the resistors' .noise of the whole filter with ideal op-amps, each op-amp's own noise-bench spectrum (with its unit chains' thermal noise) through its noise gain, and its legs' drain-current noise spectrum from the kit's .noise at their bias, referred through the input pair's gm. For the specification's point, with its op-amps sized by `bin/kearc opamp`, it gives the following." ""
    lappend noise_lines "| Corner | Total (uVrms) | Resistors (uVrms) | Op-amps (uVrms) | Legs (uVrms) |" "|---|---|---|---|---|"
    foreach corner {ss_rc_high_hot ff_rc_high_hot} {
        set noise [dict get $measured $corner]
        lappend noise_lines [format "| %s | %.1f | %.1f | %.1f | %.1f |" $corner [expr {1e6 * [dict get $noise total]}] \
            [expr {1e6 * [dict get $noise resistors]}] [expr {1e6 * [dict get $noise opamps]}] [expr {1e6 * [dict get $noise legs]}]]
    }
    lappend noise_lines ""
    set page_text [kearc::slurp [file join $folder study.md]]
    set marker "## Method"
    set at [string first $marker $page_text]
    if {$at < 0} {
        kearc::fail "kearc study: the page has no Method section to put the floor before"
    }
    kearc::run::write [file join $folder study.md] \
        "[string range $page_text 0 [expr {$at - 1}]][join $noise_lines \n]\n[join $lines \n]\n[string range $page_text $at end]"

    # Name the generator in the plot's first line
    set svg [file join $folder study.svg]
    set lines [split [kearc::slurp $svg] \n]
    if {[string match "<?xml*" [lindex $lines 0]]} {
        set lines [lreplace $lines 0 0]
    }
    kearc::run::write $svg "<!-- generated by $command, do not edit -->\n[join $lines \n]"
    file mkdir [file dirname $path]
    file copy -force [file join $folder study.md] $path.part
    file copy -force $svg [file join [file dirname $path] study.svg.part]
    file rename -force $path.part $path
    file rename -force [file join [file dirname $path] study.svg.part] [file join [file dirname $path] study.svg]
    file delete -force $folder
    say "finished, $path and study.svg written"
    return 0
}

# Supply floor of a sized op-amp plan at a case, in A
# Every output branch is class A, so its nfet cascode keeps its margin over
# the peak it swings, and at each folding node the legs and the folding
# source carry the load's DC plus half the tail. Each side of an op-amp
# therefore sinks the larger of its legs' current beside the folding
# source's floor and its peak with margin plus half its tail, and the
# op-amp draws twice that and its outputs' DC current, plus its bias
# branches: IBTAIL, IBFOLD, IBCM and the error tail, and four copies of
# IBCAS.
proc kearc::study::floor {plan case} {
    set sized [dict get $plan sized]
    set margin [expr {1 + $kearc::opamp::peak_margin}]
    set sums [dict create legs 0.0 class_a 0.0 tails 0.0 shift 0.0 bias 0.0 total 0.0]
    set parts [dict create]
    dict for {name instance} [dict get $plan instances] {
        if {![dict exists $instance corners $case]} {
            kearc::fail "kearc study: $name has no case $case"
        }
        set entry [dict get $instance corners $case]
        set r [dict get $entry r]
        set tail [expr {[dict get $entry tail] * [dict get $instance tail]}]
        set legs [expr {[dict get $entry leg] + $kearc::opamp::fold_floor / $r}]
        set class_a [expr {$margin * [dict get $entry peak] + $tail / 2}]
        set branch [expr {max($legs, $class_a)}]
        set bias [kearc::opamp::bias $sized $instance $case]
        set branches [expr {[dict get $bias ibtail] + [dict get $bias ibfold] \
            + (1 + $kearc::opamp::error_ratio) * [dict get $bias ibcm] + 4 * [dict get $bias ibcas]}]
        set draws [expr {2 * $branch + 2 * [dict get $entry out_dc] + $branches}]
        dict set parts $name [dict create legs $legs class_a $class_a tail $tail branch $branch \
            binds [expr {$legs >= $class_a ? "legs" : "class A"}] shift [expr {2 * [dict get $entry out_dc]}] bias $branches total $draws]
        foreach {key value} [list legs [expr {2 * $legs}] class_a [expr {2 * $margin * [dict get $entry peak]}] tails $tail \
                shift [expr {2 * [dict get $entry out_dc]}] bias $branches total $draws] {
            dict set sums $key [expr {[dict get $sums $key] + $value}]
        }
    }
    return [dict merge $sums [dict create parts $parts]]
}

# Page section of the supply floor, with its check against the operating points
# points holds the operating points of the plan's op-amps at each case.
# Returns the lines and the worst relative difference.
proc kearc::study::floor_lines {plan points cases} {
    set spec [dict get $plan setting spec]
    set base [dict get $plan setting range base_pf]
    set estimate 0.0
    dict for {name value} [kearc::opamp::estimate [dict get $plan setting design]] {
        set estimate [expr {$estimate + $value}]
    }
    set measured 0.0
    dict for {name instance} [dict get $plan instances] {
        set measured [expr {$measured + [dict get $instance peak]}]
    }
    set tt [floor $plan tt/sim]
    set g_legs 0.0
    dict for {name conductance} [leg_conductance [dict get $plan setting design]] {
        set g_legs [expr {$g_legs + 2 * $conductance}]
    }
    set id_gm [dict get $plan instances [lindex [dict keys [dict get $plan instances]] 0] corners tt/sim id_gm]
    set out [list "## The supply floor" ""]
    lappend out [format "Every output branch of an op-amp is class A, so the DC current of its nfet cascode must exceed the peak current the cascode swings. The peaks come from two-tone runs of each section with the filter's own levels at tone pairs from 0.5 to 4.6 MHz (specs/%s.peaks, written by `make peaks`). At tt they sum to %.0f uA a side over the five op-amps, %.2f of the %.0f uA that the resistor currents at 0.4 V read. At %.3f pF the class-A part alone is twice that with the %.0f %% margin that kearc opamp keeps, %.2f mA at tt." \
        [dict get $spec name] [expr {1e6 * $measured}] [expr {$measured / $estimate}] [expr {1e6 * $estimate}] $base \
        [expr {100 * $kearc::opamp::peak_margin}] [expr {1e3 * [dict get $tt class_a]}]] ""
    lappend out [format "At each folding node the legs and the folding source carry the pfet load's DC current plus half the tail, and the load's DC current is what the cascode carries plus the output's DC current. Each side therefore sinks the larger of its legs' current and its peak with margin plus half the tail, and an op-amp draws twice that, twice its output DC current and its bias branches. With its tail paid whatever the legs carry, an op-amp draws at least twice its peak plus its tail, plus its shift current and its share of the bias." ] ""
    lappend out [format "A leg that stays in triode at the bottom of a 0.4 V swing has Id/gm of at least 0.4 V plus Vds/2 plus the corner spread of its threshold. At the specification's point, %s of L %.1f um at a %.2f V gate and Vds %.2f V, Id/gm is %.3f V at tt, and the legs' %.0f uS at tt over both halves draw %.2f mA. The legs, not the class-A floor, then set every branch, and the folding sources sit at their floor." \
        [dict get $spec leg_device] [dict get $spec leg_length] [dict get $spec vocm] [dict get $spec leg_vds] $id_gm [expr {1e6 * $g_legs}] \
        [expr {1e3 * [dict get $tt legs]}]] ""
    lappend out "| Case | Legs (mA) | Class A (mA) | Tails (mA) | Shift (mA) | Bias branches (mA) | Floor (mA) | kearc opamp (mA) | Difference |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    set differences {}
    foreach case $cases {
        set floor [floor $plan $case]
        set sum 0.0
        dict for {name instance} [dict get $plan instances] {
            set sum [expr {$sum + [dict get $points $name $case supply]}]
        }
        set difference [expr {[dict get $floor total] / $sum - 1}]
        lappend differences [list $case $difference]
        lappend out [format "| %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %+.1f %% |" $case [expr {1e3 * [dict get $floor legs]}] \
            [expr {1e3 * [dict get $floor class_a]}] [expr {1e3 * [dict get $floor tails]}] [expr {1e3 * [dict get $floor shift]}] \
            [expr {1e3 * [dict get $floor bias]}] [expr {1e3 * [dict get $floor total]}] [expr {1e3 * $sum}] [expr {100 * $difference}]]
    }
    lappend out ""
    lappend out "The floor column adds each op-amp's twice larger branch, its output DC current and its bias branches, from kearc's own currents. The kearc opamp column is the supply current of the five op-amps' operating points with their legs' DC sinks and the shift resistors' DC current, as `bin/kearc opamp` prints it, without the 0.4 mA of the bias, replica and monitor. The two agree within 5 %, which checks the derivation against the simulated op-amps." ""
    return [list $out [lindex [worst_difference $differences] 1]]
}

# Pair of largest magnitude from a list of {label difference} pairs
proc kearc::study::worst_difference {pairs} {
    if {![llength $pairs]} {
        kearc::fail "kearc study: no difference to compare"
    }
    set worst ""
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![kearc::measure::number [lindex $pair 1]]} {
            kearc::fail "kearc study: difference '$pair' is not a label and a number"
        }
        if {$worst eq "" || abs([lindex $pair 1]) > abs([lindex $worst 1])} {
            set worst $pair
        }
    }
    return $worst
}

# Verdict of the floor's check against the operating points
# The floor and kearc opamp's supply lines agree within floor_tolerance.
proc kearc::study::floor_check {worst} {
    variable floor_tolerance
    if {![kearc::measure::number $worst]} {
        kearc::fail "kearc study: the floor's difference '$worst' is not a number"
    }
    return [expr {abs($worst) <= $floor_tolerance ? "PASS" : "FAIL"}]
}

# Input gm of each op-amp from its noise weight, as a dict
# weights holds each op-amp's integrated noise gain. For a white input noise
# of about 4kT/gm, a fixed sum of gm gives the least output noise with each
# gm in proportion to the square root of its weight, so the op-amp of the
# greatest weight gets largest and each other its share of that.
proc kearc::study::weighted_gms {weights largest} {
    if {![dict size $weights]} {
        kearc::fail "kearc study: no noise weight to share the input gm by"
    }
    if {![kearc::measure::number $largest] || $largest <= 0} {
        kearc::fail "kearc study: the largest input gm must be a positive number, got '$largest'"
    }
    set most 0.0
    dict for {name weight} $weights {
        if {![kearc::measure::number $weight] || $weight <= 0} {
            kearc::fail "kearc study: the noise weight of $name is '$weight', not a positive number"
        }
        set most [expr {max($most, double($weight))}]
    }
    set result [dict create]
    dict for {name weight} $weights {
        dict set result $name [expr {$largest * sqrt(double($weight) / $most)}]
    }
    return $result
}

# Excess of each op-amp from a measured noise result, as a dict
# The excess e makes 4kT e / gm, through the op-amp's integrated noise gain,
# give the op-amp's own part of the measured output noise, at the input
# pair's gm of its bench.
proc kearc::study::excesses {result} {
    variable boltzmann
    set four_kt [expr {4 * $boltzmann * ([dict get $result temp] + 273.15)}]
    set excesses [dict create]
    dict for {name part} [dict get $result parts] {
        foreach key {opamp gm weight} {
            if {![dict exists $part $key] || ![kearc::measure::number [dict get $part $key]] || [dict get $part $key] <= 0} {
                kearc::fail "kearc study: the measured part of $name has no positive $key"
            }
        }
        set power [expr {[dict get $part opamp] ** 2}]
        dict set excesses $name [expr {$power * [dict get $part gm] / ($four_kt * [dict get $part weight])}]
    }
    return $excesses
}
