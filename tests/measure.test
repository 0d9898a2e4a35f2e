# Bank measurements

source [file join [file dirname [info script]] common.tcl]
configure -verbose {start pass skip error}

set cases [file join $::repository tests cases]
set faults [file join $::repository tests faults]
set codes $kearc::measure::codes

# Figures of an ideal bank whose bit j weighs w_j fF over a fixed part
# Weights default to 2^j times step, so they differ from 2^j C_u.
proc weighted {fixed step {weights {}} {phase 0.0}} {
    set figures [dict create errors {}]
    for {set bit 0} {$bit < 7} {incr bit} {
        if {![dict exists $weights $bit]} {
            dict set weights $bit [expr {(1 << $bit) * $step}]
        }
    }
    foreach code $::codes {
        set cap $fixed
        for {set bit 0} {$bit < 7} {incr bit} {
            if {$code & (1 << $bit)} {
                set cap [expr {$cap + [dict get $weights $bit]}]
            }
        }
        dict set figures cap_ff_code_$code $cap
        dict set figures load_ff_code_$code 100.0
        dict set figures phase_code_$code $phase
    }
    return $figures
}

# Figures of codes 0 and 1 with given errors in percent against 1000 fF
proc cap_figures {first second} {
    dict create cap_ff_code_0 [expr {1000.0 * (1 + $first / 100.0)}] \
        cap_ff_code_1 [expr {1000.0 * (1 + $second / 100.0)}] errors {}
}

# Load figures where an off unit of each given bit draws the given share of a 40 fF unit
proc load_figures {shares} {
    set figures [dict create load_ff_code_127 100.0 errors {}]
    dict for {bit share} $shares {
        set units [expr {1 << $bit}]
        dict set figures load_ff_code_[expr {127 - $units}] [expr {100.0 + $units * 40.0 * $share / 100.0}]
    }
    return $figures
}

# Summarise a verdict as {verdict worst at}
proc brief {result {digits 3}} {
    set worst [dict get $result worst]
    if {[string is double -strict $worst]} {
        set worst [format %.${digits}f $worst]
    }
    list [dict get $result verdict] $worst [dict get $result at]
}

# An ideal bank with k units per LSB, its fixed part in units, and a switch
# conductance per unit, written as a stand-in netlist
proc ideal_bank {path k unit_ff n_fix siemens} {
    set lines [list "* Ideal bank with k = $k, written by tests/measure.test" \
        ".subckt kearc_bank_k$k VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS" \
        [format "Cfixed VG OUT %.4ff" [expr {$k * $n_fix * $unit_ff}]]]
    for {set bit 0} {$bit < 7} {incr bit} {
        set units [expr {$k << $bit}]
        set g [expr {$units * $siemens}]
        lappend lines [format "C%d T%d OUT %.4ff" $bit $bit [expr {$units * $unit_ff}]]
        lappend lines "Bon$bit T$bit VG I = V(T$bit,VG)*(V(B$bit,VSS) > 0.9 ? $g : 1e-15)"
        lappend lines "Boff$bit T$bit OUT I = V(T$bit,OUT)*(V(BN$bit,VSS) > 0.9 ? 1e-2 : 1e-15)"
    }
    lappend lines ".ends kearc_bank_k$k"
    kearc::run::write $path [join $lines \n]\n
}

# Run the AC bench on a netlist in a fresh folder at tt, with or without the kit
proc bench {netlist {k 1} {kit 0} {codes ""}} {
    if {$codes eq ""} {
        set codes $::codes
    }
    set folder [kearc::run::folder measure-test]
    puts "  running the AC bench on [file tail $netlist] in $folder"
    kearc::measure::prepare $folder $netlist [kearc::measure::cell_name $k]
    kearc::measure::prepare_kit $folder {process tt passives nom temp 27} $kit
    set figures [kearc::measure::run_ac $folder [kearc::measure::cell_name $k] $codes 5e6]
    file delete -force $folder
    return $figures
}

# Capacitance judge
set hand {0 1000.0 1 1000.0}

test cap-inside-high {+1.9 % passes} -body {
    brief [kearc::measure::judge_cap [cap_figures 1.9 0] $hand]
} -result {pass 1.900 {code 0}}

test cap-past-high {+2.1 % fails} -body {
    brief [kearc::measure::judge_cap [cap_figures 2.1 0] $hand]
} -result {fail 2.100 {code 0}}

test cap-inside-low {-1.9 % passes} -body {
    brief [kearc::measure::judge_cap [cap_figures 0 -1.9] $hand]
} -result {pass -1.900 {code 1}}

test cap-past-low {-2.1 % fails} -body {
    brief [kearc::measure::judge_cap [cap_figures 0 -2.1] $hand]
} -result {fail -2.100 {code 1}}

test cap-worst-first {the larger error wins when it comes first} -body {
    list [brief [kearc::measure::judge_cap [cap_figures -1.5 1.0] $hand]] \
         [brief [kearc::measure::judge_cap [cap_figures 2.5 1.0] $hand]]
} -result {{pass -1.500 {code 0}} {fail 2.500 {code 0}}}

