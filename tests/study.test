# Noise against supply study

source [file join [file dirname [info script]] common.tcl]

set cases [file join $::repository tests cases study]

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# Read limits of spec rows
set limits {
# test limits
[[corner]]
name = "noise"
temp = 27
max = 1

[[spec]]
name = "noise"
figure = "noise.total_uvrms"
max = 400   # uVrms

[[spec]]
name = "supply"
max = "3.0"
}

puts "study: limits"
test limit-noise {the noise row's max, past a corner of the same name} -body {
    kearc::study::limit $limits noise max
} -result 400

test limit-supply {a quoted value} -body {
    kearc::study::limit $limits supply max
} -result 3.0

test limit-missing-row {a row that is not there} -body {
    kearc::study::limit $limits area max
} -returnCodes error -result {kearc study: the limits file gives no max for row area}

test limit-missing-key {a key that the row lacks} -body {
    kearc::study::limit $limits noise min
} -returnCodes error -result {kearc study: the limits file gives no min for row noise}

test limit-garbled {a line without an equals sign} -body {
    kearc::study::limit [string map {{max = 400} {max 400}} $limits] noise max
} -returnCodes error -result {kearc study: cannot read line 'max 400' of a spec row}

test limit-not-a-number {a value that is no number} -body {
    kearc::study::limit [string map {{max = 400} {max = "four hundred"}} $limits] noise max
} -returnCodes error -result {kearc study: noise.max is 'four hundred', not a number}

test limit-nan {nan is no number} -body {
    kearc::study::limit [string map {{max = 400} {max = nan}} $limits] noise max
} -returnCodes error -result {kearc study: noise.max is 'nan', not a number}

# Integrate wrdata files
puts "study: integrate"
test integrate-trapezoid {three points by hand, 0.5 (1 + 3) 1e3 + 0.5 (3 + 3) 2e3} -body {
    near [kearc::study::integrate [file join $cases trapezoid.dat]] 8000.0
} -result ok

test integrate-garbled {a field that is no number} -body {
    kearc::study::integrate [file join $cases garbled.dat]
} -returnCodes error -match glob -result {kearc study: cannot read line '4e3 x3' of *garbled.dat}

test integrate-falling {frequencies that fall} -body {
    kearc::study::integrate [file join $cases falling.dat]
} -returnCodes error -match glob -result {kearc study: the frequencies of *falling.dat do not rise at 2e3}

test integrate-repeated {a frequency given twice} -body {
    kearc::study::integrate [file join $cases repeated.dat]
} -returnCodes error -match glob -result {kearc study: the frequencies of *repeated.dat do not rise at 1e3}

test integrate-single {one point} -body {
    kearc::study::integrate [file join $cases single.dat]
} -returnCodes error -match glob -result {kearc study: *single.dat holds fewer than two points}

test integrate-missing {a file that is not there} -body {
    kearc::study::integrate [file join $cases nothing.dat]
} -returnCodes error -match glob -result {kearc: *nothing.dat cannot be read}

# Channel noise of a triode leg
puts "study: leg_gamma"
test leg-gamma-hand {Vov 0.505 V, eta 0.980198, 50.5 (2/3) 2.940986 / 1.980198 = 50.0017} -body {
    near [kearc::study::leg_gamma 0.5 0.01] 50.0017 1e-5
} -result ok

test leg-gamma-limit {Vds far below Vov gives Vov/Vds} -body {
    set vds 1e-6
    near [kearc::study::leg_gamma 0.5 $vds] [expr {(0.5 + $vds / 2) / $vds}] 1e-5
} -result ok

test leg-gamma-edge {Vov just above Vds gives about 2/3} -body {
    near [kearc::study::leg_gamma 0.1001 0.2] 0.6671 1e-3
} -result ok

test leg-gamma-saturated {Vov equal to Vds} -body {
    kearc::study::leg_gamma 0.1 0.2
} -returnCodes error -result {kearc study: a leg at Vds 0.2 V with Id/gm 0.1 V is not in triode}

test leg-gamma-beyond {Vov below Vds} -body {
    kearc::study::leg_gamma 0.1 0.3
} -returnCodes error -result {kearc study: a leg at Vds 0.3 V with Id/gm 0.1 V is not in triode}

