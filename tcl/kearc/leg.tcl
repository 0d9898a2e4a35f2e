# Triode legs

namespace eval kearc::leg {
    variable prefix sky130_fd_pr__
    variable width 5.0

    # Noise sweep in Hz
    variable noise_start 1e3
    variable noise_stop 1e7
    variable noise_per_decade 20

    # Fit of white plus flicker noise
    # The exponent is scanned in fine steps, and a fit that misses any point
    # of the spectrum by more than fit_limit is refused, since its white part
    # would then be a guess.
    variable exponent_range {0.5 1.5 0.001}
    variable fit_limit 0.03

    variable boltzmann 1.380649e-23
    variable marker leg_noise_done
}

# Margin of a leg's Vds below the model's vdsat, in V
proc kearc::leg::triode_margin {vdsat vds} {
    foreach {name value} [list vdsat $vdsat Vds $vds] {
        if {![kearc::measure::number $value]} {
            kearc::fail "kearc opamp: the legs' $name '$value' is not a number"
        }
    }
    return [expr {$vdsat - $vds}]
}

# List the drain levels of a triode table
proc kearc::leg::levels {rows} {
    set levels {}
    foreach row $rows {
        set level [format %.3f [dict get $row vds]]
        if {$level ni $levels} {
            lappend levels $level
        }
    }
    return [lsort -real $levels]
}

# Triode margin at every corner as {corner margin}, with the gate at gate
proc kearc::leg::margins {rows corners gate vds} {
    if {![llength $corners]} {
        kearc::fail "kearc opamp: no corner to check the legs' triode margin at"
    }
    foreach {name value} [list gate $gate Vds $vds] {
        if {![kearc::measure::number $value]} {
            kearc::fail "kearc opamp: the legs' $name '$value' is not a number"
        }
    }

    # Refuse a Vds that the table did not sweep
    set levels [levels $rows]
    set swept 0
    foreach level $levels {
        if {abs($level - $vds) <= 1e-9} {
            set swept 1
        }
    }
    if {!$swept} {
        kearc::fail [format "kearc opamp: the legs' Vds %s V is not a swept triode level, the table holds %s V" \
            $vds [join [lmap level $levels {format %.2f $level}] {, }]]
    }

    set pairs {}
    foreach corner $corners {
        set vdsat [kearc::gmid::interpolate $rows $corner vgs $gate vdsat [list vds $vds]]
        lappend pairs [list $corner [triode_margin $vdsat $vds]]
    }
    return $pairs
}

# Least triode margin over the corners with the gate at the bottom of the swing
# Returns {margin corner}, and fails when the legs leave triode at any corner.
proc kearc::leg::triode {rows corners vocm swing vds} {
    foreach {name value} [list vocm $vocm swing $swing] {
        if {![kearc::measure::number $value]} {
            kearc::fail "kearc opamp: the legs' $name '$value' is not a number"
        }
    }

    # Round the gate to the microvolt, so that 0.7 less 0.4 reads 0.3
    set gate [expr {round(($vocm - $swing) * 1e6) / 1e6}]
    lassign [kearc::opamp::least [margins $rows $corners $gate $vds] "triode margin"] corner margin
    if {$margin < 0} {
        set vdsat [expr {$vds + $margin}]
        set short [expr {-$margin * 1000.0}]
        set shown [format [expr {$short >= 0.5 ? "%.0f" : "%.2f"}] $short]
        kearc::fail [format "kearc opamp: the legs leave triode at the bottom of the swing at %s:\
            at a %.3f V gate the model's vdsat is %.3f V, %s mV below their %.3f V Vds" \
            $corner $gate $vdsat $shown $vds]
    }
    return [list $margin $corner]
}

# Frequencies of the noise sweep
proc kearc::leg::frequencies {} {
    variable noise_start
    variable noise_stop
    variable noise_per_decade
    set count [expr {round(log10($noise_stop / $noise_start) * $noise_per_decade)}]
    set result {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [expr {$noise_start * pow(10.0, double($index) / $noise_per_decade)}]
    }
    return $result
}

# Bias of the leg of a specification
proc kearc::leg::bias {spec} {
    foreach key {vocm leg_device leg_length leg_vds} {
        if {![dict exists $spec $key]} {
            kearc::fail "kearc opamp: the specification has no $key"
        }
    }
    set device [kearc::gmid::device_name [dict get $spec leg_device]]
    if {[dict get $kearc::gmid::devices $device polarity] ne "n"} {
        kearc::fail "kearc opamp: leg_device $device is not an nfet, and a leg's source sits on VSS"
    }
    foreach key {vocm leg_length leg_vds} {
        set value [dict get $spec $key]
        if {![kearc::measure::number $value] || $value <= 0} {
            kearc::fail "kearc opamp: $key '$value' is not a positive number"
        }
    }
    return [dict create device $device length [dict get $spec leg_length] \
        gate [dict get $spec vocm] vds [dict get $spec leg_vds]]
}