test cap-worst-last {the larger error wins when it comes last} -body {
    list [brief [kearc::measure::judge_cap [cap_figures 1.0 -1.5] $hand]] \
         [brief [kearc::measure::judge_cap [cap_figures 1.0 2.5] $hand]]
} -result {{pass -1.500 {code 1}} {fail 2.500 {code 1}}}

test cap-missing-code {a missing code fails} -body {
    set figures [cap_figures 0 0]
    dict unset figures cap_ff_code_1
    set result [kearc::measure::judge_cap $figures $hand]
    list [brief $result] [dict get $result problems]
} -result {{fail 0.000 {code 0}} {{cap_ff_code_1 is missing}}}

test cap-garbled {a garbled number fails} -body {
    set results {}
    foreach value {1.0q3 nan {} 1000,0} {
        set figures [cap_figures 0 0]
        dict set figures cap_ff_code_1 $value
        lappend results [dict get [kearc::measure::judge_cap $figures $hand] verdict]
    }
    set results
} -result {fail fail fail fail}

test cap-ngspice-error {an ngspice error fails even with good figures} -body {
    set figures [cap_figures 0 0]
    dict set figures errors {{Error: singular matrix}}
    dict get [kearc::measure::judge_cap $figures $hand] verdict
} -result fail

test cap-nothing {no codes at all fail} -body {
    list [dict get [kearc::measure::judge_cap [dict create errors {}] $hand] verdict] \
         [dict get [kearc::measure::judge_cap [cap_figures 0 0] {}] verdict]
} -result {fail fail}

test cap-hand {hand values are the fixed part plus code steps} -body {
    kearc::measure::hand_cap 1480.0 20.0 {0 127}
} -result {0 1480.0 127 4020.0}

test cap-fixed-part {the fixed part counts k times the large capacitors and remainder units} -body {
    list [kearc::measure::fixed_part 1 74 170.0 40.0] [kearc::measure::fixed_part 2 74 170.0 40.0] \
         [kearc::measure::fixed_part 1 3 170.0 40.0]
} -result {3140.0 6280.0 120.0}

# Bit weights against the bank's own mean step
test weight-good {an even bank passes every bit with a step unlike C_u} -body {
    set figures [weighted 3000.0 43.76]
    lmap bit {0 1 2 3 4 5 6} {lindex [brief [kearc::measure::judge_weight $figures $bit]] 0}
} -result {pass pass pass pass pass pass pass}

test weight-dead {a dead bit fails} -body {
    set figures [weighted 3000.0 43.76 {3 0.0}]
    brief [kearc::measure::judge_weight $figures 3 ] 1
} -result {fail -100.0 {bit 3}}

test weight-doubled {a doubled bit fails, and the bits it pulls the mean away from too} -body {
    set figures [weighted 3000.0 40.0 {2 320.0}]
    list [brief [kearc::measure::judge_weight $figures 2] 1] [lindex [brief [kearc::measure::judge_weight $figures 6]] 0]
} -result {{fail 93.9 {bit 2}} fail}

test weight-limit {bit 0 just inside and just past the limit} -body {
    # The mean takes 1/127 of bit 0's error, so +1.9 % reads +1.885 % and +2.1 % reads +2.083 %
    list [brief [kearc::measure::judge_weight [weighted 3000.0 40.0 {0 40.76}] 0]] \
         [brief [kearc::measure::judge_weight [weighted 3000.0 40.0 {0 40.84}] 0]] \
         [brief [kearc::measure::judge_weight [weighted 3000.0 40.0 {0 39.16}] 0]]
} -result {{pass 1.885 {bit 0}} {fail 2.083 {bit 0}} {fail -2.084 {bit 0}}}

test weight-missing {a missing or garbled code fails} -body {
    set figures [weighted 3000.0 40.0]
    list [lindex [brief [kearc::measure::judge_weight [dict remove $figures cap_ff_code_4] 2]] 0] \
         [lindex [brief [kearc::measure::judge_weight [dict replace $figures cap_ff_code_127 x] 2]] 0] \
         [lindex [brief [kearc::measure::judge_weight [dict replace $figures errors {{ngspice exited with 1}}] 2]] 0]
} -result {fail fail fail}

test weight-whole-numbers {figures that ngspice prints without a decimal point are not divided as integers} -body {
    # A heavy bit 0 puts the mean step at 5143/127 fF, and 5143 of 8143 fF switch
    set figures [dict map {key value} [weighted 3000 40 {0 103}] {expr {[string is double -strict $value] ? int($value) : $value}}]
    list [brief [kearc::measure::judge_weight $figures 6]] \
         [format %.6f [expr {[kearc::measure::hand_phase $figures 2000 1 5000000] / (2 * acos(-1) * 5e6 * 2000 * 5143e-15 / 127)}]]
} -result {{pass -1.225 {bit 6}} 0.631585}

# Major carries
test monotonic-good {an even bank rises at every carry} -body {
    brief [kearc::measure::judge_monotonic [weighted 3000.0 40.0]]
} -result {pass 40.000 {code 0}}

