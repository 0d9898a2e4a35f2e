# Triode legs

source [file join [file dirname [info script]] common.tcl]
configure -verbose {start pass skip error}

# Return the message of a failing script, or say that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "passed with '$message'"
}

# Build triode rows of one corner with a flat vdsat at two drain levels
proc flat_rows {corner vdsat {levels {0.100 0.150}}} {
    set rows {}
    foreach vds $levels {
        foreach vgs {0.400 0.500 0.600} {
            lappend rows [dict create table synthetic corner $corner temp 27 vgs $vgs vds $vds \
                id_w 1e-5 gm_w 1e-5 id_gm 1.0 vdsat $vdsat]
        }
    }
    return $rows
}

# Compare a reading with a second figure, printing both
proc agree {name reading other limit} {
    set error [expr {100.0 * ($reading - $other) / $other}]
    puts [format "  %-40s %-10.4g against %-10.4g %+.2f %% (limit %.0f %%)" $name $reading $other $error $limit]
    return [expr {abs($error) <= $limit ? "agree" : "$name differs by [format %.2f $error] %"}]
}

# Write the output and spectrum of a leg noise run
# The operating point has no diffusion drops, so gm stays 1e-4 S, and the
# spectrum is 4kT gm (3 + 3000/f) at 27 C, a white factor of 3 and a flicker
# corner at 1 kHz. Changes is a dict of spectrum line index to a replacement,
# or to "drop".
proc noise_run {folder {changes {}} {header " frequency        onoise_spectrum "}} {
    set output [join {
        "leg_id = 1.000000e-04"
        "leg_gm = 1.000000e-04"
        "leg_gds = 5.000000e-04"
        "leg_gmbs = 0.000000e+00"
        "leg_vgs = 9.000000e-01"
        "leg_vds = 3.000000e-01"
        "leg_vbs = 0.000000e+00"
        "leg_vdsat = 5.600000e-01"
        "leg_sense = 1.000000e-04"
        "leg_noise_done"
    } \n]
    set scale [expr {4 * $kearc::leg::boltzmann * 300.15 * 1e-4}]
    set lines [list $header]
    set index 0
    foreach frequency [kearc::leg::frequencies] {
        set line [format " %.9e  %.9e " $frequency [expr {sqrt($scale * (3.0 + 3000.0 / $frequency))}]]
        if {[dict exists $changes $index]} {
            set line [dict get $changes $index]
        }
        if {$line ne "drop"} {
            lappend lines $line
        }
        incr index
    }
    kearc::run::write [file join $folder leg_noise.dat] [join $lines \n]\n
    return [dict create code 0 output $output seconds 0.1]
}

# Read a run written by noise_run, with its output changed by a map
proc read_run {folder result} {
    kearc::leg::read_noise $folder $result {gate 0.9 vds 0.3 temp 27}
}

set bias {0.9 0.3}

# Triode margin
puts "leg: triode margin"

test leg-margin-value {the margin is vdsat less Vds} -body {
    format %.3f [kearc::leg::triode_margin 0.29 0.3]
} -result -0.010