test leg-gamma-zero-vds {no drain-source voltage} -body {
    kearc::study::leg_gamma 0.5 0.0
} -returnCodes error -match glob -result {kearc study: a leg at Vds 0.0 V *}

# Root-sum-square
puts "study: rss"
test rss-pair {3 and 4 give 5} -body {
    near [kearc::study::rss 3.0 4.0] 5.0
} -result ok

test rss-three {1, 2 and 2 give 3, sign ignored} -body {
    near [kearc::study::rss 1e-4 -2e-4 2e-4] 3e-4
} -result ok

# Hand-made design of two op-amps
# Op-amp a has 1 mS of legs a half and b has 0.1 mS. The shifts draw 0.1 and
# 0.2 mA at tt.
proc two_opamps {order} {
    set legs [dict create a {{opamp a gm 1e-3} {opamp a gm 1e-3}} b {{opamp b gm 1e-4} {opamp b gm 1e-4}}]
    return [dict create names $order legs [concat {*}[lmap name $order {dict get $legs $name}]] \
        shifts {{current 1e-4} {current 2e-4}}]
}

# Raise the input gm to what the legs carry
# Loads {r id_gm per_gm}: {1.0 1.0 0.2} and {0.8 0.5 0.25}, branch 20 uA.
# a: legs 2 mA and 1.25 mA, free (2 - 0.04) / 0.2 = 9.8 mS and
# (1.25 - 0.04) / 0.25 = 4.84 mS, so 4.84 mS above the 3 mS asked.
# b: legs 0.2 mA and 0.125 mA, free 0.8 mS and 0.34 mS, so the 3 mS asked.
puts "study: input_gms and supply"
foreach order {{a b} {b a}} {
    foreach loads {{{1.0 1.0 0.2} {0.8 0.5 0.25}} {{0.8 0.5 0.25} {1.0 1.0 0.2}}} {
        test input-gms-[join $order ""]-[lindex $loads 0 0] "op-amps $order, loads from r = [lindex $loads 0 0]" -body {
            set gms [kearc::study::input_gms [two_opamps $order] 3e-3 $loads]
            list [near [dict get $gms a] 4.84e-3] [near [dict get $gms b] 3e-3]
        } -result {ok ok}
    }
}

# Supply at r 0.8, Id/gm 0.5 V, 0.25 A/S, gm 2 mS on a and 3 mS on b
# a: legs 2 x 1 mS / 0.8 x 0.5 = 1.25 mA, own 0.5 + 0.04 = 0.54 mA, draws 1.25.
# b: legs 0.125 mA, own 0.75 + 0.04 = 0.79 mA, draws 0.79.
# shift 0.3 / 0.8 = 0.375 mA, bias 0.4 mA, total 2.815 mA.
foreach order {{a b} {b a}} {
    test supply-[join $order ""] "supply with op-amps $order" -body {
        set parts [kearc::study::supply [two_opamps $order] {a 2e-3 b 3e-3} 0.8 0.5 0.25]
        list [near [dict get $parts total] 2.815e-3] [near [dict get $parts shift] 0.375e-3] \
            [near [dict get $parts parts a current] 1.25e-3] [near [dict get $parts parts a own] 0.54e-3] \
            [near [dict get $parts parts b current] 0.79e-3] [near [dict get $parts parts b legs] 0.125e-3]
    } -result {ok ok ok ok ok ok}
}

test supply-missing-gm {an op-amp without its gm} -body {
    kearc::study::supply [two_opamps {a b}] {a 2e-3} 0.8 0.5 0.25
} -returnCodes error -match glob -result {*key "b" not known*}

# Op-amp noise by hand at 85 C, r 1.2, gamma 3, gains 100 and 400 MHz
# 4kT = 1.97792e-20. a: gm 1.6667 mS, 2.37350e-17 + 3.56025e-17 = 5.93375e-17
# V^2/Hz. b: gm 3.3333 mS, 1.18675e-17 + 8.90063e-19 = 1.27576e-17 V^2/Hz.
# 5.93375e-9 + 5.10303e-9 = 1.103678e-8 V^2, 105.0561 uVrms.
puts "study: opamp_noise"
test opamp-noise-hand {two op-amps against a hand sum} -body {
    near [kearc::study::opamp_noise [two_opamps {a b}] {a 1e8 b 4e8} 1.2 85 3.0 {a 2e-3 b 4e-3} {a 2.0 b 2.0}] 1.050561e-4 1e-6
} -result ok