test monotonic-falling-orders {the step that falls most wins, first or last} -body {
    # Bit 1 light makes the carry from 1 fall, bit 6 light the carry from 63
    list [brief [kearc::measure::judge_monotonic [weighted 3000.0 40.0 {1 30.0 6 2500.0}]]] \
         [brief [kearc::measure::judge_monotonic [weighted 3000.0 40.0 {1 38.0 6 2400.0}]]]
} -result {{fail -10.000 {code 1}} {fail -78.000 {code 63}}}

test monotonic-missing {a missing carry code fails} -body {
    lindex [brief [kearc::measure::judge_monotonic [dict remove [weighted 3000.0 40.0] cap_ff_code_31]]] 0
} -result fail

# Largest relative step
test step-limit {a step of 1.49 % passes and 1.51 % fails} -body {
    list [brief [kearc::measure::judge_step [weighted [expr {40.0 / 0.0149}] 40.0]]] \
         [brief [kearc::measure::judge_step [weighted [expr {40.0 / 0.0151}] 40.0]]]
} -result {{pass 1.490 {code 0}} {fail 1.510 {code 0}}}

test step-orders {the largest relative step wins, first or last} -body {
    # A heavy bit 6 makes the carry from 63 the largest step
    list [brief [kearc::measure::judge_step [weighted 2000.0 40.0 {0 60.0}]]] \
         [brief [kearc::measure::judge_step [weighted 2000.0 40.0 {6 2640.0}]]]
} -result {{fail 3.000 {code 0}} {fail 2.655 {code 63}}}

test step-garbled {a garbled code fails} -body {
    lindex [brief [kearc::measure::judge_step [dict replace [weighted 3000.0 40.0] cap_ff_code_16 1..0]]] 0
} -result fail

# Off-unit load, one bit at a time
test load-inside {a share of 4.9 % passes either way} -body {
    list [brief [kearc::measure::judge_load [load_figures {0 4.9}] 0 40.0]] \
         [brief [kearc::measure::judge_load [load_figures {3 -4.9}] 3 40.0]]
} -result {{pass 4.900 {bit 0}} {pass -4.900 {bit 3}}}

test load-past {a share of 5.1 % fails either way} -body {
    list [brief [kearc::measure::judge_load [load_figures {0 5.1}] 0 40.0]] \
         [brief [kearc::measure::judge_load [load_figures {6 -5.1}] 6 40.0]]
} -result {{fail 5.100 {bit 0}} {fail -5.100 {bit 6}}}

test load-one-bit {each bit is read alone, not averaged with the others} -body {
    set figures [load_figures {0 8.3 6 2.0}]
    list [brief [kearc::measure::judge_load $figures 0 40.0]] [brief [kearc::measure::judge_load $figures 6 40.0]]
} -result {{fail 8.300 {bit 0}} {pass 2.000 {bit 6}}}

test load-missing {a missing code or reference fails} -body {
    set figures [load_figures {1 1.0}]
    list [dict get [kearc::measure::judge_load [dict remove $figures load_ff_code_125] 1 40.0] verdict] \
         [dict get [kearc::measure::judge_load [dict remove $figures load_ff_code_127] 1 40.0] verdict]
} -result {fail fail}

test load-garbled {a garbled number or unit fails} -body {
    set figures [load_figures {0 1.0}]
    list [dict get [kearc::measure::judge_load [dict replace $figures load_ff_code_126 1.2.3] 0 40.0] verdict] \
         [dict get [kearc::measure::judge_load $figures 0 nokit] verdict] \
         [dict get [kearc::measure::judge_load $figures 0 -40.0] verdict]
} -result {fail fail fail}

test load-ngspice-error {an ngspice error fails} -body {
    dict get [kearc::measure::judge_load [dict replace [load_figures {0 1.0}] errors {{ngspice exited with 1}}] 0 40.0] verdict
} -result fail

# Phase at the bandedge
test phase-limit {a lead of 0.94 mrad passes and 0.96 mrad fails, with capacitances unlike code C_u} -body {
    list [brief [kearc::measure::judge_phase [weighted 3000.0 43.0 {} 0.94e-3] $codes] 5] \
         [brief [kearc::measure::judge_phase [weighted 3000.0 43.0 {} 0.96e-3] $codes] 5] \
         [brief [kearc::measure::judge_phase [weighted 3000.0 43.0 {} -0.96e-3] $codes] 5]
} -result {{pass 0.00094 {code 0}} {fail 0.00096 {code 0}} {fail -0.00096 {code 0}}}

test phase-orders {the largest phase wins, first or last} -body {
    set first [weighted 3000.0 40.0 {} 0.2e-3]
    dict set first phase_code_0 1.2e-3
    set last [weighted 3000.0 40.0 {} 0.2e-3]
    dict set last phase_code_127 1.2e-3
    list [brief [kearc::measure::judge_phase $first $codes] 4] [brief [kearc::measure::judge_phase $last $codes] 4]
} -result {{fail 0.0012 {code 0}} {fail 0.0012 {code 127}}}

test phase-missing {a missing or garbled phase fails} -body {
    set figures [weighted 3000.0 40.0 {} 0.2e-3]
    list [dict get [kearc::measure::judge_phase [dict remove $figures phase_code_64] $codes] verdict] \
         [dict get [kearc::measure::judge_phase [dict replace $figures phase_code_64 inf] $codes] verdict]
} -result {fail fail}