test leg-margin-not-a-number {a vdsat that is not a number fails} -body {
    failure {kearc::leg::triode_margin nan 0.3}
} -result {kearc opamp: the legs' vdsat 'nan' is not a number}

test leg-margin-vds-not-a-number {a Vds that is not a number fails} -body {
    failure {kearc::leg::triode_margin 0.29 {}}
} -result {kearc opamp: the legs' Vds '' is not a number}

test leg-triode-1mv-inside {a vdsat 1 mV above Vds at the bottom of the swing passes} -body {
    lassign [kearc::leg::triode [flat_rows tt 0.101] tt 0.9 0.4 0.1] margin corner
    list [format %.4f $margin] $corner
} -result {0.0010 tt}

test leg-triode-1mv-outside {a vdsat 1 mV below Vds at the bottom of the swing is refused} -body {
    failure {kearc::leg::triode [flat_rows tt 0.099] tt 0.9 0.4 0.1}
} -result {kearc opamp: the legs leave triode at the bottom of the swing at tt: at a 0.500 V gate the model's vdsat is 0.099 V, 1 mV below their 0.100 V Vds}

test leg-triode-gate-at-bottom {the gate sits at vocm less the swing} -body {
    # vdsat rises by 0.1 V per 0.1 V of gate, so only a gate of 0.5 V gives
    # 0.120 V
    set rows {}
    foreach vgs {0.4 0.5 0.6} vdsat {0.02 0.12 0.22} {
        lappend rows [dict create table synthetic corner tt temp 27 vgs $vgs vds 0.1 id_w 1e-5 gm_w 1e-5 id_gm 1.0 vdsat $vdsat]
    }
    format %.3f [lindex [kearc::leg::triode $rows tt 0.75 0.25 0.1] 0]
} -result 0.020

test leg-triode-least-first {the least margin wins when it comes first} -body {
    set rows [concat [flat_rows low 0.110] [flat_rows high 0.120]]
    lassign [kearc::leg::triode $rows {low high} 0.9 0.4 0.1] margin corner
    list [format %.3f $margin] $corner
} -result {0.010 low}

test leg-triode-least-last {the least margin wins when it comes last} -body {
    set rows [concat [flat_rows low 0.110] [flat_rows high 0.120]]
    lassign [kearc::leg::triode $rows {high low} 0.9 0.4 0.1] margin corner
    list [format %.3f $margin] $corner
} -result {0.010 low}

test leg-triode-worst-named {of two corners out of triode, the worse is named, in both orders} -body {
    set rows [concat [flat_rows near 0.095] [flat_rows far 0.080]]
    list [failure {kearc::leg::triode $rows {near far} 0.9 0.4 0.1}] \
        [failure {kearc::leg::triode $rows {far near} 0.9 0.4 0.1}]
} -result [lrepeat 2 {kearc opamp: the legs leave triode at the bottom of the swing at far: at a 0.500 V gate the model's vdsat is 0.080 V, 20 mV below their 0.100 V Vds}]

test leg-triode-least-orders {of two corners in triode, the one of least margin is returned, in both orders} -body {
    set rows [concat [flat_rows near 0.105] [flat_rows far 0.120]]
    lmap order {{near far} {far near}} {
        lassign [kearc::leg::triode $rows $order 0.9 0.4 0.1] margin corner
        list [format %.4f $margin] $corner
    }
} -result {{0.0050 near} {0.0050 near}}

test leg-triode-unswept {a Vds that is not a swept level fails naming the swept levels} -body {
    failure {kearc::leg::triode [flat_rows tt 0.2] tt 0.9 0.4 0.12}
} -result {kearc opamp: the legs' Vds 0.12 V is not a swept triode level, the table holds 0.10, 0.15 V}

test leg-triode-missing-corner {a corner the table lacks fails naming it} -body {
    failure {kearc::leg::triode [flat_rows tt 0.2] {tt ss_rc_high_cold} 0.9 0.4 0.1}
} -result {kearc gmid: synthetic at ss_rc_high_cold, vds 0.1 has 0 rows, too few to interpolate}

test leg-triode-no-corner {an empty corner list fails} -body {
    failure {kearc::leg::triode [flat_rows tt 0.2] {} 0.9 0.4 0.1}
} -result {kearc opamp: no corner to check the legs' triode margin at}

test leg-triode-vocm-not-a-number {a vocm that is not a number fails} -body {
    failure {kearc::leg::triode [flat_rows tt 0.2] tt high 0.4 0.1}
} -result {kearc opamp: the legs' vocm 'high' is not a number}

test leg-triode-below-table {a gate below the table fails} -body {
    failure {kearc::leg::triode [flat_rows tt 0.2] tt 0.7 0.4 0.1}
} -result {kearc gmid: vgs = 0.3 lies outside synthetic at tt, vds 0.1, which spans 0.400 to 0.600}

# Noise readings
puts "leg: reading noise runs"

test leg-noise-reads {a spectrum of white 3 and a 1 kHz flicker corner reads back} -body {
    set folder [kearc::run::folder leg-test]
    set figures [read_run $folder [noise_run $folder]]
    file delete -force $folder
    list [format %.4f [dict get $figures white]] [format %.1f [dict get $figures corner_hz]] \
        [format %.4f [dict get $figures exponent]] [format %.4f [dict get $figures at_1khz]] \
        [format %.4f [dict get $figures at_1mhz]] [llength [dict get $figures spectrum]] \
        [format %.3g [dict get $figures gm]] [format %.3g [dict get $figures id]]
} -result {3.0000 1000.0 1.0000 6.0000 3.0030 81 0.0001 0.0001}

test leg-noise-missing-spectrum {a run without its spectrum file fails} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder]
    file delete [file join $folder leg_noise.dat]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {leg_noise.dat was not written}

test leg-noise-garbled-value {a spectrum with a value that is not a number fails} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder {5 " 1.778279410e+03  nan "}]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {leg_noise.dat has 'nan', not a positive number, in line ' 1.778279410e+03  nan '}

test leg-noise-short-line {a spectrum line with one field fails} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder {5 " 1.778279410e+03 "}]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {leg_noise.dat has the line ' 1.778279410e+03 ', not a frequency and a density}

test leg-noise-short-spectrum {a spectrum that lacks a point fails} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder {80 drop}]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {leg_noise.dat holds 80 points, expected 81}

test leg-noise-wrong-frequency {a spectrum off the frequency grid fails} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder {1 " 1.2e+03  1e-11 "}]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {leg_noise.dat steps to 1.2e+03 Hz where 1122.02 Hz was due}

test leg-noise-wrong-header {a spectrum of another vector fails} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder {} " frequency inoise_spectrum "]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {leg_noise.dat holds 'frequency inoise_spectrum', expected 'frequency onoise_spectrum'}

test leg-noise-not-fitting {a spectrum that white and flicker noise can't fit fails} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder {40 " 1.000000000e+05  1.0e-9 "}]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    string match {white plus flicker noise misses the spectrum by *%, past 3.0%} $message
} -result 1

# Raise the factor at 100 kHz by a share, for the fit's limit
proc raised {share} {
    set scale [expr {4 * $kearc::leg::boltzmann * 300.15 * 1e-4}]
    format " %.9e  %.9e " 1e5 [expr {sqrt($scale * (3.0 + 3000.0 / 1e5) * (1 + $share))}]
}

test leg-noise-fit-inside {a spectrum with one point 2% off still fits} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder [list 40 [raised 0.02]]]
    set figures [read_run $folder $result]
    file delete -force $folder
    list [expr {[dict get $figures fit_error] < 0.03}] [format %.1f [dict get $figures white]]
} -result {1 3.0}