# Fill a run folder for the noise of one leg device at one corner
proc kearc::leg::prepare_noise {folder bias entry} {
    variable prefix
    variable width
    variable noise_start
    variable noise_stop
    variable noise_per_decade
    set model $prefix[dict get $bias device]
    file copy -force [file join $kearc::root benches spiceinit] [file join $folder .spiceinit]
    kearc::measure::prepare_kit $folder $entry
    kearc::measure::deck $folder leg_noise.spice [list @MODEL@ $model @INNER@ m$model \
        @WIDTH@ $width @LENGTH@ [dict get $bias length] @GATE@ [dict get $bias gate] @VDS@ [dict get $bias vds] \
        @PER_DECADE@ $noise_per_decade @START@ $noise_start @STOP@ $noise_stop]
    return leg_noise.spice
}

# Read the spectrum file as {frequency density} pairs, density in A/rtHz
proc kearc::leg::read_spectrum {path} {
    set name [file tail $path]
    if {![file exists $path]} {
        kearc::fail "$name was not written"
    }
    set lines [split [string trim [kearc::slurp $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower $header] ne {frequency onoise_spectrum}} {
        kearc::fail "$name holds '$header', expected 'frequency onoise_spectrum'"
    }
    set expected [frequencies]
    if {[llength $lines] - 1 != [llength $expected]} {
        kearc::fail "$name holds [expr {[llength $lines] - 1}] points, expected [llength $expected]"
    }
    set points {}
    foreach line [lrange $lines 1 end] frequency $expected {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            kearc::fail "$name has the line '$line', not a frequency and a density"
        }
        foreach field $fields {
            if {![kearc::measure::number $field] || $field <= 0} {
                kearc::fail "$name has '$field', not a positive number, in line '$line'"
            }
        }
        lassign $fields given density
        if {abs($given / $frequency - 1) > 1e-6} {
            kearc::fail [format "%s steps to %s Hz where %.6g Hz was due" $name $given $frequency]
        }
        lappend points [list $given $density]
    }
    return $points
}

