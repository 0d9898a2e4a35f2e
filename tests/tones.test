# Two-tone section bench

source [file join [file dirname [info script]] common.tcl]

set pi [expr {acos(-1)}]

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# Two tones and two products on the bench's grid, as {times values}
# levels gives the amplitudes at 4.4, 4.5, 4.6 and 4.7 MHz in V. The record
# starts at 3 us and, like the output of linearize, also holds the sample at
# the end of the window unless count says otherwise.
proc two_tone {levels {count 1025} {step ""}} {
    if {$step eq ""} {
        set step [expr {10e-6 / 1024}]
    }
    set phases {0.3 1.1 -0.7 2.0}
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {3e-6 + $index * $step}]
        set value 0.02
        foreach level $levels frequency {4.4e6 4.5e6 4.6e6 4.7e6} phase $phases {
            set value [expr {$value + $level * sin(2 * $::pi * $frequency * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Amplitude of a product at a level in dBc below 0.4 V
proc below {dbc} {
    return [expr {0.4 * pow(10.0, $dbc / 20.0)}]
}

# Write a record as wrdata does, one time and value a line
proc write_record {path record} {
    set lines [lmap time [lindex $record 0] value [lindex $record 1] {format " %.8e  %.8e " $time $value}]
    kearc::run::write $path [join $lines \n]\n
}

# Output of a finished deck of the first-order section
proc deck_output {{changes {}}} {
    set figures {
        tone_1 4.500000e+06 tone_2 4.600000e+06 gain_1 2.900000e-01 gain_2 2.850000e-01
        amplitude_1 1.379310e+00 amplitude_2 1.403509e+00 fos_ncp_dc 1.450000e-04 fos_ncn_dc 1.450000e-04
        tran_first 3.002570e-06 tran_last 1.300000e-05 fos_out_peak 7.990000e-01
        fos_ncp_least 3.000000e-05 fos_ncp_greatest 2.600000e-04 fos_ncn_least 2.860000e-05 fos_ncn_greatest 2.610000e-04
    }
    set figures [dict merge $figures $changes]
    set lines {"Circuit: * One section alone, two tones scaled to a level at its output"}
    dict for {key value} $figures {
        if {$value ne "-"} {
            lappend lines "$key = $value"
        }
    }
    lappend lines section_tones_done "ngspice-45 done"
    return [join $lines \n]
}

# Read a canned deck beside a record in a fresh folder
proc read_canned {output {code 0} {record ""}} {
    set folder [kearc::run::folder tones-test-read]
    try {
        if {$record eq ""} {
            set record [two_tone [list [below -60] 0.4 0.4 [below -70]]]
        }
        if {$record ne "none"} {
            write_record [file join $folder tones.data] $record
        }
        return [kearc::tones::read [dict create code $code output $output seconds 0.0] canned {fos} $folder]
    } finally {
        file delete -force $folder
    }
}

# Design of lpf5 and a peaks file for it
set setting [kearc::opamp::setting [file join $::repository specs lpf5.tcl]]
set design [dict get $setting design]
set measured {fos 1.1e-4 bq1a 2.1e-4 bq1b 1.4e-4 bq2a 9.6e-5 bq2b 9.4e-5}
set good [kearc::tones::peaks_text "tclsh benches/peaks.tcl spec=specs/lpf5.tcl" $design $measured filter]

# Read a peaks text from a file of its own
proc read_text {text} {
    set folder [kearc::run::folder tones-test-peaks]
    try {
        set path [file join $folder lpf5.peaks]
        kearc::run::write $path $text
        return [kearc::tones::read_peaks $path $::design]
    } finally {
        file delete -force $folder
    }
}

# Swap one op-amp's value of a key in the good text
proc edited_peaks {name key factor} {
    set lines {}
    foreach line [split $::good \n] {
        if {[lindex $line 0] eq $name} {
            set index [expr {[lsearch -exact $line $key] + 1}]
            set line [lreplace $line $index $index [format %.12g [expr {[lindex $line $index] * $factor}]]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Peaks file
puts "tones: the peaks file"
test peaks-round-trip {a written file reads back every op-amp's peak in the design's order} -body {
    set read [read_text $good]
    list [dict keys $read] [lmap {name value} $read {near $value [dict get $measured $name]}]
} -result {{fos bq1a bq1b bq2a bq2b} {ok ok ok ok ok}}

test peaks-first-line {the first line names the command and the drive} -body {
    lindex [split $good \n] 0
} -match glob -result {# Written by tclsh benches/peaks.tcl spec=specs/lpf5.tcl with the filter drive: *}

test peaks-missing-file {a missing file fails, naming it and make peaks} -body {
    kearc::tones::read_peaks [file join $::repository specs nothing.peaks] $design
} -returnCodes error -match glob -result {kearc tones: the peaks file */specs/nothing.peaks cannot be read, run `make peaks`*}

test peaks-garbled {a line whose peak is no number fails, naming the line} -body {
    read_text [string map {"bq2a peak 9.600000e-05" "bq2a peak 9.6e-05x"} $good]
} -returnCodes error -match glob -result {kearc tones: line 5 of */lpf5.peaks is garbled: 'bq2a peak 9.6e-05x *', run `make peaks`*}

test peaks-garbled-key {a line with a key out of place fails} -body {
    read_text [string map {"bq1b peak" "bq1b swing"} $good]
} -returnCodes error -match glob -result {kearc tones: line 4 of */lpf5.peaks is garbled: 'bq1b swing *}

test peaks-negative {a peak below zero fails} -body {
    read_text [string map {"fos peak 1.100000e-04" "fos peak -1.100000e-04"} $good]
} -returnCodes error -match glob -result {kearc tones: line 2 of */lpf5.peaks is garbled*}

test peaks-missing-opamp {a file without bq2b fails, naming bq2b} -body {
    read_text [join [lsearch -all -inline -not -glob [split $good \n] {bq2b *}] \n]
} -returnCodes error -match glob -result {kearc tones: */lpf5.peaks has no peak of bq2b, run `make peaks`*}

test peaks-extra-opamp {a file with an op-amp the design lacks fails} -body {
    read_text "$good[string map {bq2b bq3a} [lindex [split $good \n] end-1]]\n"
} -returnCodes error -match glob -result {kearc tones: */lpf5.peaks gives a peak of bq3a, which the design has no op-amp of*}

test peaks-twice {a file that gives an op-amp twice fails} -body {
    read_text "$good[lindex [split $good \n] 1]\n"
} -returnCodes error -match glob -result {kearc tones: */lpf5.peaks gives fos twice*}

test peaks-no-header {a file without its first line fails} -body {
    read_text [join [lrange [split $good \n] 1 end] \n]
} -returnCodes error -match glob -result {kearc tones: */lpf5.peaks does not begin with the line that names its generator and drive*}

test peaks-other-drive {a file measured with the output drive fails while the filter drive is set} -body {
    read_text [string map {"with the filter drive" "with the output drive"} $good]
} -returnCodes error -match glob -result {kearc tones: */lpf5.peaks was measured with the output drive, not the filter drive*}

test peaks-stale-past {a conductance 1.5e-6 off the design's fails, naming the key and the op-amp} -body {
    read_text [edited_peaks bq2a driven [expr {1 + 1.5e-6}]]
} -returnCodes error -match glob -result {kearc tones: */lpf5.peaks was measured on another network, the driven of bq2a reads * there and * in the design, run `make peaks`*}

test peaks-stale-below {a capacitance 1.5e-6 below the design's fails} -body {
    read_text [edited_peaks fos capacitance [expr {1 - 1.5e-6}]]
} -returnCodes error -match glob -result {kearc tones: */lpf5.peaks was measured on another network, the capacitance of fos *}

test peaks-stale-inside {a conductance 0.5e-6 off the design's passes} -body {
    near [dict get [read_text [edited_peaks bq2a inputs [expr {1 + 0.5e-6}]]] bq2a] 9.6e-5
} -result ok

test peaks-fingerprint-hand {bq2b drives rloop and takes rint, by hand from their strings} -body {
    set print [kearc::tones::fingerprint $design bq2b]
    list [near [dict get $print driven] [expr {1 / 8024.976967855549 + 1 / 28087.419387494425}] 1e-9] \
        [near [dict get $print inputs] [expr {1 / 6018.732725891662}] 1e-9] \
        [near [dict get $print capacitance] [lindex [dict get $design capacitances] end] 1e-12]
} -result {ok ok ok}

test peaks-text-missing {a peak left out of the text fails} -body {
    kearc::tones::peaks_text cmd $design {fos 1e-4} filter
} -returnCodes error -result {kearc tones: no peak was measured for bq1a}

# Peak swing and least current
puts "tones: peak and least of the cascodes"
test swing-down-order {the larger fall wins and the least current comes out, in both orders} -body {
    set one [kearc::tones::swing {{XNCP 100e-6 10e-6 190e-6} {XNCN 100e-6 5e-6 180e-6}}]
    set two [kearc::tones::swing {{XNCN 100e-6 5e-6 180e-6} {XNCP 100e-6 10e-6 190e-6}}]
    list [near [dict get $one peak] 95e-6] [dict get $one peak_at] [dict get $one least] [dict get $one least_at] \
        [near [dict get $two peak] 95e-6] [dict get $two peak_at] [dict get $two least] [dict get $two least_at]
} -result {ok XNCN 5e-6 XNCN ok XNCN 5e-6 XNCN}

test swing-up-order {a rise larger than every fall wins, and the least comes from the other side, in both orders} -body {
    set one [kearc::tones::swing {{XNCP 100e-6 60e-6 200e-6} {XNCN 100e-6 20e-6 150e-6}}]
    set two [kearc::tones::swing {{XNCN 100e-6 20e-6 150e-6} {XNCP 100e-6 60e-6 200e-6}}]
    list [near [dict get $one peak] 100e-6] [dict get $one peak_at] [dict get $one least_at] \
        [near [dict get $two peak] 100e-6] [dict get $two peak_at] [dict get $two least_at]
} -result {ok XNCP XNCN ok XNCP XNCN}

test swing-unequal-dc {each side's swing counts from its own DC} -body {
    dict get [kearc::tones::swing {{XNCP 150e-6 100e-6 160e-6} {XNCN 90e-6 80e-6 100e-6}}] peak_at
} -result XNCP

test swing-empty {no side fails} -body {
    kearc::tones::swing {}
} -returnCodes error -result {kearc tones: no cascode to read}

test swing-garbled {a side whose value is no number fails} -body {
    kearc::tones::swing {{XNCP 1e-4 x 2e-4}}
} -returnCodes error -result {kearc tones: the cascode reading 'XNCP 1e-4 x 2e-4' holds 'x', no number}

test swing-short {a side without its greatest current fails} -body {
    kearc::tones::swing {{XNCP 1e-4 1e-5}}
} -returnCodes error -result {kearc tones: the cascode reading 'XNCP 1e-4 1e-5' is no label, DC, least and greatest}

test swing-crossed {a least current above the greatest fails} -body {
    kearc::tones::swing {{XNCP 1e-4 2e-4 1e-5}}
} -returnCodes error -result {kearc tones: the cascode XNCP reads a least current above its greatest}

# IMD3 of a record
puts "tones: IMD3 of synthetic records"
test imd3-known {products at -60 and -70 dBc read -60 dBc within 0.1 dB, on 1024 of the 1025 samples} -body {
    set reading [kearc::tones::imd3 {*}[two_tone [list [below -60] 0.4 0.4 [below -70]]]]
    list [expr {abs([dict get $reading imd3] + 60) < 0.1}] [dict get $reading samples]
} -result {1 1024}

test imd3-known-order {the larger product wins when it lies above the tones too} -body {
    set reading [kearc::tones::imd3 {*}[two_tone [list [below -70] 0.4 0.4 [below -60]]]]
    expr {abs([dict get $reading imd3] + 60) < 0.1}
} -result 1

test imd3-mean {the products count against the mean of unequal tones} -body {
    set reading [kearc::tones::imd3 {*}[two_tone [list [below -60] 0.5 0.3 [below -80]]]]
    expr {abs([dict get $reading imd3] + 60) < 0.1}
} -result 1

test imd3-hand {tones and products read their own amplitudes} -body {
    set reading [kearc::tones::imd3 {*}[two_tone {0.001 0.4 0.35 0.002}]]
    list {*}[lmap value [dict get $reading tones] expected {0.4 0.35} {near $value $expected 1e-6}] \
        {*}[lmap value [dict get $reading products] expected {0.001 0.002} {near $value $expected 1e-6}]
} -result {ok ok ok ok}

test imd3-short {a record of 1000 samples, shorter than the window, is refused} -body {
    kearc::tones::imd3 {*}[two_tone [list [below -60] 0.4 0.4 [below -70]] 1000]
} -returnCodes error -match glob -result {kearc tones: 4.5e+06 Hz lies at bin 43.9453* of a 9.7656*e-06 s record, off a whole bin, so the window is not coherent}

test spectrum-coherence-past {a step 2e-6 long of the grid is refused} -body {
    lassign [two_tone {0 0.4 0.4 0} 1024 [expr {10e-6 / 1024 * (1 + 2e-6)}]] times values
    kearc::tones::spectrum $times $values {4.5e6}
} -returnCodes error -match glob -result {kearc tones: 4.5e+06 Hz lies at bin 45.000090 *not coherent}

test spectrum-coherence-inside {a step 0.5e-6 long of the grid passes} -body {
    lassign [two_tone {0 0.4 0.4 0} 1024 [expr {10e-6 / 1024 * (1 + 0.5e-6)}]] times values
    near [lindex [kearc::tones::spectrum $times $values {4.5e6}] 0] 0.4 1e-4
} -result ok

test spectrum-uneven {a record whose step changes is refused} -body {
    lassign [two_tone {0 0.4 0.4 0} 1024] times values
    lset times 500 [expr {[lindex $times 500] + 2e-9}]
    kearc::tones::spectrum $times $values {4.5e6}
} -returnCodes error -match glob -result {kearc tones: the record's step at sample 500 is * not uniform}

test spectrum-nyquist {a frequency at the Nyquist bin is refused} -body {
    lassign [two_tone {0 0.4 0.4 0} 64] times values
    kearc::tones::spectrum $times $values {51.2e6}
} -returnCodes error -result {kearc tones: 5.12e+07 Hz lies at bin 32, at or past the Nyquist bin of 64 samples}

test spectrum-garbled {a value that is no number is refused} -body {
    kearc::tones::spectrum {0 1e-9 2e-9} {0.1 nan 0.2} {1e8}
} -returnCodes error -result {kearc tones: the sample '1e-9 nan' is no time and value}

# Records and deck outputs
puts "tones: records and deck outputs"
test record-missing {a missing record fails} -body {
    kearc::tones::record [file join $::repository build nothing.data]
} -returnCodes error -match glob -result {kearc tones: the record */build/nothing.data is missing}

test record-garbled {a line of a record that is no time and value fails} -body {
    set folder [kearc::run::folder tones-test-record]
    try {
        kearc::run::write [file join $folder tones.data] " 3.0e-06  1.0e-01\n 3.1e-06  1.1e-01 extra\n"
        kearc::tones::record [file join $folder tones.data]
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {kearc tones: line 2 of */tones.data is no time and value: ' 3.1e-06  1.1e-01 extra'}

test read-good {a finished deck gives its figures, each op-amp's peak and the IMD3} -body {
    set values [read_canned [deck_output]]
    list [dict get $values gain_1] [near [dict get $values opamps fos peak] 116.4e-6 1e-9] [dict get $values opamps fos peak_at] \
        [dict get $values opamps fos least] [expr {abs([dict get $values imd3] + 60) < 0.1}]
} -result {2.900000e-01 ok XNCN 2.860000e-05 1}

test read-no-marker {a deck without its marker fails} -body {
    read_canned [string map {section_tones_done ""} [deck_output]]
} -returnCodes error -result {kearc tones: canned failed: ngspice: ngspice stopped before 'section_tones_done'}

test read-exit {a non-zero exit fails a deck whose figures are all there} -body {
    read_canned [deck_output] 1
} -returnCodes error -result {kearc tones: canned failed: ngspice exited with 1}

test read-missing {a figure that is not printed fails} -body {
    read_canned [deck_output {fos_ncn_least -}]
} -returnCodes error -result {kearc tones: canned failed: fos_ncn_least is missing}

test read-garbled {a figure that is no number fails} -body {
    read_canned [deck_output {fos_ncp_greatest 2.6.0e-04}]
} -returnCodes error -result {kearc tones: canned failed: fos_ncp_greatest is not a number: '2.6.0e-04'}

test read-error-line {an ngspice error line fails the deck} -body {
    read_canned "[deck_output]\nError: no assignment found."
} -returnCodes error -result {kearc tones: canned failed: ngspice: Error: no assignment found.}

test read-tone {a gain read off the tone fails} -body {
    read_canned [deck_output {tone_2 4.610000e+06}]
} -returnCodes error -result {kearc tones: canned failed: the gain was read at 4.610000e+06 Hz, not at 4.6e6 Hz}

test read-tone-inside {a gain read 0.5e-6 off the tone passes} -body {
    dict get [read_canned [deck_output {tone_2 4.600002e+06}]] tone_2
} -result 4.600002e+06

test read-tone-past {a gain read 2e-6 off the tone fails} -body {
    read_canned [deck_output {tone_2 4.600010e+06}]
} -returnCodes error -result {kearc tones: canned failed: the gain was read at 4.600010e+06 Hz, not at 4.6e6 Hz}

test read-zero-gain {a gain of zero fails} -body {
    read_canned [deck_output {gain_1 0.0}]
} -returnCodes error -result {kearc tones: canned failed: gain_1 is 0.0, not above zero}

test read-window-start {a window that starts 4.9 ns late, past the largest step, fails} -body {
    read_canned [deck_output {tran_first 3.0049e-06}]
} -returnCodes error -result {kearc tones: canned failed: the window starts at 3.0049e-06 s, not at 3e-06 s}

test read-window-start-inside {a window that starts 4.8 ns late passes} -body {
    dict get [read_canned [deck_output {tran_first 3.0048e-06}]] tran_first
} -result 3.0048e-06

test read-window-end {a window that ends short fails} -body {
    read_canned [deck_output {tran_last 1.29e-05}]
} -returnCodes error -match glob -result {kearc tones: canned failed: the window ends at 1.29e-05 s, not at 1.3e-05 s}

test read-no-record {a deck without its record fails} -body {
    read_canned [deck_output] 0 none
} -returnCodes error -match glob -result {kearc tones: the record */tones.data is missing}

test read-no-output {a result without output fails} -body {
    kearc::tones::read {code 0} nothing {fos} .
} -returnCodes error -result {kearc tones: nothing: the result has no output}

# Doubtful readings
proc doubt_run {imd3 least} {
    return [dict create readings [dict create bq2 [dict create tt [dict create imd3 $imd3 \
        opamps [dict create bq2a [dict create least 50e-6 least_at XNCP] bq2b [dict create least $least least_at XNCN]]]]]]
}

test doubts-none {a section at -50.1 dBc whose cascodes keep 10.1 uA raises no doubt} -body {
    kearc::tones::doubts [doubt_run -50.1 10.1e-6]
} -result {}

test doubts-imd3 {a section at -49.9 dBc raises a doubt} -body {
    kearc::tones::doubts [doubt_run -49.9 50e-6]
} -result {{bq2 at tt reads an IMD3 of -49.9 dBc, past the imd3 row's -50 dBc, so its op-amps' peaks are clipped readings}}

test doubts-floor {a cascode at the 10 uA floor raises a doubt} -body {
    kearc::tones::doubts [doubt_run -60 10e-6]
} -result {{the cascode XNCN of bq2b at tt falls to 10.0 uA, at or below the 10 uA floor, so its peak is a clipped reading}}

# Sections and benches
puts "tones: sections and their benches"
test sections-lpf5 {lpf5 has fos, bq1 and bq2 with their integrators} -body {
    lmap section [kearc::tones::sections $design] {list [dict get $section name] [dict get $section integrators]}
} -result {{fos fos} {bq1 {bq1a bq1b}} {bq2 {bq2a bq2b}}}

test sections-missing {a biquad that lost one integrator fails} -body {
    kearc::tones::sections [dict replace $design names {fos bq1a bq2a bq2b}]
} -returnCodes error -result {kearc tones: section bq1 has the integrators 'bq1a', not 2}

test sections-apart {a biquad whose integrators do not follow each other fails} -body {
    kearc::tones::sections [dict replace $design names {fos bq1a bq2a bq1b bq2b}]
} -returnCodes error -result {kearc tones: the integrators of section bq1 do not follow each other}

test bench-no-level {a string into a node without a level fails} -body {
    kearc::tones::bench [dict replace $design shifts [lrange [dict get $design shifts] 0 0]] fos
} -returnCodes error -result {kearc tones: bq1_rin runs from section fos to bq1a_xn, which is no summing node}

test bench-unknown {a section the design lacks fails} -body {
    kearc::tones::bench $design bq3
} -returnCodes error -result {kearc tones: the design has no section bq3 (it has fos, bq1, bq2)}

test bench-fos-holds {the first section holds bq1's summing nodes at their level and ends bq1_rin on them} -body {
    set bench [kearc::tones::bench $design fos]
    set level [dict get [lindex [dict get $design shifts] 1] vicm]
    set ends [lmap string [dict get $bench strings] {
        if {![string match Rbq1_rin* [lindex $string 0]]} continue
        lrange $string 1 2
    }]
    list [dict keys [dict get $bench holds]] [near [dict get $bench holds hold_bq1a_xn] $level] $ends
} -result {{hold_bq1a_xn hold_bq1a_xp} ok {{outp hold_bq1a_xn} {outn hold_bq1a_xp}}}

test bench-last-holds-nothing {the last section holds no node} -body {
    dict size [dict get [kearc::tones::bench $design bq2] holds]
} -result 0

test bench-fos-legs {the first section takes fos's legs, its driving legs on bq1_rin among them} -body {
    set rows [dict get [kearc::tones::bench $design fos] legs both]
    list [llength $rows] [llength [lsearch -all [lmap row $rows {dict get $row kind}] driving]]
} -result {6 2}

test ideal-gain-hand {the first section's ideal gain at 4.5 MHz is Rf/Rin over the first-order pole, by hand} -body {
    set rf [expr {1.0 / (1 / 168524.51632496653 + 1 / 24074.93090356665)}]
    set rin [expr {1.0 / (1 / 232724.33206781093 + 1 / 24074.93090356665)}]
    set pole [expr {1.0 / (2 * $::pi * $rf * [lindex [dict get $design capacitances] 0])}]
    near [lindex [kearc::tones::ideal_gain $design fos 4.5e6] 0] [expr {$rf / $rin / hypot(1, 4.5e6 / $pole)}] 1e-6
} -result ok

test targets-filter {the filter drive scales the last section to the filter's own output} -body {
    lassign [kearc::tones::targets $design bq2 filter] low high
    lassign [kearc::tones::ideal_gain $design bq2 4.6e6] gain filter
    list [near $high [expr {0.4 * $filter}]] [expr {$low < 0.4}] [kearc::tones::targets $design fos output]
} -result {ok 1 {0.4 0.4}}

test targets-bad {a drive that is neither output nor filter fails} -body {
    kearc::tones::targets $design fos input
} -returnCodes error -result {kearc tones: the drive must be one of output, filter, got 'input'}

# Netlists of the sized op-amp
puts "tones: sizing the op-amp for the netlists"
set plan [kearc::tones::plan [file join $::repository specs lpf5.tcl]]

proc lines_of {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

test netlist-fos-holds {the first section's netlist holds bq1's summing nodes with sources} -body {
    set text [kearc::tones::netlist [kearc::tones::bench $design fos] $plan tt]
    list [lindex [split $text \n] 0] [llength [lines_of $text {^Vhold_bq1a_x[np] hold_bq1a_x[np] 0 dc 0\.55}]] \
        [llength [lines_of $text {^Xfos }]]
} -result {{* Section fos at tt, legs both, transistor op-amps and ideal legs, written by kearc tones} 2 1}

test netlist-legs-sum {each section's legs sum to the plan's leg conductance of each half over r} -body {
    set result {}
    foreach section {fos bq1 bq2} {
        set bench [kearc::tones::bench $design $section]
        set text [kearc::tones::netlist $bench $plan ff_rc_low_hot]
        foreach name [dict get $bench names] {
            set r [dict get $plan instances $name corners ff_rc_low_hot/sim r]
            foreach side {p n} {
                set sum 0.0
                foreach line [lines_of $text "^G\\S+ ${name}_fold$side "] {
                    set sum [expr {$sum + [lindex $line 5]}]
                }
                lappend result [near $sum [expr {[dict get $plan instances $name g_legs] / $r}] 1e-6]
            }
        }
    }
    set result
} -result {ok ok ok ok ok ok ok ok ok ok}

test prepare-corner {an unknown corner fails} -body {
    set folder [kearc::run::folder tones-test-corner]
    try {
        kearc::tones::prepare $folder [kearc::tones::bench $design fos] $plan nokit {0.4 0.4}
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {kearc tones: no corner nokit in the limits (known: tt, *)}

# One real run
puts "tones: the first section at tt"
test run-fos {the first section at tt with the output drive reads 400 mV tones, a cascode that stays on and a peak near kearc's estimate} -body {
    set run [kearc::tones::run $plan {tt} 1 {fos} output]
    set values [dict get $run readings fos tt]
    set reading [dict get $values opamps fos]
    set estimate [dict get [kearc::opamp::estimate [dict get $plan setting design]] fos]
    list [lmap tone [dict get $values tones] {near $tone 0.4 0.03}] [expr {[dict get $values imd3] < -50}] \
        [expr {[dict get $reading least] > 0}] [expr {[dict get $reading peak] > 0.5 * $estimate && [dict get $reading peak] < 2 * $estimate}]
} -result {{ok ok} 1 1 1}

# The last section at tt, whose direct operating point latches
puts "tones: the last section at tt, solved again where it latches"
test run-bq2-latch {the last section at tt, which latches on a direct solution, sits at its DC levels and reads a clean IMD3} -body {
    set run [kearc::tones::run $plan {tt} 1 {bq2}]
    set values [dict get $run readings bq2 tt]
    set bad {}
    dict for {name reading} [dict get $values opamps] {
        foreach side [dict get $reading sides] {
            if {[lindex $side 1] > 1e-3 || [lindex $side 1] < 1e-5} {
                lappend bad "$name [lindex $side 0] [lindex $side 1]"
            }
        }
    }
    list $bad [expr {[dict get $values imd3] < -50}]
} -result {{} 1}

test latch-lines {the latch lines test every op-amp output against both rails and try source and then gmin stepping} -body {
    set lines [kearc::bq2bench::latch_lines [kearc::tones::bench $design bq2] 1.8]
    list [llength [regexp -all -inline {gt 1\.8} [lindex $lines 1]]] [llength [regexp -all -inline {lt 0} [lindex $lines 1]]] \
        [lsearch -all -inline -glob $lines "*option*"]
} -result {4 4 {{  option gminsteps=0} {  option gminsteps=100}}}

cleanupTests