# The same with b's excess at 4: its own part doubles to 2.37350e-17, so b
# gives 2.46251e-17 V^2/Hz and the sum 5.93375e-9 + 9.85004e-9 = 1.578379e-8 V^2,
# 125.6336 uVrms
test opamp-noise-excess {an op-amp's own excess scales its own part} -body {
    near [kearc::study::opamp_noise [two_opamps {a b}] {a 1e8 b 4e8} 1.2 85 3.0 {a 2e-3 b 4e-3} {a 2.0 b 4.0}] 1.256336e-4 1e-6
} -result ok

test opamp-noise-missing-gain {an op-amp without its noise gain} -body {
    kearc::study::opamp_noise [two_opamps {a b}] {a 1e8} 1.2 85 3.0 {a 2e-3 b 4e-3} {a 2.0 b 2.0}
} -returnCodes error -result {kearc study: no noise gain, gm or excess for op-amp b}

test opamp-noise-missing-excess {an op-amp without its excess} -body {
    kearc::study::opamp_noise [two_opamps {a b}] {a 1e8 b 4e8} 1.2 85 3.0 {a 2e-3 b 4e-3} {a 2.0}
} -returnCodes error -result {kearc study: no noise gain, gm or excess for op-amp b}

# Excess by hand at 85 C: 4kT = 1.97792e-20, so an own part of 100 uVrms
# through 5e8 Hz at gm 2 mS reads 1e-8 x 2e-3 / (1.97792e-20 x 5e8) = 2.02233
test excesses-hand {the excess of a measured part against a hand figure} -body {
    set result {temp 85 parts {a {opamp 1e-4 gm 2e-3 weight 5e8}}}
    near [dict get [kearc::study::excesses $result] a] 2.02233 1e-5
} -result ok

test excesses-garbled {a measured part without a positive gm fails} -body {
    kearc::study::excesses {temp 85 parts {a {opamp 1e-4 gm x weight 5e8}}}
} -returnCodes error -result {kearc study: the measured part of a has no positive gm}

# Measured noise from spectra and noise gains
puts "study: weighted, leg_power and measured_parts"
set flat_spectrum {{1e3 1e-8} {1e7 1e-8}}
set flat_gain {{1e3 4} {1e5 4} {1e7 4}}

# Build a gain of value on 100 points a decade from 1 kHz to 10 MHz
proc fine_gain {value} {
    set points {}
    for {set index 0} {$index <= 400} {incr index} {
        lappend points [list [expr {1e3 * 10 ** ($index / 100.0)}] $value]
    }
    return $points
}

test weighted-flat {10 nV/rtHz through a gain of 4, 1e-16 x 4 x (1e7 - 1e3) = 3.9996e-9 V^2} -body {
    near [kearc::study::weighted $flat_spectrum $flat_gain] 3.9996e-9
} -result ok

test weighted-loglog {100 nV/rtHz at 1 kHz falling as 1/sqrt(f), 1e-11 ln(1e4) = 9.21034e-11 V^2 with unit gain} -body {
    near [kearc::study::weighted {{1e3 1e-7} {1e7 1e-9}} [fine_gain 1.0]] 9.210340e-11 1e-4
} -result ok

test weighted-middle {a spectrum of 100 and 10 nV/rtHz at 1 kHz and 100 kHz reads 31.62 nV/rtHz at 10 kHz} -body {
    set spectrum {{1e3 1e-7} {1e5 1e-8} {1e7 1e-8}}
    set power [kearc::study::weighted $spectrum {{1e4 1} {1.0001e4 1}}]
    near [expr {sqrt($power / 1.0)}] [expr {sqrt(1e-15 * 1.0)}] 1e-3
} -result ok