test phase-hand {the hand phase scales with the switched share of the capacitance, for k = 1 and 2} -body {
    # 2 kOhm on 40 fF is 80 ps, and 5080 of 8080 fF are switched at code 127
    set expected [expr {2 * acos(-1) * 5e6 * 80e-12 * 5080.0 / 8080.0}]
    list [expr {abs([kearc::measure::hand_phase [weighted 3000.0 40.0] 2000.0 1 5e6] / $expected - 1) < 1e-9}] \
         [expr {abs([kearc::measure::hand_phase [weighted 6000.0 80.0] 2000.0 2 5e6] / $expected - 1) < 1e-9}]
} -result {1 1}

test agreement-limit {the measured phase within 19 % of the hand phase passes, 21 % fails, either way} -body {
    set hand 1.0e-3
    lmap value {1.19e-3 1.21e-3 0.81e-3 0.79e-3} {
        dict get [kearc::measure::judge_agreement [weighted 3000.0 40.0 {} $value] $hand] verdict
    }
} -result {pass fail pass fail}

test agreement-missing {a missing hand phase or reading fails} -body {
    list [dict get [kearc::measure::judge_agreement [weighted 3000.0 40.0 {} 1e-3] ""] verdict] \
         [dict get [kearc::measure::judge_agreement [dict remove [weighted 3000.0 40.0 {} 1e-3] phase_code_127] 1e-3] verdict]
} -result {fail fail}

# Worst over the corners
test corners-orders {the worst corner wins, first or last, and problems name their corner} -body {
    set good [kearc::measure::verdict 1.0 {code 3} {}]
    set bad [kearc::measure::verdict -2.5 {code 7} {{code 7 reads -2.50 %}}]
    set first [kearc::measure::over_corners [list cold $bad tt $good]]
    set last [kearc::measure::over_corners [list tt $good cold $bad]]
    list [brief $first 1] [dict get $first problems] [brief $last 1]
} -result {{fail -2.5 {code 7 at cold}} {{cold: code 7 reads -2.50 %}} {fail -2.5 {code 7 at cold}}}

test corners-missing {a corner without a reading still fails the whole} -body {
    set good [kearc::measure::verdict 1.0 {code 3} {}]
    set empty [kearc::measure::verdict "" "" {{no phase was measured}}]
    brief [kearc::measure::over_corners [list tt $good cold $empty]] 1
} -result {fail 1.0 {code 3 at tt}}

