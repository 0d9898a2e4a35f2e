# Last biquad bench

source [file join [file dirname [info script]] common.tcl]

set cases [file join $::repository tests cases bq2bench]
set pi [expr {acos(-1)}]

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# Read a canned output as a deck result
proc canned {name {code 0}} {
    return [dict create code $code output [kearc::slurp [file join $::cases $name]] seconds 0.0]
}

# Swap one line of a canned output for another
proc edited {name from to {code 0}} {
    set text [kearc::slurp [file join $::cases $name]]
    if {[string first $from $text] < 0} {
        error "canned $name has no '$from'"
    }
    return [dict create code $code output [string map [list $from $to] $text] seconds 0.0]
}

# Differential RLC lowpass with f0 and Q as the section, inputs inp and inn
# H = 1 / (1 + s R C + s^2 L C), so L = 1 / (w0^2 C) and R = sqrt(L / C) / Q.
proc rlc {f0 q {crossed 0}} {
    set c 1e-9
    set w0 [expr {2 * $::pi * $f0}]
    set l [expr {1.0 / ($w0 * $w0 * $c)}]
    set r [expr {sqrt($l / $c) / $q}]
    lassign [expr {$crossed ? {outn outp} : {outp outn}}] p n
    return [join [list "* RLC lowpass, f0 $f0 Hz, Q $q, written by tests/bq2bench.test" \
        "Rp inp mp $r" "Lp mp $p $l" "Cp $p vocm $c" \
        "Rn inn mn $r" "Ln mn $n $l" "Cn $n vocm $c" ""] \n]
}

# Run the bench's deck on a section at a sweep density and return its result
proc run_section {section {per_decade 400} {fstop ""}} {
    set saved [list $kearc::bq2bench::per_decade $kearc::bq2bench::fstop]
    set folder [kearc::run::folder bq2bench-test]
    try {
        set kearc::bq2bench::per_decade $per_decade
        if {$fstop ne ""} {
            set kearc::bq2bench::fstop $fstop
        }
        kearc::measure::prepare_kit $folder {process tt passives nom temp 27} 0
        set deck [kearc::bq2bench::write_deck $folder {vdd 1.8 vocm 0.9} $section {}]
        set result [lindex [kearc::run::decks [list [list $folder $deck]] 1] 0]
    } finally {
        lassign $saved kearc::bq2bench::per_decade kearc::bq2bench::fstop
        file delete -force $folder
    }
    return $result
}

# f0 and Q against a hand calculation
puts "bq2bench: f0 and Q of RLC lowpasses by hand"
test extract-hand-high-q {f0 5 MHz and Q 5.5 come back within 0.1 % at 400 points a decade} -body {
    set values [kearc::bq2bench::read [run_section [rlc 5e6 5.5]] rlc]
    list [near [dict get $values f0_hz] 5e6 1e-3] [near [dict get $values q] 5.5 1e-3]
} -result {ok ok}

test extract-hand-low-q {f0 2 MHz and Q 0.8 come back within 0.1 %} -body {
    set values [kearc::bq2bench::read [run_section [rlc 2e6 0.8]] rlc]
    list [near [dict get $values f0_hz] 2e6 1e-3] [near [dict get $values q] 0.8 1e-3]
} -result {ok ok}

test extract-hand-crossed {outputs swapped, a DC phase of 180 degrees, give the same f0 and Q} -body {
    set values [kearc::bq2bench::read [run_section [rlc 5e6 5.5 1]] crossed]
    list [near [dict get $values f0_hz] 5e6 1e-3] [near [dict get $values q] 5.5 1e-3]
} -result {ok ok}

test extract-hand-factor-two {Q 11 and f0 10 MHz read as such, twice the first case, not as it} -body {
    set values [kearc::bq2bench::read [run_section [rlc 1e7 11.0]] double]
    list [near [dict get $values f0_hz] 1e7 1e-3] [near [dict get $values q] 11.0 1e-3] \
        [expr {[near [dict get $values q] 5.5 1e-3] eq "ok"}] [expr {[near [dict get $values f0_hz] 5e6 1e-3] eq "ok"}]
} -result {ok ok 0 0}