# Fit white plus flicker to a spectrum of {frequency factor} pairs
# Each exponent of the scan gives a linear least-squares fit of relative
# error, and the exponent of least error wins. Returns a dict of white,
# flicker (the factor at 1 Hz), exponent and error, the largest relative miss.
proc kearc::leg::fit {spectrum} {
    variable exponent_range
    lassign $exponent_range low high step
    set best {}
    set count [expr {round(($high - $low) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set exponent [expr {$low + $index * $step}]

        # Solve the normal equations, each point weighted by 1/y
        set saa 0.0
        set sab 0.0
        set sbb 0.0
        set sya 0.0
        set syb 0.0
        foreach point $spectrum {
            lassign $point frequency factor
            set a [expr {1.0 / $factor}]
            set b [expr {pow($frequency, -$exponent) / $factor}]
            set saa [expr {$saa + $a * $a}]
            set sab [expr {$sab + $a * $b}]
            set sbb [expr {$sbb + $b * $b}]
            set sya [expr {$sya + $a}]
            set syb [expr {$syb + $b}]
        }
        set determinant [expr {$saa * $sbb - $sab * $sab}]
        if {$determinant == 0} {
            continue
        }
        set white [expr {($sya * $sbb - $syb * $sab) / $determinant}]
        set flicker [expr {($syb * $saa - $sya * $sab) / $determinant}]
        set error 0.0
        foreach point $spectrum {
            lassign $point frequency factor
            set miss [expr {abs(($white + $flicker * pow($frequency, -$exponent)) / $factor - 1)}]
            set error [expr {max($error, $miss)}]
        }
        if {![llength $best] || $error < [dict get $best error]} {
            set best [dict create white $white flicker $flicker exponent $exponent error $error]
        }
    }
    if {![llength $best]} {
        kearc::fail "no fit of white and flicker noise solves"
    }
    return $best
}

# Read a spectrum of {frequency factor} pairs at a swept frequency
proc kearc::leg::at_frequency {spectrum frequency} {
    foreach point $spectrum {
        if {abs([lindex $point 0] / $frequency - 1) <= 1e-6} {
            return [lindex $point 1]
        }
    }
    kearc::fail [format "the spectrum has no point at %g Hz" $frequency]
}

# Read one finished noise run into its figures
# bias holds the gate, Vds and temperature of the run. Every factor is
# S_id / 4kT gm with gm at the terminals. white is the fitted floor without
# the flicker part, at_1mhz and at_1khz the whole factor there, and corner_hz
# the frequency where the flicker part equals the floor.
proc kearc::leg::read_noise {folder result bias} {
    variable marker
    variable boltzmann
    variable fit_limit

    # Refuse a failed run
    set figures [kearc::measure::parse [dict get $result output] $marker]
    set errors [dict get $figures errors]
    set code [dict get $result code]
    if {$code ne "0"} {
        kearc::fail "ngspice exited with $code[expr {[llength $errors] ? ", [lindex $errors 0]" : ""}]"
    }
    if {[llength $errors]} {
        kearc::fail "ngspice: [join $errors {; }]"
    }

    # Read the operating point and fold the diffusion resistances back in
    set values [dict create]
    foreach key {id gm gds gmbs vgs vds vbs vdsat sense} {
        set problems {}
        set value [kearc::measure::figure $figures leg_$key problems]
        if {[llength $problems]} {
            kearc::fail [lindex $problems 0]
        }
        dict set values $key $value
    }
    dict with values {}
    if {$sense <= 0 || $gm <= 0 || $gds <= 0} {
        kearc::fail "the leg carries $sense A with gm $gm S and gds $gds S, not all positive"
    }
    lassign [kearc::gmid::terminal n $id $gm $gds $gmbs [dict get $bias gate] [dict get $bias vds] $vgs $vds $vbs] gm gds

    # Turn the spectrum into factors of 4kT gm
    set temp [dict get $bias temp]
    set scale [expr {4.0 * $boltzmann * ($temp + 273.15) * $gm}]
    set spectrum [lmap point [read_spectrum [file join $folder leg_noise.dat]] {
        lassign $point frequency density
        list $frequency [expr {$density * $density / $scale}]
    }]
    set fitted [fit $spectrum]
    if {[dict get $fitted error] > $fit_limit} {
        kearc::fail [format "white plus flicker noise misses the spectrum by %.1f%%, past %.1f%%" \
            [expr {100 * [dict get $fitted error]}] [expr {100 * $fit_limit}]]
    }
    set white [dict get $fitted white]
    set flicker [dict get $fitted flicker]
    if {$white <= 0 || $flicker <= 0} {
        kearc::fail [format "the spectrum fits a white factor of %.4g and a flicker factor of %.4g at 1 Hz, not both positive" \
            $white $flicker]
    }
    set exponent [dict get $fitted exponent]
    set corner_hz [expr {pow($flicker / $white, 1.0 / $exponent)}]

    return [dict create temp $temp id $sense gm $gm gds $gds vdsat [expr {abs($vdsat)}] \
        white $white at_1mhz [at_frequency $spectrum 1e6] at_1khz [at_frequency $spectrum 1e3] corner_hz $corner_hz \
        exponent $exponent fit_error [dict get $fitted error] spectrum $spectrum]
}

# Drain-current noise of the specification's leg at each corner
# Returns a dict keyed by corner of the figures of read_noise.
proc kearc::leg::noise {setting corners workers} {
    set bias [bias [dict get $setting spec]]
    set entries [dict get $setting corners]
    if {![llength $corners]} {
        kearc::fail "kearc opamp: no corner to run the leg noise at"
    }
    foreach corner $corners {
        if {![dict exists $entries $corner]} {
            kearc::fail "kearc opamp: corner $corner is not one of [join [dict keys $entries] {, }]"
        }
    }

    # Write one deck a corner
    set parent [kearc::run::folder leg-noise]
    set jobs {}
    foreach corner $corners {
        set folder [file join $parent $corner]
        file mkdir $folder
        lappend jobs [list $folder [prepare_noise $folder $bias [dict get $entries $corner]]]
    }

    # Run them and read each, keeping the folders when one fails
    set results [kearc::run::decks $jobs $workers]
    set figures [dict create]
    foreach corner $corners job $jobs result $results {
        set folder [lindex $job 0]
        dict set bias temp [dict get $entries $corner temp]
        if {[catch {read_noise $folder $result $bias} reading]} {
            kearc::fail [format "kearc opamp: leg noise of %s L %s um at a %.3f V gate and %.3f V Vds at %s: %s (run folder %s)" \
                [dict get $bias device] [dict get $bias length] [dict get $bias gate] [dict get $bias vds] \
                $corner $reading $folder]
        }
        dict set figures $corner $reading
    }
    file delete -force $parent
    return $figures
}