# Credit of the pad's area term
set tech [kearc::slurp [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]

test credit-unit {the unit's pad is 4.01 um square, and metal4 over metal3 is 84.03 aF/um2} -body {
    list [format %.4f [kearc::measure::pad_area [kearc::slurp [file join $::repository cells kearc_cap_unit.mag]]]] \
         [kearc::measure::overlap_coefficient $tech] \
         [format %.4f [kearc::measure::credit [kearc::slurp [file join $::repository cells kearc_cap_unit.mag]] $tech]]
} -result {16.0801 84.03 1.3512}

test credit-hand {the pad area against a hand count of its rectangles} -body {
    kearc::measure::pad_area "magic\ntech sky130A\nmagscale 1 2\n<< metal3 >>\nrect 0 0 1000 1000\n<< metal4 >>\nrect 0 0 200 400\n<< mimcapcontact >>\nrect 200 0 400 400\n<< end >>\n"
} -result 4.0

test credit-garbled {a garbled layout fails} -body {
    set good "magic\ntech sky130A\nmagscale 1 2\n<< metal4 >>\nrect 0 0 200 400\n<< end >>\n"
    list [catch {kearc::measure::pad_area [string map {"rect 0 0 200 400" "rect 0 0 2OO 400"} $good]}] \
         [catch {kearc::measure::pad_area [string map {"rect 0 0 200 400" "rect 200 0 0 400"} $good]}] \
         [catch {kearc::measure::pad_area [string map {"magscale 1 2" "magscale 1 1"} $good]}] \
         [catch {kearc::measure::pad_area [string map {sky130A nokit} $good]}] \
         [catch {kearc::measure::pad_area [string map {metal4 metal5} $good]}]
} -result {1 1 1 1 1}

test credit-technology {only the default style's value counts, and none or two fail} -body {
    set block "extract\n style ngspice variants (),(lrlc)\n variants (),(orig)\n defaultoverlap allm4 metal4 allm3 metal3 84.03\n variants (lrlc)\n defaultoverlap allm4 metal4 allm3 metal3 57.6\n end\n"
    list [kearc::measure::overlap_coefficient $block] \
         [catch {kearc::measure::overlap_coefficient [string map {"(),(orig)" "(orig)"} $block]}] \
         [catch {kearc::measure::overlap_coefficient [string map {"(lrlc)\n" "()\n"} $block]}] \
         [catch {kearc::measure::overlap_coefficient [string map {84.03 8x.03} $block]}] \
         [catch {kearc::measure::overlap_coefficient ""}]
} -result {84.03 1 1 1 1}

test credit-within {a credit just below the extracted extra passes, just above or garbled fails} -body {
    list [kearc::measure::check_credit kearc_cap_unit 1.351 1.352] \
         [catch {kearc::measure::check_credit kearc_cap_unit 1.353 1.352}] \
         [catch {kearc::measure::check_credit kearc_cap_unit 1.351 x}] \
         [catch {kearc::measure::check_credit kearc_cap_unit -0.1 1.352}]
} -result {1.351 1 1 1}

# Extracted plate coupling of a lone MiM cell
proc unit_netlist {lines {device "X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4.4"}} {
    join [concat [list "* kearc_cap_unit, extracted by Magic" ".subckt kearc_cap_unit TOP BOT" $device] \
        $lines [list ".ends kearc_cap_unit"]] \n
}

test plate-read {the plate coupling sums both orders and every scale, and leaves other nets out} -body {
    format %.5f [kearc::measure::plate_extra [unit_netlist {
        "Cw0 BOT TOP 1.5e-15" "Cw1 TOP BOT 0.25f" "Cw2 BOT untied_substrate 1.1988e-15"
        "Cw3 TOP BOT 0.00003p" "Rsubstrate untied_substrate 0 1m"}]]
} -result 1.78000

test plate-no-device {a netlist without the MiM device fails} -body {
    kearc::measure::plate_extra [unit_netlist {"Cw0 BOT TOP 1.9e-15"} "C0 TOP BOT 41.4f"]
} -returnCodes error -result {the netlist holds 0 MiM devices between TOP and BOT, not one}

test plate-turned {a MiM device with its plates swapped fails} -body {
    kearc::measure::plate_extra [unit_netlist {} "X0 BOT TOP sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4.4"]
} -returnCodes error -match glob -result {*not TOP and BOT}

test plate-garbled {a garbled value or line fails} -body {
    list [catch {kearc::measure::plate_extra [unit_netlist {"Cw0 BOT TOP 1.9xF"}]} one] $one \
        [catch {kearc::measure::plate_extra [unit_netlist {"Cw0 BOT TOP"}]} two] $two \
        [catch {kearc::measure::plate_extra [unit_netlist {"L1 BOT TOP 1n"}]} three] $three
} -result {1 {'1.9xF' is not a SPICE value} 1 {unread line 'Cw0 BOT TOP'} 1 {unread line 'L1 BOT TOP 1n'}}

test plate-missing {a missing netlist fails} -body {
    kearc::measure::plate_extra [kearc::slurp [file join $::repository build nothing kearc_cap_unit.spice]]
} -returnCodes error -match glob -result {*cannot be read}

# Codes and steps
test codes-extra {all, a comma list, and garbled lists} -body {
    list [llength [kearc::measure::extra_codes all]] [kearc::measure::extra_codes 5,17] [kearc::measure::extra_codes ""] \
         [catch {kearc::measure::extra_codes 5,x}] [catch {kearc::measure::extra_codes 128}] [catch {kearc::measure::extra_codes -1}]
} -result {128 {5 17} {} 1 1 1}

test codes-carries {the carries run from 0 to 1 up to 63 to 64, all among the judged codes} -body {
    set pairs [kearc::measure::carries]
    list $pairs [llength [lmap pair $pairs {expr {[lindex $pair 0] in $codes && [lindex $pair 1] in $codes ? 1 : [continue]}}]]
} -result {{{0 1} {1 2} {3 4} {7 8} {15 16} {31 32} {63 64}} 7}

test steps-extremes-orders {the smallest and largest neighbour steps, in either order} -body {
    set up {cap_ff_code_0 100.0 cap_ff_code_1 140.0 cap_ff_code_2 150.0 cap_ff_code_5 400.0 errors {}}
    set down {cap_ff_code_2 150.0 cap_ff_code_1 140.0 cap_ff_code_0 100.0 errors {}}
    list [kearc::measure::step_extremes $up] [kearc::measure::step_extremes $down]
} -result {{{10.0 1} {40.0 0}} {{10.0 1} {40.0 0}}}

# Netlist checks
test header-ports {the stand-ins have the bank's ports in order} -body {
    list [kearc::measure::check_header [kearc::slurp [file join $cases bank_ideal.spice]] kearc_bank_k1 $kearc::measure::ports] \
         [kearc::measure::check_header [kearc::slurp [file join $cases bank_kit.spice]] kearc_bank_k1 $kearc::measure::ports]
} -result {kearc_bank_k1 kearc_bank_k1}

test header-continued {ports on continuation lines are read} -body {
    kearc::measure::check_header ".subckt kearc_bank_k2 VG OUT B0 B1 B2 B3 B4\n+ B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6\n+ VDD VSS\n.ends\n" \
        kearc_bank_k2 $kearc::measure::ports
} -result kearc_bank_k2

test header-wrong {swapped ports or another cell fail} -body {
    list [catch {kearc::measure::check_header ".subckt kearc_bank_k1 OUT VG B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS\n.ends\n" kearc_bank_k1 $kearc::measure::ports}] \
         [catch {kearc::measure::check_header [kearc::slurp [file join $cases bank_ideal.spice]] kearc_bank_k2 $kearc::measure::ports}]
} -result {1 1}

test count-devices {device lines are counted with their continuations} -body {
    kearc::measure::count_devices ".subckt a A B\nX1 A B sky130_fd_pr__cap_mim_m3_1\n+ w=4.4 l=4.4\nC1 A 0 1f\n* note\nX2 A\n+ B own_cell\n.ends\n"
} -result {devices 3 kit 1 fet 0 res 0 mim 1 other 2}

test parse-figures {figures, errors and the end marker are read} -body {
    set text "Circuit: * bench\ncap_ff_code_0 = 3063.97\nload_ff_code_0 = \nError: no such vector cap\nbank_ac_done\n"
    set figures [kearc::measure::parse $text bank_ac_done]
    list [dict get $figures cap_ff_code_0] [dict get $figures load_ff_code_0] [dict get $figures errors]
} -result {3063.97 {} {{Error: no such vector cap}}}

test parse-no-marker {output that stops early carries an error} -body {
    llength [dict get [kearc::measure::parse "cap_ff_code_0 = 1.0\n" bank_ac_done] errors]
} -result 1

test parse-twice {a figure printed twice carries an error} -body {
    llength [dict get [kearc::measure::parse "a = 1\na = 2\nbank_ac_done\n" bank_ac_done] errors]
} -result 1

# Kit corners
test corner-lines {the process section with its passives swapped} -body {
    set high [join [kearc::kit::corner_lines ss high] \n]
    set nom [join [kearc::kit::corner_lines tt nom] \n]
    list [regexp {parameters_fet_ss\.spice} $high] [regexp {parameters_cap_high\.spice} $high] \
         [regexp {res_high__cap_high\.spice} $high] [regexp {_nom|typical} $high] \
         [regexp {parameters_cap_nom\.spice} $nom] [regexp {res_typical__cap_typical\.spice} $nom]
} -result {1 1 1 0 1 1}

test corner-wrong {an unknown process or passive corner fails} -body {
    list [catch {kearc::kit::corner_lines nokit nom}] [catch {kearc::kit::corner_lines ss nokit}] \
         [catch {kearc::measure::prepare_kit [kearc::run::folder measure-test-corner] nokit}] \
         [catch {kearc::measure::prepare_kit [kearc::run::folder measure-test-corner] {process nokit passives nom temp 27}}] \
         [catch {kearc::measure::prepare_kit [kearc::run::folder measure-test-corner] {process tt passives nom}}]
} -cleanup {
    file delete -force [file join $::repository build run measure-test-corner.[pid]]
} -result {1 1 1 1 1}

test corners-limits {the nine corners of the locked limits file, tt first} -body {
    set corners [kearc::measure::corners [kearc::slurp [file join $::repository signoff lpf5.limits.toml]]]
    list [dict size $corners] [lindex [dict keys $corners] 0] [dict get $corners tt] [dict get $corners ss_rc_high_hot]
} -result {9 tt {process tt passives nom temp 27} {process ss passives high temp 85}}

test corners-garbled {a corner without a name, with split passives, a garbled temperature or line fails} -body {
    set good "kind = \"analog\"\n\[\[corner\]\]\nname = \"hot\"\nprocess = \"ff\"\ntemp = 85\nres = \"low\"\ncap = \"low\"\n\[\[spec\]\]\nname = \"x\"\n"
    list [kearc::measure::corners $good] \
         [catch {kearc::measure::corners [string map {{name = "hot"} {}} $good]}] \
         [catch {kearc::measure::corners [string map {{cap = "low"} {cap = "high"}} $good]}] \
         [catch {kearc::measure::corners [string map {{temp = 85} {temp = 8S}} $good]}] \
         [catch {kearc::measure::corners [string map {{temp = 85} {temp 85}} $good]}] \
         [catch {kearc::measure::corners "kind = \"analog\"\n"}]
} -result {{hot {process ff passives low temp 85}} 1 1 1 1 1}

# Benches on the stand-ins
test bench-ideal {the bench reads the capacitance and phase of the ideal stand-in by hand} -body {
    set folder [kearc::run::folder measure-test-ideal]
    set netlist [file join $folder ideal.spice]
    ideal_bank $netlist 1 41.405 74 1e-2
    set figures [bench $netlist]
    file delete -force $folder

    # Hand values: 41.405 fF units, 74 fixed, 100 Ohm a unit
    set misses {}
    foreach code $codes {
        set fixed [expr {74 * 41.405e-15}]
        set switched [expr {$code * 41.405e-15}]
        set x [expr {2 * acos(-1) * 5e6 * 100.0 * 41.405e-15}]
        set phase [expr {$x * $switched / ($fixed * (1 + $x * $x) + $switched)}]
        set cap [expr {($fixed + $switched) * 1e15}]
        if {abs([dict get $figures cap_ff_code_$code] - $cap) > 1e-4 * $cap} {
            lappend misses "code $code: C [dict get $figures cap_ff_code_$code] against $cap"
        }
        if {abs([dict get $figures phase_code_$code] - $phase) > 1e-3 * $phase + 1e-9} {
            lappend misses "code $code: phase [dict get $figures phase_code_$code] against $phase"
        }
    }
    list $misses [dict get $figures errors]
} -result {{} {}}

test bench-k2-past {a k = 2 bank of 40 fF units whose phase is just past the limit fails only the phase} -body {
    # 1385 Ohm on 40 fF leads by 1.1 mrad at code 127, where 254 of 402 units switch
    set folder [kearc::run::folder measure-test-k2]
    set netlist [file join $folder ideal.spice]
    ideal_bank $netlist 2 40.0 74 [expr {1.0 / 1385.0}]
    set figures [bench $netlist 2]
    file delete -force $folder
    set expected [kearc::measure::hand_cap [expr {2 * 74 * 40.0}] 80.0 $codes]
    list [dict get [kearc::measure::judge_cap $figures $expected] verdict] \
         [brief [kearc::measure::judge_phase $figures $codes] 5] \
         [lindex [brief [kearc::measure::judge_weight $figures 0]] 0] \
         [lindex [brief [kearc::measure::judge_load $figures 0 80.0]] 0] \
         [lindex [brief [kearc::measure::judge_agreement $figures [kearc::measure::hand_phase $figures 1385.0 2 5e6]]] 0]
} -result {pass {fail 0.00110 {code 127}} pass pass pass}

test bench-k2-inside {the same bank with its switch a fifth wider passes the phase} -body {
    set folder [kearc::run::folder measure-test-k2]
    set netlist [file join $folder ideal.spice]
    ideal_bank $netlist 2 40.0 74 [expr {1.2 / 1385.0}]
    set figures [bench $netlist 2]
    file delete -force $folder
    brief [kearc::measure::judge_phase $figures $codes] 5
} -result {pass 0.00092 {code 127}}

test bench-fault-vss {off plates at VSS read as a whole unit each} -body {
    set folder [kearc::run::folder measure-test-fault]
    file copy [file join $cases bank_ideal.spice] [file join $folder bank_ideal.spice]
    exec patch -s -d $folder bank_ideal.spice [file join $faults bank_off_to_vss.patch]
    set figures [bench [file join $folder bank_ideal.spice]]
    file delete -force $folder
    lmap bit {0 6} {
        set result [kearc::measure::judge_load $figures $bit 41.405]
        list [dict get $result verdict] [expr {abs([dict get $result worst] - 100.0) < 0.1}]
    }
} -result {{fail 1} {fail 1}}

test bench-kit {the kit stand-in meets the capacitance, weight and step judges} -body {
    set figures [bench [file join $cases bank_kit.spice] 1 1]
    set kit [kearc::kit::parameters]
    set unit [kearc::range::capacitor $kit nom 4.4]
    set large [kearc::range::capacitor $kit nom 8.95]
    set expected [kearc::measure::hand_cap [kearc::measure::fixed_part 1 74 $large $unit] $unit $codes]
    list [dict get [kearc::measure::judge_cap $figures $expected] verdict] \
         [lmap bit {0 1 2 3 4 5 6} {dict get [kearc::measure::judge_weight $figures $bit] verdict}] \
         [dict get [kearc::measure::judge_monotonic $figures] verdict] \
         [dict get [kearc::measure::judge_step $figures] verdict]
} -result {pass {pass pass pass pass pass pass pass} pass pass}

test bench-broken {a netlist ngspice cannot run fails every judge} -body {
    set folder [kearc::run::folder measure-test-broken]
    set netlist [file join $folder broken.spice]
    kearc::run::write $netlist ".subckt kearc_bank_k1 VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS\nX1 VG OUT nokit_cap\n.ends\n"
    set figures [bench $netlist]
    file delete -force $folder
    list [expr {[llength [dict get $figures errors]] > 0}] \
         [dict get [kearc::measure::judge_cap $figures [kearc::measure::hand_cap 3064.0 41.405 {0 127}]] verdict] \
         [dict get [kearc::measure::judge_load $figures 0 41.405] verdict] \
         [dict get [kearc::measure::judge_phase $figures $codes] verdict]
} -result {1 fail fail fail}

# Write a stub ngspice that prints what a good run prints and then exits 1
proc stub_ngspice {folder} {
    set lines {}
    foreach code $::codes {
        lappend lines "cap_ff_code_$code = [expr {3064.0 + 41.405 * $code}]" "load_ff_code_$code = 100.0" "phase_code_$code = 1e-4"
    }
    lappend lines "r_vg_ohm = 2000" "r_pair_ohm_mv_500 = 3600" "r_pair_ohm_mv_900 = 31000" "r_pair_ohm_mv_1300 = 15000"
    lappend lines bank_ac_done bank_switches_done
    set script [file join $folder ngspice]
    kearc::run::write $script "#!/bin/sh\ncat <<'EOF'\n[join $lines \n]\nEOF\nexit 1\n"
    file attributes $script -permissions 0755
}

test bench-stub-exit {good figures from an ngspice that exits 1 fail every judge} -body {
    set stub [kearc::run::folder measure-test-stub]
    stub_ngspice $stub
    set path $::env(PATH)
    set ::env(PATH) $stub:$path
    try {
        set folder [kearc::run::folder measure-test-stub-run]
        kearc::measure::prepare $folder [file join $cases bank_ideal.spice] kearc_bank_k1
        kearc::measure::prepare_kit $folder {process tt passives nom temp 27} 0
        set figures [kearc::measure::run_ac $folder kearc_bank_k1 $codes 5e6]
        set switches [kearc::measure::run_switches $folder 1 74]
    } finally {
        set ::env(PATH) $path
        file delete -force $stub $folder
    }
    set hand [kearc::measure::hand_cap 3064.0 41.405 $codes]
    list [dict get $figures cap_ff_code_1] \
         [dict get [kearc::measure::judge_cap $figures $hand] verdict] \
         [lsort -unique [lmap bit {0 1 2 3 4 5 6} {dict get [kearc::measure::judge_weight $figures $bit] verdict}]] \
         [lsort -unique [lmap bit {0 1 2 3 4 5 6} {dict get [kearc::measure::judge_load $figures $bit 41.405] verdict}]] \
         [dict get [kearc::measure::judge_monotonic $figures] verdict] \
         [dict get [kearc::measure::judge_step $figures] verdict] \
         [dict get [kearc::measure::judge_phase $figures $codes] verdict] \
         [dict get [kearc::measure::judge_agreement $figures 1e-4] verdict] \
         [dict get $switches r_vg_ohm] [dict get $switches errors]
} -result {3105.405 fail fail fail fail fail fail fail 2000 {{ngspice exited with 1}}}

test switches-against-gds {the VG switch resistance at 1 mV against the device's own gds} -body {
    # The step across the switch is 1 mV at Vds near 0, where 1/gds is the
    # channel's resistance. The terminals add the kit's diffusion resistance,
    # rsh times nrd plus nrs, about 4 Ohm on a 32 um finger or 7 %, so the
    # step reads up to a tenth above 1/gds.
    set folder [kearc::run::folder measure-test-switch]
    kearc::measure::prepare_kit $folder {process tt passives nom temp 27}
    file copy -force [file join $::repository benches spiceinit] [file join $folder .spiceinit]
    set switches [kearc::measure::run_switches $folder 1 74]
    set plan [kearc::bank::plan {k 1 n_fix 74 bits 7 name bank}]
    set finger [expr {[dict get $plan switches 6 w_vg] / [dict get $plan switches 6 n_vg]}]
    set deck [join [list "* gds of the VG switch finger" ".include kit.spice" \
        "Xvg xa on vga vss sky130_fd_pr__nfet_01v8 w=$finger l=0.15" \
        "Vxa xa 0 dc 0.65" "Vvga vga 0 dc 0.65" "Von on 0 dc 1.8" "Vss vss 0 dc 0" \
        ".control" "set num_threads=1" "op" "let r = 1/@m.xvg.msky130_fd_pr__nfet_01v8\[gds\]" \
        "echo \"r_gds_ohm = \$&r\"" "echo gds_done" "quit 0" ".endc" ".end"] \n]
    kearc::run::write [file join $folder gds.spice] $deck
    set run [kearc::measure::ngspice $folder gds.spice]
    set gds [kearc::measure::parse [dict get $run output] gds_done]
    file delete -force $folder
    set unit [expr {[dict get $gds r_gds_ohm] * $finger / $kearc::bank::vg_width}]
    set r_vg [dict get $switches r_vg_ohm]
    puts [format "  VG switch of one unit: %.1f Ohm from the 1 mV step, %.1f Ohm from gds" $r_vg $unit]
    list [dict get $switches errors] [dict get $gds errors] [expr {$r_vg > $unit && $r_vg < 1.1 * $unit}] \
         [lmap level {500 900 1300} {expr {[dict get $switches r_pair_ohm_mv_$level] > 0}}]
} -result {{} {} 1 {1 1 1}}

test largest-both-orders {the reading of largest magnitude wins in either order, with its sign} -body {
    list [kearc::measure::largest {0 1.5 1 -2.5}] [kearc::measure::largest {1 -2.5 0 1.5}] \
         [kearc::measure::largest {}]
} -result {{-2.5 1} {-2.5 1} {{} {}}}

# Finished decks
puts "measure: finished decks"
set deck_output "Warning: singular matrix:  check node x1\nvalue = 1.0\ndeck_done"

test finished-gmin-warning {a singular-matrix warning of gmin stepping leaves no problem} -body {
    lassign [kearc::measure::finished [dict create code 0 output $deck_output] test deck_done deck "kearc test"] figures problems
    list [dict get $figures value] $problems
} -result {1.0 {}}

test finished-complaint {a line of the deck's own complaint is a problem} -body {
    lindex [kearc::measure::finished [dict create code 0 output "deck: no crossing\n$deck_output"] test deck_done deck "kearc test"] 1
} -result {{deck: no crossing}}

test finished-aborted {an aborted simulation after the warning is a problem} -body {
    lindex [kearc::measure::finished [dict create code 0 output "$deck_output\nop simulation(s) aborted"] test deck_done deck "kearc test"] 1
} -result {{ngspice: op simulation(s) aborted}}

test finished-exit {a non-zero exit is a problem} -body {
    lindex [kearc::measure::finished [dict create code 1 output $deck_output] test deck_done deck "kearc test"] 1
} -result {{ngspice exited with 1}}

test finished-no-output {a result without output fails} -body {
    kearc::measure::finished [dict create code 0] test deck_done deck "kearc test"
} -returnCodes error -result {kearc test: test: the result has no output}

cleanupTests