test extract-no-crossing {a sweep that ends below f0 fails} -body {
    kearc::bq2bench::read [run_section [rlc 5e6 5.5] 400 2e6] short
} -returnCodes error -match glob -result {kearc bq2bench: short failed: *no -90 degree crossing*ngspice exited with 1*f0_hz is missing*}

# The ideal section against R and C by hand
# With ideal op-amps the loop gives f0 = 1 / (2 pi C sqrt(R_int R_loop)) and
# Q = R_q / sqrt(R_int R_loop), with both capacitors equal.
puts "bq2bench: ideal section by hand"
set plan [kearc::opamp::plan [file join $::repository specs lpf5.tcl]]
set bench [kearc::bq2bench::bench $plan]
set design [dict get $plan setting design]
proc resistor {name} {
    foreach resistor [dict get $::design resistors] {
        if {[dict get $resistor name] eq $name} {
            return [dict get $resistor ohms]
        }
    }
    error "no resistor $name"
}
set product [expr {sqrt([resistor bq2_rint] * [resistor bq2_rloop])}]
set capacitance [lindex [dict get $design capacitances] [lsearch -exact [dict get $design names] bq2a]]
set hand_f0 [expr {1.0 / (2 * $pi * $capacitance * $product)}]
set hand_q [expr {[resistor bq2_rq] / $product}]

foreach corner {tt ss_rc_high_cold ff_rc_low_hot} {
    test ideal-hand-$corner "the ideal section at $corner gives f0 and Q of its R and C within 0.01 %" -body {
        set folder [kearc::run::folder bq2bench-test-ideal]
        try {
            set deck [kearc::bq2bench::prepare $folder $bench $plan $corner {ideal 1}]
            set result [lindex [kearc::run::decks [list [list $folder $deck]] 1] 0]
        } finally {
            file delete -force $folder
        }
        set values [kearc::bq2bench::read $result ideal]
        list [near [dict get $values f0_hz] $hand_f0 1e-4] [near [dict get $values q] $hand_q 1e-4]
    } -result {ok ok}
}