test leg-noise-fit-outside {a spectrum with one point 4% off is refused} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder [list 40 [raised 0.04]]]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    string match {white plus flicker noise misses the spectrum by 3.*%, past 3.0%} $message
} -result 1

test leg-noise-no-marker {a run that stopped before its done marker fails} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder]
    dict set result output [string map {leg_noise_done {}} [dict get $result output]]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {ngspice: ngspice stopped before 'leg_noise_done'}

test leg-noise-exit {a run that exited with an error fails} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder]
    dict set result code 1
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {ngspice exited with 1}

test leg-noise-missing-figure {a run that lacks gm fails naming it} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder]
    dict set result output [regsub -line {^leg_gm = .*$} [dict get $result output] {}]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {leg_gm is missing}

test leg-noise-garbled-figure {a run that prints gm as no number fails naming it} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder]
    dict set result output [regsub -line {^leg_gm = .*$} [dict get $result output] {leg_gm = nan}]
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {leg_gm is not a number: 'nan'}

test leg-noise-error-line {a run with an error line fails} -body {
    set folder [kearc::run::folder leg-test]
    set result [noise_run $folder]
    dict append result output "\nError: no such vector onoise_spectrum"
    set message [failure {read_run $folder $result}]
    file delete -force $folder
    set message
} -result {ngspice: Error: no such vector onoise_spectrum}