foreach {label gain} {
    low-past   {{999.999998 1} {1e7 1}}
    high-past  {{1e3 1} {1.00000002e7 1}}
} {
    test weighted-range-$label "a gain from [lindex $gain 0 0] Hz to [lindex $gain end 0] Hz lies outside the spectrum" -body {
        kearc::study::weighted $flat_spectrum $gain
    } -returnCodes error -match glob -result {kearc study: the noise gain runs from * Hz to * Hz, beyond the spectrum's 1e3 Hz to 1e7 Hz}
}

test weighted-range-edges {a gain 0.5 ppb beyond either end of the spectrum is read at that end} -body {
    near [kearc::study::weighted $flat_spectrum {{999.9999995 4} {1.0000000005e7 4}}] \
        [expr {1e-16 * 4 * (1.0000000005e7 - 999.9999995)}]
} -result ok

test weighted-zero-density {a spectrum with a density of zero} -body {
    kearc::study::weighted {{1e3 1e-8} {1e5 0} {1e7 1e-8}} $flat_gain
} -returnCodes error -result {kearc study: the spectrum's point '1e5 0' is not a positive frequency and density}

test weighted-spectrum-falling {a spectrum whose frequencies fall} -body {
    kearc::study::weighted {{1e3 1e-8} {1e6 1e-8} {1e5 1e-8} {1e7 1e-8}} $flat_gain
} -returnCodes error -result {kearc study: the spectrum's frequencies do not rise at 1e5}

test weighted-gain-falling {a gain whose frequencies fall} -body {
    kearc::study::weighted $flat_spectrum {{1e3 4} {1e6 4} {1e5 4}}
} -returnCodes error -result {kearc study: the frequencies to integrate do not rise at 1e5}

test weighted-too-few {a spectrum of one point} -body {
    kearc::study::weighted {{1e3 1e-8}} $flat_gain
} -returnCodes error -result {kearc study: a spectrum of 1 points and a gain of 3 points, too few to weigh}

test trapezoid-falling {points whose frequencies fall} -body {
    kearc::study::trapezoid {{1e3 1} {1e5 1} {1e4 1}}
} -returnCodes error -result {kearc study: the frequencies to integrate do not rise at 1e4}

# 4kT at 85 C is 1.97791776e-20 J, so 2 x 4kT x 3 x 4e-4 / 4e-6 x 1e8 = 1.18675e-9 V^2
test leg-power-hand {legs of 0.4 mS a half at gm 2 mS, factor 3, 85 C, 100 MHz of noise gain} -body {
    near [kearc::study::leg_power 85 3.0 4e-4 2e-3 1e8] 1.1867507e-9 1e-6
} -result ok

# Two op-amps and 300 uVrms of resistors at 85 C, factor 3
# a: 10 nV/rtHz through 4, gm 2 mS, legs 0.4 mS: own 3.9996e-9 V^2, legs
# 2 x 4kT x 3 x 100 x 4 x 9999000 = 4.74653e-10 V^2, 63.2424 and 21.7865 uVrms.
# b: 20 nV/rtHz through 1, gm 1 mS, legs 0.1 mS: own 3.9996e-9 V^2, legs
# 1.18663e-10 V^2, 10.8933 uVrms. op-amps 89.4382, legs 24.3581 and total
# 313.9945 uVrms.
proc two_measured {order} {
    set entries [dict create \
        a [dict create spectrum {{1e3 1e-8} {1e7 1e-8}} gain {{1e3 4} {1e7 4}} gm 2e-3 g_legs 4e-4] \
        b [dict create spectrum {{1e3 2e-8} {1e7 2e-8}} gain {{1e3 1} {1e5 1} {1e7 1}} gm 1e-3 g_legs 1e-4]]
    return [dict create {*}[concat {*}[lmap name $order {list $name [dict get $entries $name]}]]]
}

foreach order {{a b} {b a}} {
    test measured-parts-[join $order ""] "two op-amps in the order $order against a hand sum" -body {
        set parts [kearc::study::measured_parts 300e-6 [two_measured $order] 85 3.0]
        list [near [dict get $parts total] 3.139944522e-4 1e-6] [near [dict get $parts opamps] 8.943824685e-5 1e-6] \
            [near [dict get $parts legs] 2.435807853e-5 1e-6] [near [dict get $parts resistors] 300e-6] \
            [near [dict get $parts parts a opamp] 6.324239085e-5 1e-6] [near [dict get $parts parts a legs] 2.178652776e-5 1e-6] \
            [near [dict get $parts parts b legs] 1.089326388e-5 1e-6] [dict get $parts parts b gm]
    } -result {ok ok ok ok ok ok ok 1e-3}
}

test measured-parts-missing {an op-amp without its gm} -body {
    set entries [two_measured {a b}]
    dict set entries b [dict remove [dict get $entries b] gm]
    kearc::study::measured_parts 300e-6 $entries 85 3.0
} -returnCodes error -result {kearc study: op-amp b has no gm}

test measured-parts-zero-gm {an op-amp whose gm is zero} -body {
    set entries [two_measured {a b}]
    dict set entries a gm 0
    kearc::study::measured_parts 300e-6 $entries 85 3.0
} -returnCodes error -result {kearc study: op-amp a has gm '0' and leg conductance '4e-4'}

test measured-parts-factor {a legs' factor of zero} -body {
    kearc::study::measured_parts 300e-6 [two_measured {a b}] 85 0
} -returnCodes error -result {kearc study: the legs' noise factor must be a positive number, got '0'}

test measured-parts-resistors {a resistor noise that is no number} -body {
    kearc::study::measured_parts nan [two_measured {a b}] 85 3.0
} -returnCodes error -result {kearc study: the resistor noise 'nan' is not a number of 0 or more}

test measured-parts-none {no op-amp} -body {
    kearc::study::measured_parts 300e-6 {} 85 3.0
} -returnCodes error -result {kearc study: no op-amp to add}

test measured-parts-range {an op-amp whose gain runs past its spectrum} -body {
    set entries [two_measured {a b}]
    dict set entries b gain {{1e3 1} {2e7 1}}
    kearc::study::measured_parts 300e-6 $entries 85 3.0
} -returnCodes error -result {kearc study: the noise gain runs from 1e3 Hz to 2e7 Hz, beyond the spectrum's 1e3 Hz to 1e7 Hz}

# Choose, score and feasible
puts "study: choose, score and feasible"
set below {name below noise 3.996e-4 supply 2.0e-3}
set above {name above noise 3.0e-4 supply 3.003e-3}
set noisy {name noisy noise 3.6e-4 supply 1.5e-3}
set hungry {name hungry noise 2.0e-4 supply 2.85e-3}

foreach {label points chosen score} [list \
    below-first [list $below $above] below 0.999 \
    above-first [list $above $below] below 0.999 \
    noisy-first [list $noisy $hungry] noisy 0.9 \
    hungry-first [list $hungry $noisy] noisy 0.9 \
    above-alone [list $above] above 1.001] {
    test choose-$label "choose among [llength $points] points, $label" -body {
        lassign [kearc::study::choose $points 4e-4 3e-3] result point
        list [near $result $score] [dict get $point name]
    } -result [list ok $chosen]
}

test choose-no-figure {a point without a supply figure} -body {
    kearc::study::choose [list $below {name bare noise 3e-4}] 4e-4 3e-3
} -returnCodes error -result {kearc study: a point has no supply figure}

test choose-garbled-figure {a point whose noise is no number} -body {
    kearc::study::choose [list {name bad noise n/a supply 1e-3} $below] 4e-4 3e-3
} -returnCodes error -result {kearc study: a point has no noise figure}

test choose-none {no points} -body {
    kearc::study::choose {} 4e-4 3e-3
} -returnCodes error -result {kearc study: no candidate point to choose from}

test score-noise {noise over its limit rules} -body {
    near [kearc::study::score {noise 4.004e-4 supply 1e-3} 4e-4 3e-3] 1.001
} -result ok

test score-supply {supply over its limit rules} -body {
    near [kearc::study::score {noise 1e-4 supply 2.997e-3} 4e-4 3e-3] 0.999
} -result ok

set usable {
    {name zero linear 1 headroom 0.0}
    {name short linear 1 headroom -1e-6}
    {name saturated linear 0 headroom 0.1}
    {name room linear 1 headroom 0.05}
}
foreach {label points} [list forward $usable backward [lreverse $usable]] {
    test feasible-$label "feasible keeps linear points with headroom, $label" -body {
        lsort [lmap point [kearc::study::feasible $points] {dict get $point name}]
    } -result {room zero}
}

# Flatten the values view
puts "study: network"
set view {* test view
.subckt t_values INP INN OUTP OUTN VSS rscale=1 cscale=1
Ra_p INP a_xp {rscale*1000}
Ra_n INN a_xn {rscale*1000}
Ca_p a_xn OUTP {cscale*1e-12}
Ca_n a_xp OUTN {cscale*1e-12}
Xa a_xp a_xn OUTP OUTN opamp
.ends t_values
}

test network-good {a view with one op-amp} -body {
    lassign [kearc::study::network $view] body opamps
    list $opamps [split $body \n]
} -result {a {{Ra_p INP a_xp {rscale*1000}} {Ra_n INN a_xn {rscale*1000}} {Ca_p a_xn OUTP {cscale*1e-12}} {Ca_n a_xp OUTN {cscale*1e-12}} {Vnoise_a a_xp a_in dc 0 ac 0} {Xa a_in a_xn OUTP OUTN opamp}}}

test network-garbled {an inductor} -body {
    kearc::study::network [string map {"Xa a_xp" "La a_xp a_xn 1u\nXa a_xp"} $view]
} -returnCodes error -result {kearc study: cannot read line 'La a_xp a_xn 1u' of the values view}

test network-plain-value {a resistor of plain value} -body {
    kearc::study::network [string map {"Ra_p INP a_xp {rscale*1000}" "Ra_p INP a_xp 1000"} $view]
} -returnCodes error -result {kearc study: cannot read line 'Ra_p INP a_xp 1000' of the values view}

test network-swapped-scale {a resistor scaled by cscale} -body {
    kearc::study::network [string map {"Ra_p INP a_xp {rscale*1000}" "Ra_p INP a_xp {cscale*1000}"} $view]
} -returnCodes error -match glob -result {kearc study: cannot read line 'Ra_p INP a_xp {cscale*1000}'*}

test network-no-opamp {a view without op-amps} -body {
    kearc::study::network [string map {"Xa a_xp a_xn OUTP OUTN opamp\n" ""} $view]
} -returnCodes error -result {kearc study: the values view holds no whole subcircuit with op-amps}

test network-no-ends {a view cut before .ends} -body {
    kearc::study::network [string map {".ends t_values\n" ""} $view]
} -returnCodes error -result {kearc study: the values view holds no whole subcircuit with op-amps}

# Q spread of the last biquad
puts "study: q_spread"
set sections {{name fos kind fos} {name bq1 kind bq} {name bq2 kind bq}}
foreach gms {{bq2a 2e-3 bq2b 4e-3} {bq2a 4e-3 bq2b 2e-3}} {
    foreach {injection expected} {inputs 0.0555 both 0.0345} {
        test q-spread-$injection-[lindex $gms 1] "the smaller gm of bq2a and bq2b, $gms, $injection" -body {
            near [kearc::study::q_spread [dict create sections $sections] $gms $injection] $expected
        } -result ok
    }
}

test q-spread-fos-last {no biquad last} -body {
    kearc::study::q_spread [dict create sections {{name bq1 kind bq} {name fos kind fos}}] {} inputs
} -result 0.0

# Resistance of a corner
puts "study: resistor_factor"
set corner_text [kearc::slurp [file join $::repository signoff lpf5.limits.toml]]
set corners [kearc::measure::corners $corner_text]
set kit [kearc::kit::parameters]

test resistor-factor-tt {tt is the reference} -body {
    near [kearc::study::resistor_factor $kit $corners tt sim] 1.0
} -result ok

test resistor-factor-sense {R high above 1, R low below, and 85 C lower with the temperature coefficient} -body {
    set high [kearc::study::resistor_factor $kit $corners ss_rc_high_hot sim]
    set low [kearc::study::resistor_factor $kit $corners ff_rc_low_hot sim]
    set physical [kearc::study::resistor_factor $kit $corners ss_rc_high_hot physical]
    expr {$high > 1.1 && $low < 0.9 && $physical < 0.9 * $high}
} -result 1

test resistor-factor-unknown {a corner that the limits file lacks} -body {
    kearc::study::resistor_factor $kit $corners nokit_corner sim
} -returnCodes error -result {kearc study: corner nokit_corner is not in the limits file}

# Tail current and headroom on hand-made tables
# Input device at tt: gm/ID 14 at 1 uA/um, so 1 mS needs 71.4286 um. At
# ss_rc_low_hot and r 0.8 it asks 17.5 uS/um, 0.59375 of the way from 8 to 24
# uS/um, so 1.390625 uA/um at Vsg 0.659375 V. The tail's Vdsat at gm/ID 12 is
# 0.12 V there and 0.112857 V at tt.
puts "study: tail_current and headroom"
set tables [file join $cases gmid]
set input_rows [kearc::gmid::load pfet_01v8 0.15 $tables]
set tail_rows [kearc::gmid::load pfet_01v8 0.5 $tables]

test tail-current-tt {2 gm / (gm/ID) at tt} -body {
    near [kearc::study::tail_current $input_rows tt 1.0 1e-3] [expr {2 * 1e-3 / 14}]
} -result ok

test tail-current-corner {2 x 1.390625 uA/um x 71.4286 um at ss_rc_low_hot} -body {
    near [kearc::study::tail_current $input_rows ss_rc_low_hot 0.8 1e-3] 1.9866071e-4 1e-7
} -result ok

test tail-current-scales {the tail follows gm} -body {
    near [kearc::study::tail_current $input_rows ss_rc_low_hot 0.8 2e-3] 3.9732143e-4 1e-7
} -result ok

test tail-current-out-of-table {a density beyond the table} -body {
    kearc::study::tail_current $input_rows ss_rc_high_cold 1.2 1e-3
} -returnCodes error -match glob -result {kearc gmid: gm_w = * lies outside *}

test tail-current-no-corner {a corner the table lacks} -body {
    kearc::study::tail_current $input_rows ff_rc_low_hot 0.8 1e-3
} -returnCodes error -match glob -result {kearc gmid: * has 0 rows, too few to interpolate}

test headroom-tt {1.8 - 0.6 - 0.6 - 0.112857 - 0.15} -body {
    near [kearc::study::headroom $input_rows $tail_rows tt 1.0 1e-3 1.8 0.6] 0.3371429 1e-6
} -result ok

test headroom-corner {1.8 - 0.6 - 0.659375 - 0.12 - 0.15} -body {
    near [kearc::study::headroom $input_rows $tail_rows ss_rc_low_hot 0.8 1e-3 1.8 0.6] 0.270625 1e-6
} -result ok

foreach {vicm sign} {0.8706 1 0.8707 -1} {
    test headroom-edge-$vicm "Vicm $vicm V against the edge at 0.870625 V" -body {
        set margin [kearc::study::headroom $input_rows $tail_rows ss_rc_low_hot 0.8 1e-3 1.8 $vicm]
        set kept [llength [kearc::study::feasible [list [dict create linear 1 headroom $margin]]]]
        expr {$margin * $sign > 0 && $kept == ($sign > 0)}
    } -result 1
}

test headroom-no-tail-corner {a tail table without the corner} -body {
    kearc::study::headroom $input_rows $tail_rows ss_rc_high_cold 5.6 1e-3 1.8 0.6
} -returnCodes error -match glob -result {kearc gmid: *too few to interpolate}

# Input length of a candidate
foreach {label headrooms expected} {
    long-last   {0.15 0.10 0.25 0.20} 0.25
    long-first  {0.25 0.20 0.15 0.10} 0.25
    short-first {0.15 0.20 0.25 0.10} 0.15
    short-last  {0.25 0.10 0.15 0.20} 0.15
    negative    {0.15 -0.03 0.25 -0.01} 0.25
} {
    test input-length-$label "the length with the most headroom of $headrooms" -body {
        kearc::study::input_length $headrooms
    } -result $expected
}

test input-length-none {no length to choose from} -body {
    kearc::study::input_length {}
} -returnCodes error -result {kearc study: no input length to choose from}

test input-length-garbled {a headroom that is no number} -body {
    kearc::study::input_length {0.15 0.10 0.25 nan}
} -returnCodes error -result {kearc study: the headroom of input length 0.25 is 'nan', not a number}

test tables-garbled {a table without the generator's first line} -body {
    kearc::gmid::load pfet_01v8 0.15 [file join $cases garbled]
} -returnCodes error -result {kearc gmid: pfet_01v8_l150.tab does not begin with '# generated by kearc gmid'}

# Input gm from the noise weights
test weighted-gms-both-orders {the op-amp of the greatest weight gets the largest gm in either order} -body {
    set one [kearc::study::weighted_gms {a 4e8 b 1e8} 3e-3]
    set two [kearc::study::weighted_gms {b 1e8 a 4e8} 3e-3]
    list [format %.4g [dict get $one a]] [format %.4g [dict get $one b]] [format %.4g [dict get $two a]] [format %.4g [dict get $two b]]
} -result {0.003 0.0015 0.003 0.0015}

test weighted-gms-lpf5 {lpf5's input gms lie within 5 % of the square roots of its noise weights} -body {
    set gains {fos 75184258.1 bq1a 447967063 bq1b 150121456 bq2a 607236408 bq2b 163533052}
    set gms [kearc::study::weighted_gms $gains 3.0e-3]
    set spec [kearc::spec::read [file join $::repository specs lpf5.tcl]]
    set off {}
    foreach name {fos bq1a bq1b bq2a bq2b} given [split [dict get $spec input_gm] ,] {
        if {abs($given / [dict get $gms $name] - 1) > 0.05} {
            lappend off "$name $given against [dict get $gms $name]"
        }
    }
    set off
} -result {}

test weighted-gms-garbled {a weight that is no positive number fails, naming the op-amp} -body {
    kearc::study::weighted_gms {a 4e8 b x} 3e-3
} -returnCodes error -result {kearc study: the noise weight of b is 'x', not a positive number}

test weighted-gms-empty {no weights fail} -body {
    kearc::study::weighted_gms {} 3e-3
} -returnCodes error -result {kearc study: no noise weight to share the input gm by}

# Supply floor
# a: legs 300 uA + the 5 uA floor beat 1.2 x 100 uA + half of 200 uA, and
# draws 2 x 305 + 2 x 10 uA + bias 8.3333 + 2.5 + 3 x 12.5 + 4 x 5 uA =
# 698.333 uA. b: 1.2 x 150 + half of 400 uA = 380 uA beat legs 105 uA, and
# draws 2 x 380 + bias 16.6667 + 2.5 + 37.5 + 20 uA = 836.667 uA.
puts "study: supply floor"
proc floor_plan {order} {
    set entries [dict create \
        a [dict create tail 2e-4 corners [dict create tt/sim {r 1.0 tail 1.0 leg 3e-4 peak 1e-4 out_dc 1e-5 fold 5e-6 load 2e-4}]] \
        b [dict create tail 4e-4 corners [dict create tt/sim {r 1.0 tail 1.0 leg 1e-4 peak 1.5e-4 out_dc 0.0 fold 5e-6 load 2e-4}]]]
    set instances [dict create]
    foreach name $order {
        dict set instances $name [dict get $entries $name]
    }
    return [dict create instances $instances sized {sizes {fold {nf 2}} cascode_bias 5e-6}]
}

foreach order {{a b} {b a}} {
    test floor-hand-[join $order {}] "the floor of two op-amps in the order $order against a hand sum" -body {
        set floor [kearc::study::floor [floor_plan $order] tt/sim]
        list [near [dict get $floor total] 1.535e-3 1e-6] [dict get $floor parts a binds] [dict get $floor parts b binds] \
            [near [dict get $floor parts a total] 6.983333e-4 1e-6] [near [dict get $floor parts b total] 8.366667e-4 1e-6]
    } -result {ok legs {class A} ok ok}
}

test floor-missing-case {a case that an op-amp lacks fails} -body {
    kearc::study::floor [floor_plan {a b}] ff_rc_low_hot/sim
} -returnCodes error -result {kearc study: a has no case ff_rc_low_hot/sim}

test floor-worst-orders {the difference of largest magnitude is picked in both orders, whatever its sign} -body {
    list [kearc::study::worst_difference {{tt 0.01} {ff -0.03}}] [kearc::study::worst_difference {{ff -0.03} {tt 0.01}}]
} -result {{ff -0.03} {ff -0.03}}

test floor-worst-garbled {a difference that is no number fails} -body {
    kearc::study::worst_difference {{tt 0.01} {ff x}}
} -returnCodes error -result {kearc study: difference 'ff x' is not a label and a number}

test floor-worst-empty {no difference fails} -body {
    kearc::study::worst_difference {}
} -returnCodes error -result {kearc study: no difference to compare}

test floor-check-limit {the floor's check passes at 4.99 % either way and fails at 5.01 %} -body {
    lmap worst {0.0499 -0.0499 0.0501 -0.0501} {kearc::study::floor_check $worst}
} -result {PASS PASS FAIL FAIL}

test floor-check-garbled {a garbled difference fails} -body {
    kearc::study::floor_check 0.0.1
} -returnCodes error -result {kearc study: the floor's difference '0.0.1' is not a number}

cleanupTests