# The section's netlist
puts "bq2bench: netlist"
proc lines_of {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

test netlist-unequal-r {op-amps whose resistor factors differ by 1 ppm either way fail} -body {
    set result {}
    foreach factor {1.000001 0.999999} {
        set changed $plan
        set r [dict get $changed instances bq2b corners tt/sim r]
        dict set changed instances bq2b corners tt/sim r [expr {$r * $factor}]
        lappend result [catch {kearc::bq2bench::netlist $bench $changed tt {}} message] [string match "kearc bq2bench: bq2b has r * at tt, not *" $message]
    }
    set result
} -result {1 1 1 1}

test netlist-resistors {every resistor is its tt value times r at ss_rc_high_cold} -body {
    set r [dict get $plan instances bq2a corners ss_rc_high_cold/sim r]
    set text [kearc::bq2bench::netlist $bench $plan ss_rc_high_cold {}]
    set bad {}
    foreach string [dict get $bench strings] {
        lassign $string name from to ohms
        set line [lindex [lines_of $text "^$name "] 0]
        if {[near [lindex $line 3] [expr {$ohms * $r}] 1e-7] ne "ok"} {
            lappend bad $line
        }
    }
    list [llength [lines_of $text {^R}]] $bad
} -result {20 {}}

test netlist-capacitors {each capacitor is C at tt over r, 5.2274 pF / 0.85 at ss_rc_low_cold} -body {
    set r [dict get $plan instances bq2a corners ss_rc_low_cold/sim r]
    set text [kearc::bq2bench::netlist $bench $plan ss_rc_low_cold {}]
    lmap line [lines_of $text {^C}] {near [lindex $line 3] [expr {$capacitance / $r}] 1e-7}
} -result {ok ok ok ok}

test netlist-legs-inputs {input legs sum to the leg conductance of each half on inputs times (1 + e) / r} -body {
    set r [dict get $plan instances bq2a corners ff_rc_low_hot/sim r]
    set text [kearc::bq2bench::netlist $bench $plan ff_rc_low_hot {legs inputs error 0.08}]
    set design [dict get $plan setting design]
    set inputs [kearc::values::design [dict get $design spec] [dict replace [dict get $design options] legs inputs] \
        [dict get $design r_unit] [dict get $design units]]
    set conductance [kearc::study::leg_conductance $inputs]
    set result {}
    foreach name {bq2a bq2b} {
        foreach side {p n} {
            set sum 0.0
            foreach line [lines_of $text "^G\\S+ ${name}_fold$side "] {
                set sum [expr {$sum + [lindex $line 5]}]
            }
            lappend result [near $sum [expr {1.08 * [dict get $conductance $name] / $r}] 1e-6]
        }
    }
    list [llength [lines_of $text {^G}]] $result
} -result {8 {ok ok ok ok}}

test netlist-legs-both-sum {legs at both ends sum to the plan's leg conductance of each half over r} -body {
    set r [dict get $plan instances bq2a corners ss_rc_high_cold/sim r]
    set text [kearc::bq2bench::netlist $bench $plan ss_rc_high_cold {legs both error 0}]
    set result {}
    foreach name {bq2a bq2b} {
        foreach side {p n} {
            set sum 0.0
            foreach line [lines_of $text "^G\\S+ ${name}_fold$side "] {
                set sum [expr {$sum + [lindex $line 5]}]
            }
            lappend result [near $sum [expr {[dict get $plan instances $name g_legs] / $r}] 1e-6]
        }
    }
    set result
} -result {ok ok ok ok}

test netlist-legs-both {legs at both ends add bq2b's on rloop and bq2a's on rint} -body {
    set text [kearc::bq2bench::netlist $bench $plan tt {legs both}]
    list [llength [lines_of $text {^G}]] [llength [lines_of $text {^Gbq2b_bq2_rloop}]] [llength [lines_of $text {^Gbq2a_bq2_rint}]]
} -result {14 4 2}

test netlist-legs-sense {a leg on rint gated by bq2a_op sinks from bq2b's folding node under OUTP} -body {
    set text [kearc::bq2bench::netlist $bench $plan tt {legs inputs}]
    lrange [lindex [lines_of $text {^Gbq2b_bq2_rint_p }] 0] 1 4
} -result {bq2b_foldp 0 bq2a_op vocm}

test netlist-none {no injection keeps the DC sinks and drops every controlled source} -body {
    set text [kearc::bq2bench::netlist $bench $plan tt {legs none}]
    set sinks [lines_of $text {^Ibq2._leg}]
    list [llength [lines_of $text {^G}]] [llength $sinks] \
        [near [lindex $sinks 0 4] [dict get $plan instances bq2a corners tt/sim leg] 1e-5]
} -result {0 4 ok}

test netlist-tail {a tail scale of 2 doubles IBTAIL, and follow adds half the added tail to each folding source} -body {
    set bias [kearc::opamp::bias [dict get $plan sized] [dict get $plan instances bq2b] tt/sim]
    set plain [kearc::bq2bench::netlist $bench $plan tt {tail 2}]
    set follow [kearc::bq2bench::netlist $bench $plan tt {tail 2 follow 1}]
    set nf [dict get $plan sized sizes fold nf]
    set added [expr {[dict get $bias ibtail] * $kearc::opamp::tail_ratio / 2 / $nf}]
    list [near [lindex [lines_of $plain {^Ibq2b_tail }] 0 4] [expr {2 * [dict get $bias ibtail]}] 1e-5] \
        [near [lindex [lines_of $plain {^Ibq2b_fold }] 0 4] [dict get $bias ibfold] 1e-5] \
        [near [lindex [lines_of $follow {^Ibq2b_fold }] 0 4] [expr {[dict get $bias ibfold] + $added}] 1e-5]
} -result {ok ok ok}

test netlist-bad-legs {a legs word outside inputs, both and none fails} -body {
    kearc::bq2bench::netlist $bench $plan tt {legs driving}
} -returnCodes error -result {kearc bq2bench: legs must be inputs, both or none, got 'driving'}

test netlist-bad-error {an error that is no number fails} -body {
    kearc::bq2bench::netlist $bench $plan tt {error eight}
} -returnCodes error -result {kearc bq2bench: error must be a number, got 'eight'}

# The drawn op-amp's sign, which the bench wires for
puts "bq2bench: op-amp polarity at tt"
test opamp-polarity {(OUTP - OUTN) / (INP - INN) of the op-amp is positive, as the bench wires it} -body {
    set folder [kearc::run::folder bq2bench-test-polarity]
    try {
        set instance [dict get $plan instances bq2b]
        set deck [kearc::opamp::prepare_op $folder [dict get $plan setting] [dict get $plan sized] $instance tt/sim]
        set text [kearc::slurp [file join $folder $deck]]
        set text [string map [list "Vinp inp 0 dc 0.55" "Vinp inp 0 dc 0.5501"] $text]
        set text [regsub {\nop\n.*?echo "opamp_op_done"} $text "\nop\nlet gain = (v(outp) - v(outn)) / 1e-4\nprint gain\necho \"opamp_op_done\""]
        kearc::run::write [file join $folder $deck] $text
        set result [lindex [kearc::run::decks [list [list $folder $deck]] 1] 0]
    } finally {
        file delete -force $folder
    }
    set figures [kearc::measure::parse [dict get $result output] opamp_op_done]
    set gain [dict get $figures gain]
    list [expr {$gain > 0 ? 1 : -1}] [expr {abs($gain) > 10}]
} -result {1 1}

# Reading canned outputs
puts "bq2bench: canned outputs"
test read-good {a finished deck gives f0, Q as gain_f0 over gain_dc, and the op-amps' figures} -body {
    set values [kearc::bq2bench::read [canned good.out] good [kearc::bq2bench::op_figures $bench]]
    list [dict get $values f0_hz] [near [dict get $values q] [expr {5.125318 / 1.037672}] 1e-6] [dict get $values bq2b_xinp_gm]
} -result {4.783223e+06 ok 9.645102e-04}

test read-garbled {a figure that is no number fails} -body {
    kearc::bq2bench::read [canned garbled.out] garbled
} -returnCodes error -result {kearc bq2bench: garbled failed: f0_hz is not a number: '4.78322.3e+06'}

test read-missing {a figure that is not printed fails} -body {
    kearc::bq2bench::read [canned missing_figure.out] missing
} -returnCodes error -result {kearc bq2bench: missing failed: gain_dc is missing}

test read-missing-op {an op-amp figure that is not printed fails} -body {
    kearc::bq2bench::read [edited good.out "bq2a_xinp_gm = 9.640622e-04\n" ""] missing [kearc::bq2bench::op_figures $bench]
} -returnCodes error -result {kearc bq2bench: missing failed: bq2a_xinp_gm is missing}

test read-error-line {an ngspice error line fails a deck whose figures are all there} -body {
    kearc::bq2bench::read [canned error_line.out] error
} -returnCodes error -result {kearc bq2bench: error failed: ngspice: Error: no such vector outq}

test read-no-marker {a deck without its done marker fails} -body {
    kearc::bq2bench::read [canned no_marker.out] marker
} -returnCodes error -result {kearc bq2bench: marker failed: ngspice: ngspice stopped before 'bq2_section_done'}

test read-singular-warning {a singular-matrix warning of gmin stepping passes when the deck finishes} -body {
    set line "Note: Dynamic gmin stepping completed"
    set warning "Warning: singular matrix:  check nodes xbq2b.xrsp13.xr.x0.t1 and xbq2a.xrsp11.xr.x0.t1"
    dict get [kearc::bq2bench::read [edited good.out $line "$warning\n$line"] warning] f0_hz
} -result 4.783223e+06

test read-aborted {an aborted simulation fails even with its figures there} -body {
    kearc::bq2bench::read [edited good.out "bq2_section_done" "simulation(s) aborted\nbq2_section_done"] aborted
} -returnCodes error -result {kearc bq2bench: aborted failed: ngspice: simulation(s) aborted}

test read-exit {a non-zero exit fails a deck whose figures are all there} -body {
    kearc::bq2bench::read [canned good.out 1] exit
} -returnCodes error -result {kearc bq2bench: exit failed: ngspice exited with 1}

test read-no-crossing {the output of a sweep without a crossing fails} -body {
    kearc::bq2bench::read [canned no_crossing.out 1] crossing
} -returnCodes error -match glob -result {kearc bq2bench: crossing failed: ngspice: Error: measure  f0_hz  when(WHEN) : out of interval*f0_hz is missing*}

test read-outside {an f0 above the sweep fails} -body {
    kearc::bq2bench::read [edited good.out "f0_hz = 4.783223e+06" "f0_hz = 1.1e+08"] outside
} -returnCodes error -result {kearc bq2bench: outside failed: f0 1.1e+08 Hz lies outside the sweep from 1e3 to 1e8 Hz}

test read-start-within {a sweep that starts 0.99 degrees off the DC phase passes} -body {
    dict get [kearc::bq2bench::read [edited good.out "phase_start_deg = -2.73047e-03" "phase_start_deg = -0.99"] start] phase_start_deg
} -result -0.99

test read-start-past {a sweep that starts 1.01 degrees off the DC phase fails} -body {
    kearc::bq2bench::read [edited good.out "phase_start_deg = -2.73047e-03" "phase_start_deg = 1.01"] start
} -returnCodes error -result {kearc bq2bench: start failed: the sweep starts 1.01 degrees off the DC phase, beyond 1}

test read-start-past-below {a sweep that starts -1.01 degrees off the DC phase fails} -body {
    kearc::bq2bench::read [edited good.out "phase_start_deg = -2.73047e-03" "phase_start_deg = -1.01"] start
} -returnCodes error -result {kearc bq2bench: start failed: the sweep starts -1.01 degrees off the DC phase, beyond 1}

test read-zero-gain {a DC gain of zero fails} -body {
    kearc::bq2bench::read [edited good.out "gain_dc = 1.037672e+00" "gain_dc = 0.0"] zero
} -returnCodes error -result {kearc bq2bench: zero failed: gain_dc is 0.0, not above zero}

test read-no-output {a result without output fails} -body {
    kearc::bq2bench::read {code 0} nothing
} -returnCodes error -result {kearc bq2bench: nothing: the result has no output}

# Judges
puts "bq2bench: judges"
test shift-hand {4.95 MHz against 5 MHz is -1 %, and 5 MHz against 4.95 MHz +1.0101 %} -body {
    list [near [kearc::bq2bench::shift 4.95e6 5e6] -1.0 1e-9] [near [kearc::bq2bench::shift 5e6 4.95e6] 1.0101010101 1e-9]
} -result {ok ok}

test shift-double {a doubled Q is +100 %} -body {
    near [kearc::bq2bench::shift 11.0 5.5] 100.0 1e-12
} -result ok

test shift-zero {a reference of zero fails} -body {
    kearc::bq2bench::shift 1.0 0.0
} -returnCodes error -result {kearc bq2bench: a shift needs two figures above zero, got '1.0' against '0.0'}

test shift-garbled {a figure that is no number fails} -body {
    kearc::bq2bench::shift x 1.0
} -returnCodes error -result {kearc bq2bench: a shift needs two figures above zero, got 'x' against '1.0'}

test worst-order {the largest magnitude wins in both orders} -body {
    list [kearc::bq2bench::worst {{tt 1.5} {ss -3.0}}] [kearc::bq2bench::worst {{ss -3.0} {tt 1.5}}] \
        [kearc::bq2bench::worst {{tt 3.5} {ss -3.0}}] [kearc::bq2bench::worst {{ss -3.0} {tt 3.5}}]
} -result {{-3.0 ss} {-3.0 ss} {3.5 tt} {3.5 tt}}

test worst-empty {no readings fail} -body {
    kearc::bq2bench::worst {}
} -returnCodes error -result {kearc bq2bench: no readings to judge}

test worst-garbled {a reading that is no number fails} -body {
    kearc::bq2bench::worst {{tt 1.0} {ss nan}}
} -returnCodes error -result {kearc bq2bench: the reading 'ss nan' is no label and number}

test spread-order {high, low and their corners come out in both orders} -body {
    set one [kearc::bq2bench::spread {{tt -1.0} {ss 2.0} {ff 0.5}}]
    set two [kearc::bq2bench::spread {{ff 0.5} {ss 2.0} {tt -1.0}}]
    list [dict get $one spread] [dict get $one high_at] [dict get $one low_at] \
        [dict get $two spread] [dict get $two high_at] [dict get $two low_at]
} -result {3.0 ss tt 3.0 ss tt}

test spread-single {one reading has no spread} -body {
    dict get [kearc::bq2bench::spread {{tt 4.0}}] spread
} -result 0.0

test spread-garbled {a reading without a value fails} -body {
    kearc::bq2bench::spread {{tt 1.0} {ss}}
} -returnCodes error -result {kearc bq2bench: the reading 'ss' is no label and number}

test summary-hand {spreads over corners and errors by hand} -body {
    set figures {
        ideal {tt {f0_hz 5e6 q 5.0} ss {f0_hz 5e6 q 5.0}}
        inputs/-8 {tt {f0_hz 4.9e6 q 4.0} ss {f0_hz 4.8e6 q 4.5}}
        inputs/+0 {tt {f0_hz 5e6 q 5.0} ss {f0_hz 4.9e6 q 5.5}}
        inputs/+8 {tt {f0_hz 5.1e6 q 6.0} ss {f0_hz 5e6 q 6.5}}
    }
    set summary [kearc::bq2bench::summary [kearc::bq2bench::shifts $figures]]
    lassign [dict get $summary setting inputs/+0 q_shift worst] worst at
    list [near [dict get $summary setting inputs/+0 q_shift spread spread] 10.0 1e-9] [near $worst 10.0 1e-9] $at \
        [near [dict get $summary legs inputs q_shift spread spread] 50.0 1e-9] \
        [dict get $summary legs inputs q_shift spread high_at] [dict get $summary legs inputs q_shift spread low_at] \
        [near [dict get $summary legs inputs f0_shift spread spread] 6.0 1e-9]
} -result {ok ok ss ok {ss at +8 %} {tt at -8 %} ok}

test shifts-no-ideal {figures without the ideal section fail} -body {
    kearc::bq2bench::shifts {none {tt {f0_hz 5e6 q 5.0}}}
} -returnCodes error -result {kearc bq2bench: the run has no ideal section to compare with}

test shifts-missing-corner {a corner that the ideal section lacks fails} -body {
    kearc::bq2bench::shifts {ideal {tt {f0_hz 5e6 q 5.0}} none {ss {f0_hz 5e6 q 5.0}}}
} -returnCodes error -result {kearc bq2bench: no ideal section at ss}

# Operating point of the watched devices
proc op_values {changes} {
    set values {}
    foreach name {bq2a bq2b} {
        foreach device $kearc::bq2bench::watched {
            set key ${name}_[string tolower $device]
            dict set values ${key}_vds 0.5
            dict set values ${key}_vdsat 0.1
            dict set values ${key}_id 1e-4
        }
    }
    return [dict merge $values $changes]
}

test margin-order {the least saturation margin and its device come out whichever op-amp holds it} -body {
    set one [kearc::bq2bench::margin [op_values {bq2a_xinp_vds -0.15 bq2b_xlp_vds 0.2}] {bq2a bq2b}]
    set two [kearc::bq2bench::margin [op_values {bq2a_xinp_vds 0.2 bq2b_xlp_vds -0.15}] {bq2a bq2b}]
    list [near [lindex $one 0] 0.05 1e-9] [lindex $one 1] [near [lindex $two 0] 0.05 1e-9] [lindex $two 1]
} -result {ok {XINP of bq2a} ok {XLP of bq2b}}

test margin-negative {a device out of saturation reads a negative margin} -body {
    lassign [kearc::bq2bench::margin [op_values {bq2b_xncp_vds 0.05}] {bq2a bq2b}] least at
    list [near $least -0.05 1e-9] $at
} -result {ok {XNCP of bq2b}}

test cascode-order {the least cascode current and its op-amp come out in both orders} -body {
    list [kearc::bq2bench::cascode [op_values {bq2a_xncp_id 2e-6 bq2b_xncp_id 3e-6}] {bq2a bq2b}] \
        [kearc::bq2bench::cascode [op_values {bq2a_xncp_id 3e-6 bq2b_xncp_id -2e-6}] {bq2a bq2b}]
} -result {{2e-6 bq2a} {2e-6 bq2b}}

test reach-hand {spreads of 4 % and 2 % at 1 and 2 mS fall as gm^-1 and reach 1 % at 4 mS} -body {
    lassign [kearc::bq2bench::reach {{1e-3 4.0} {2e-3 2.0}} 1.0] k gm
    list [near $k 1.0 1e-9] [near $gm 4e-3 1e-9]
} -result {ok ok}

test reach-rising {a spread that grows with gm has no reach, in both orders} -body {
    list [kearc::bq2bench::reach {{2e-3 2.0} {1e-3 1.0}} 1.0] [kearc::bq2bench::reach {{1e-3 1.0} {2e-3 2.0}} 1.0]
} -result {{{} {}} {{} {}}}

cleanupTests