test leg-noise-pfet {a pfet leg device is refused} -body {
    set setting [kearc::opamp::setting [file join $::repository specs lpf5.tcl]]
    dict set setting spec leg_device pfet_01v8
    failure {kearc::leg::noise $setting tt 1}
} -result {kearc opamp: leg_device pfet_01v8 is not an nfet, and a leg's source sits on VSS}

test leg-noise-unknown-corner {a corner the limits file lacks is refused} -body {
    set setting [kearc::opamp::setting [file join $::repository specs lpf5.tcl]]
    failure {kearc::leg::noise $setting nokit 1}
} -result {kearc opamp: corner nokit is not one of tt, ss_rc_low_cold, ss_rc_low_hot, ss_rc_high_cold, ss_rc_high_hot, ff_rc_low_cold, ff_rc_low_hot, ff_rc_high_cold, ff_rc_high_hot}

# Real tables and runs
puts "leg: the gm/ID tables and ngspice"

test leg-triode-measured-point {legs at the measured point, a 0.9 V common mode and 0.3 V, leave triode at ss cold} -body {
    set setting [kearc::opamp::setting [file join $::repository specs lpf5.tcl]]
    set spec [dict get $setting spec]
    set rows [kearc::gmid::load_triode [dict get $spec leg_device] [dict get $spec leg_length]]
    failure {kearc::leg::triode $rows [dict keys [dict get $setting corners]] 0.9 0.4 0.3}
} -result {kearc opamp: the legs leave triode at the bottom of the swing at ss_rc_low_cold: at a 0.500 V gate the model's vdsat is 0.290 V, 10 mV below their 0.300 V Vds}

test leg-triode-buildable {legs at a 0.7 V common mode and 0.1 V stay in triode at every corner} -body {
    set rows [kearc::gmid::load_triode nfet_03v3_nvt 0.9]
    set corners [dict keys [kearc::measure::corners [kearc::slurp [file join $::repository signoff lpf5.limits.toml]]]]
    lassign [kearc::leg::triode $rows $corners 0.7 0.4 0.1] margin corner
    puts [format "  least margin %.1f mV at %s" [expr {$margin * 1000}] $corner]
    expr {$margin > 0}
} -result 1

test leg-noise-lpf5 {a real noise run at tt for lpf5's leg bias agrees with its table} -body {
    set setting [kearc::opamp::setting [file join $::repository specs lpf5.tcl]]
    set spec [dict get $setting spec]
    puts "  running benches/leg_noise.spice at tt for [dict get $spec leg_device] L [dict get $spec leg_length] um,\
        a [dict get $spec vocm] V gate and [dict get $spec leg_vds] V Vds"
    set figures [dict get [kearc::leg::noise $setting tt 1] tt]
    puts [format "  white %.3f, %.3f at 1 MHz, %.1f at 1 kHz, flicker corner %.0f kHz, exponent %.3f" \
        [dict get $figures white] [dict get $figures at_1mhz] [dict get $figures at_1khz] \
        [expr {[dict get $figures corner_hz] / 1e3}] [dict get $figures exponent]]
    set rows [kearc::gmid::load_triode [dict get $spec leg_device] [dict get $spec leg_length]]
    set filter [list vds [dict get $spec leg_vds]]
    set verdicts {}
    lappend verdicts [agree "Id/gm against the triode table" [expr {[dict get $figures id] / [dict get $figures gm]}] \
        [kearc::gmid::interpolate $rows tt vgs [dict get $spec vocm] id_gm $filter] 1]
    lappend verdicts [agree "vdsat against the triode table" [dict get $figures vdsat] \
        [kearc::gmid::interpolate $rows tt vgs [dict get $spec vocm] vdsat $filter] 1]
    lappend verdicts [expr {[llength [dict get $figures spectrum]] == 81 ? "agree" : "the spectrum has [llength [dict get $figures spectrum]] points"}]
    lsort -unique $verdicts
} -result agree

# The probe's figures are channel noise over 4kT gm at tt. The white part
# must agree within 5% and the long-channel formula within 25%, either of
# which catches a factor of 2.
test leg-noise-against-probe {the white factor agrees with the design review's probe and the long-channel formula} -body {
    set setting [kearc::opamp::setting [file join $::repository specs lpf5.tcl]]
    set rows [kearc::gmid::load_triode nfet_03v3_nvt 0.9]
    dict set setting spec leg_device nfet_03v3_nvt
    dict set setting spec leg_length 0.9
    set verdicts {}
    foreach {gate vds probe} {0.90 0.30 3.4 0.70 0.20 3.6 0.70 0.10 6.4} {
        dict set setting spec vocm $gate
        dict set setting spec leg_vds $vds
        puts "  running benches/leg_noise.spice at tt, a $gate V gate and $vds V Vds"
        set figures [dict get [kearc::leg::noise $setting tt 1] tt]
        set gamma [kearc::study::leg_gamma [kearc::gmid::interpolate $rows tt vgs $gate id_gm [list vds $vds]] $vds]
        lappend verdicts [agree "white against the probe" [dict get $figures white] $probe 5]
        lappend verdicts [agree "white against the long-channel formula" [dict get $figures white] $gamma 25]
    }
    lsort -unique $verdicts
} -result agree

cleanupTests
