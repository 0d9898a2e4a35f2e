# Bank measurements

source [file join [file dirname [info script]] common.tcl]
configure -verbose {start pass skip error}

set cases [file join $::repository tests cases]
set faults [file join $::repository tests faults]

# Figures of codes 0 and 1 with given errors in percent against 1000 fF
proc cap_figures {first second} {
    dict create cap_ff_code_0 [expr {1000.0 * (1 + $first / 100.0)}] \
        cap_ff_code_1 [expr {1000.0 * (1 + $second / 100.0)}] errors {}
}

# Load figures with the given shares in percent of a 40 fF unit at each code
proc load_figures {shares} {
    set figures [dict create load_ff_code_127 100.0 errors {}]
    dict for {code share} $shares {
        dict set figures load_ff_code_$code [expr {100.0 + (127 - $code) * 40.0 * $share / 100.0}]
    }
    return $figures
}

# Switch time constant in ps that lowers the reading by the given percent at 1 MHz
proc tau_for {error} {
    set e [expr {$error / 100.0}]
    return [expr {sqrt($e / (1 - $e)) / (2 * acos(-1) * 1e6) * 1e12}]
}

# Figures whose switch time constant equals the given one at each code
proc tau_figures {taus} {
    set figures [dict create errors {}]
    dict for {code tau} $taus {
        dict set figures cap_ff_code_$code [expr {$code * 40.0}]
        dict set figures tau_ps_code_$code $tau
    }
    return $figures
}

# Summarise a verdict as {verdict worst at}
proc brief {result} {
    set worst [dict get $result worst]
    if {[string is double -strict $worst]} {
        set worst [format %.3f $worst]
    }
    list [dict get $result verdict] $worst [dict get $result at]
}

# Run the AC bench on a netlist in a fresh folder
proc bench {netlist {kit 0}} {
    set folder [kearc::run::folder measure-test]
    puts "  running the AC bench on [file tail $netlist] in $folder"
    kearc::measure::prepare $folder $netlist $kit
    set figures [kearc::measure::run_ac $folder]
    file delete -force $folder
    return $figures
}

# Capacitance judge
set hand {0 1000.0 1 1000.0}

test cap-inside-high {+1.9 % passes} -body {
    brief [kearc::measure::judge_cap [cap_figures 1.9 0] $hand]
} -result {pass 1.900 0}

test cap-past-high {+2.1 % fails} -body {
    brief [kearc::measure::judge_cap [cap_figures 2.1 0] $hand]
} -result {fail 2.100 0}

test cap-inside-low {-1.9 % passes} -body {
    brief [kearc::measure::judge_cap [cap_figures 0 -1.9] $hand]
} -result {pass -1.900 1}

test cap-past-low {-2.1 % fails} -body {
    brief [kearc::measure::judge_cap [cap_figures 0 -2.1] $hand]
} -result {fail -2.100 1}

test cap-worst-first {the larger error wins when it comes first} -body {
    list [brief [kearc::measure::judge_cap [cap_figures -1.5 1.0] $hand]] \
         [brief [kearc::measure::judge_cap [cap_figures 2.5 1.0] $hand]]
} -result {{pass -1.500 0} {fail 2.500 0}}

test cap-worst-last {the larger error wins when it comes last} -body {
    list [brief [kearc::measure::judge_cap [cap_figures 1.0 -1.5] $hand]] \
         [brief [kearc::measure::judge_cap [cap_figures 1.0 2.5] $hand]]
} -result {{pass -1.500 1} {fail 2.500 1}}

test cap-missing-code {a missing code fails} -body {
    set figures [cap_figures 0 0]
    dict unset figures cap_ff_code_1
    set result [kearc::measure::judge_cap $figures $hand]
    list [brief $result] [dict get $result problems]
} -result {{fail 0.000 0} {{cap_ff_code_1 is missing}}}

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

test cap-hand {hand values are k (n_fix + code) C_u} -body {
    kearc::measure::hand_cap 2 74 10.0 {0 127}
} -result {0 1480.0 127 4020.0}

# Load judge
test load-inside {a share of 4.9 % passes} -body {
    list [brief [kearc::measure::judge_load [load_figures {0 4.9}] 40.0 {0 127}]] \
         [brief [kearc::measure::judge_load [load_figures {0 -4.9}] 40.0 {0 127}]]
} -result {{pass 4.900 0} {pass -4.900 0}}

test load-past {a share of 5.1 % fails} -body {
    list [brief [kearc::measure::judge_load [load_figures {0 5.1}] 40.0 {0 127}]] \
         [brief [kearc::measure::judge_load [load_figures {0 -5.1}] 40.0 {0 127}]]
} -result {{fail 5.100 0} {fail -5.100 0}}

test load-worst-first {the larger share wins when it comes first} -body {
    list [brief [kearc::measure::judge_load [load_figures {0 4.0 63 2.0}] 40.0 {0 63 127}]] \
         [brief [kearc::measure::judge_load [load_figures {0 6.0 63 2.0}] 40.0 {0 63 127}]]
} -result {{pass 4.000 0} {fail 6.000 0}}

test load-worst-last {the larger share wins when it comes last} -body {
    list [brief [kearc::measure::judge_load [load_figures {0 2.0 63 4.0}] 40.0 {0 63 127}]] \
         [brief [kearc::measure::judge_load [load_figures {0 2.0 63 6.0}] 40.0 {0 63 127}]]
} -result {{pass 4.000 63} {fail 6.000 63}}

test load-missing {a missing code or reference fails} -body {
    set figures [load_figures {0 1.0 63 1.0}]
    set without_code [dict remove $figures load_ff_code_63]
    set without_top [dict remove $figures load_ff_code_127]
    list [dict get [kearc::measure::judge_load $without_code 40.0 {0 63 127}] verdict] \
         [dict get [kearc::measure::judge_load $without_top 40.0 {0 63 127}] verdict]
} -result {fail fail}

test load-garbled {a garbled number fails} -body {
    set results {}
    foreach key {load_ff_code_0 load_ff_code_127} {
        set figures [load_figures {0 1.0}]
        dict set figures $key 1.2.3
        lappend results [dict get [kearc::measure::judge_load $figures 40.0 {0 127}] verdict]
    }
    set figures [load_figures {0 1.0}]
    lappend results [dict get [kearc::measure::judge_load $figures nokit {0 127}] verdict]
} -result {fail fail fail}

test load-ngspice-error {an ngspice error fails} -body {
    set figures [load_figures {0 1.0}]
    dict set figures errors {{ngspice exited with 1}}
    dict get [kearc::measure::judge_load $figures 40.0 {0 127}] verdict
} -result fail

# Switch time constant judge
test tau-inside {a time constant that lowers the reading by 0.099 % passes} -body {
    set tau [tau_for 0.099]
    set result [kearc::measure::judge_tau [tau_figures [list 1 $tau]] 40.0 {0 1}]
    list [dict get $result verdict] [expr {abs([dict get $result worst] - $tau) < 1e-6}]
} -result {pass 1}

test tau-past {a time constant that lowers the reading by 0.101 % fails} -body {
    dict get [kearc::measure::judge_tau [tau_figures [list 1 [tau_for 0.101]]] 40.0 {0 1}] verdict
} -result fail

test tau-worst-both-orders {the longer time constant wins in either order} -body {
    set short [tau_for 0.05]
    set long [tau_for 0.2]
    set first [kearc::measure::judge_tau [tau_figures [list 1 $long 63 $short]] 40.0 {1 63}]
    set last [kearc::measure::judge_tau [tau_figures [list 1 $short 63 $long]] 40.0 {1 63}]
    list [dict get $first verdict] [dict get $first at] [dict get $last verdict] [dict get $last at]
} -result {fail 1 fail 63}

test tau-missing-garbled {a missing or garbled time constant fails} -body {
    set figures [tau_figures {1 100.0 63 100.0}]
    list [dict get [kearc::measure::judge_tau [dict remove $figures tau_ps_code_63] 40.0 {1 63}] verdict] \
         [dict get [kearc::measure::judge_tau [dict replace $figures tau_ps_code_63 x] 40.0 {1 63}] verdict]
} -result {fail fail}

# Helpers of the start-time fit
test median-orders {the median does not depend on the order} -body {
    list [kearc::measure::median {3.0 1.0 2.0}] [kearc::measure::median {1.0 2.0 3.0}] \
         [kearc::measure::median {2.0 3.0 1.0 4.0}]
} -result {2.0 2.0 2.5}

test median-garbled {a garbled or empty list fails} -body {
    list [catch {kearc::measure::median {1.0 two 3.0}}] [catch {kearc::measure::median {}}]
} -result {1 1}

test fit-exact {the fit recovers a power law in either order} -body {
    set points {{100 2000.0} {200 5656.854249} {400 16000.0}}
    set forward [kearc::measure::fit_power $points]
    set backward [kearc::measure::fit_power [lreverse $points]]
    list [format %.4f [dict get $forward a]] [format %.4f [dict get $forward b]] \
         [format %.4f [dict get $backward a]] [format %.4f [dict get $backward b]] \
         [format %.1f [kearc::measure::extrapolate $forward 800]]
} -result {2.0000 1.5000 2.0000 1.5000 45254.8}

test fit-garbled {garbled, non-positive or single counts fail} -body {
    list [catch {kearc::measure::fit_power {{100 1.0} {200 x}}}] \
         [catch {kearc::measure::fit_power {{100 1.0} {200 -0.5}}}] \
         [catch {kearc::measure::fit_power {{100 1.0} {100 2.0}}}] \
         [catch {kearc::measure::fit_power {{100 1.0 3} {200 2.0}}}]
} -result {1 1 1 1}

# Parsing of ngspice output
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

# Netlist checks
test header-ports {the stand-ins have the bank's ports in order} -body {
    list [kearc::measure::check_header [kearc::slurp [file join $cases bank_ideal.spice]]] \
         [kearc::measure::check_header [kearc::slurp [file join $cases bank_kit.spice]]]
} -result {kearc_bank_k1 kearc_bank_k1}

test header-continued {ports on continuation lines are read} -body {
    kearc::measure::check_header ".subckt kearc_bank_k1 VG OUT B0 B1 B2 B3 B4\n+ B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6\n+ VDD VSS\n.ends\n"
} -result kearc_bank_k1

test header-wrong {swapped ports or a missing cell fail} -body {
    list [catch {kearc::measure::check_header ".subckt kearc_bank_k1 OUT VG B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS\n.ends\n"}] \
         [catch {kearc::measure::check_header ".subckt kearc_bank_k2 VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS\n.ends\n"}]
} -result {1 1}

test count-devices {device lines are counted with their continuations} -body {
    kearc::measure::count_devices ".subckt a A B\nX1 A B sky130_fd_pr__cap_mim_m3_1\n+ w=4.4 l=4.4\nC1 A 0 1f\n* note\nX2 A\n+ B own_cell\n.ends\n"
} -result {devices 3 kit 1 fet 0 res 0 mim 1 other 2}

test count-kinds {transistors, resistor units and MiM units are counted apart} -body {
    kearc::measure::count_devices [join {
        "X0 x B OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"
        "X1 x B VG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        "X2 B A VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.4"
        "X3 x OUT sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4.4"
        "X4 A VSS sky130_fd_pr__diode_pw2nd_05v5 area=1"
        "Cw0 A B 1f"
    } \n]
} -result {devices 6 kit 5 fet 2 res 1 mim 1 other 1}

test header-cell {the stand-ins of the start cells have their ports in order} -body {
    list [kearc::measure::check_header [kearc::slurp [file join $cases switched_ideal.spice]] \
              kearc_cap_switched {VG OUT B BN VDD VSS}] \
         [kearc::measure::check_header [kearc::slurp [file join $cases resistor_ideal.spice]] \
              kearc_res_unit {A B VSS}] \
         [catch {kearc::measure::check_header ".subckt kearc_res_unit B A VSS\n.ends\n" kearc_res_unit {A B VSS}}]
} -result {kearc_cap_switched kearc_res_unit 1}

test prepare-cell {a start cell must be the right cell and hold its kind} -body {
    set folder [kearc::run::folder measure-test-cell]
    set good [kearc::measure::prepare_cell $folder switched [file join $::repository cells kearc_cap_switched.spice]]
    set results [list [dict get $good fet] [file exists [file join $folder switched.spice]]]
    lappend results [catch {kearc::measure::prepare_cell $folder switched [file join $cases switched_ideal.spice]} message] \
        [regexp {holds no transistors} $message] \
        [catch {kearc::measure::prepare_cell $folder switched [file join $cases resistor_ideal.spice]}] \
        [catch {kearc::measure::prepare_cell $folder switched [file join $folder nokit.spice]}]
    file delete -force $folder
    set results
} -result {3 1 1 1 1 1}

# Deck copies
test copies-lines {banks and switched units sit in parallel, resistor units in strings of ten} -body {
    set bank [split [string trim [kearc::measure::copies_text bank 2]] \n]
    set switched [split [string trim [kearc::measure::copies_text switched 3]] \n]
    set resistor [split [string trim [kearc::measure::copies_text resistor 20]] \n]
    list [llength $bank] [lindex $bank end] [llength $switched] [lindex $switched 1] \
         [llength $resistor] [lindex $resistor 1] [lindex $resistor 10] [lindex $resistor 11] \
         [string trim [kearc::measure::copies_text switched 0]]
} -result {3 {Xbank2 vg out b0 b1 b2 b3 b4 b5 b6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 vdd vss kearc_bank_k1} 4 {Xs1 vg out b bn vdd vss kearc_cap_switched} 21 {Xr1_1 a r1_1 vss kearc_res_unit} {Xr1_10 r1_9 b vss kearc_res_unit} {Xr2_1 a r2_1 vss kearc_res_unit} {* 0 copies of kearc_cap_switched}}

test copies-bad {broken strings, unknown decks and garbled counts fail} -body {
    list [catch {kearc::measure::copies_text resistor 15}] [catch {kearc::measure::copies_text nokit 2}] \
         [catch {kearc::measure::copies_text switched -1}] [catch {kearc::measure::copies_text switched 2x}]
} -result {1 1 1 1}

# Rest of the filter
test rest-split {the rest of the filter splits into transistors and resistor units} -body {
    list [kearc::measure::rest_devices] \
         [kearc::measure::rest_devices {{"a" 1 2 3 "first"} {"b" 10 0 0 "second"}}] \
         [kearc::measure::filter_devices {devices 402 kit 249 fet 23 res 0 mim 226 other 153} 10 {fet 760 res 490 mim 0}]
} -result {{fet 880 res 490 mim 0} {fet 11 res 2 mim 3} {fet 990 res 490 mim 2260}}

test rest-garbled {a garbled part of the rest fails} -body {
    list [catch {kearc::measure::rest_devices {{"a" 1 2 3}}}] \
         [catch {kearc::measure::rest_devices {{"a" 1 x 3 "first"}}}] \
         [catch {kearc::measure::rest_devices {{"a" 1 -2 3 "first"}}}]
} -result {1 1 1}

# Fit of each kind above the models alone
set base {5.0 {5.0 5.1 4.9}}

# Rows {count median readings} of exactly t = 5 s + 0.002 s N^1.5, each spread over 0.2 s
proc exact_rows {counts} {
    set rows {}
    foreach n $counts {
        set t [expr {5.0 + 0.002 * pow($n, 1.5)}]
        lappend rows [list $n $t [list $t [expr {$t + 0.1}] [expr {$t - 0.1}]]]
    }
    return $rows
}

# Summarise a fit as {a b growth spread resolved flat}
proc fit_brief {fit} {
    set law [dict get $fit law]
    list [kearc::measure::shown [kearc::measure::law_value $law a] %.4g] \
         [kearc::measure::shown [kearc::measure::law_value $law b] %.4f] \
         [format %.3f [dict get $fit growth]] [format %.3f [dict get $fit spread]] \
         [dict get $fit resolved] [dict get $fit flat]
}

test kind-exact {the law of a kind's added time is recovered in either order} -body {
    list [fit_brief [kearc::measure::fit_kind $base [exact_rows {100 200 400}]]] \
         [fit_brief [kearc::measure::fit_kind $base [lreverse [exact_rows {100 200 400}]]]]
} -result {{0.002 1.5000 16.000 0.200 1 {}} {0.002 1.5000 16.000 0.200 1 {}}}

test kind-largest-orders {the growth is the largest deck's, in either order} -body {
    set rows {{100 8.0 {8.0}} {400 7.0 {7.0}} {200 9.0 {9.0}}}
    list [format %.3f [dict get [kearc::measure::fit_kind {5.0 {5.0}} $rows] growth]] \
         [format %.3f [dict get [kearc::measure::fit_kind {5.0 {5.0}} [lreverse $rows]] growth]]
} -result {2.000 2.000}

test kind-spread-orders {the widest spread of any deck counts, in either order} -body {
    set rows {{100 7.0 {7.0 8.5 6.9}} {200 9.0 {9.0 9.1}}}
    list [format %.2f [dict get [kearc::measure::fit_kind {5.0 {5.0 5.2}} $rows] spread]] \
         [format %.2f [dict get [kearc::measure::fit_kind {5.0 {5.0 5.2}} [lreverse $rows]] spread]] \
         [format %.2f [dict get [kearc::measure::fit_kind {5.0 {4.0 5.0 6.5}} $rows] spread]]
} -result {1.60 1.60 2.50}

test kind-just-past {growth just above the spread resolves, just below does not} -body {
    list [dict get [kearc::measure::fit_kind {5.0 {5.0 5.5}} {{100 5.3 {5.3}} {200 5.51 {5.51}}}] resolved] \
         [dict get [kearc::measure::fit_kind {5.0 {5.0 5.5}} {{100 5.3 {5.3}} {200 5.49 {5.49}}}] resolved]
} -result {1 0}

test kind-flat {decks no slower than the models alone leave the law or unresolve it} -body {
    list [fit_brief [kearc::measure::fit_kind {5.0 {5.0}} {{100 4.9 {4.9}} {200 6.0 {6.0}} {400 9.0 {9.0}}}]] \
         [fit_brief [kearc::measure::fit_kind {5.0 {5.0}} {{100 4.9 {4.9}} {200 5.0 {5.0}} {400 9.0 {9.0}}}]]
} -result {{2.5e-05 2.0000 4.000 0.000 0 100} {none none 4.000 0.000 0 {100 200}}}

test kind-falls {a law that falls with size is not resolved} -body {
    fit_brief [kearc::measure::fit_kind {5.0 {5.0}} {{100 8.0 {8.0}} {200 7.0 {7.0}}}]
} -result {44.37 -0.5850 2.000 0.000 0 {}}

test kind-garbled {missing or garbled readings fail} -body {
    set good {{100 7.0 {7.0}} {200 8.0 {8.0}}}
    list [catch {kearc::measure::fit_kind {5.0} $good}] \
         [catch {kearc::measure::fit_kind {x {5.0}} $good}] \
         [catch {kearc::measure::fit_kind {5.0 {}} $good}] \
         [catch {kearc::measure::fit_kind $base {{100 nan {7.0}} {200 8.0 {8.0}}}}] \
         [catch {kearc::measure::fit_kind $base {{100 7.0 {7.0 7,1}} {200 8.0 {8.0}}}}] \
         [catch {kearc::measure::fit_kind $base {{100 7.0 {}} {200 8.0 {8.0}}}}] \
         [catch {kearc::measure::fit_kind $base {{100 -7.0 {-7.0}} {200 8.0 {8.0}}}}] \
         [catch {kearc::measure::fit_kind $base {{100 7.0 {7.0}}}}] \
         [catch {kearc::measure::fit_kind $base {{100 7.0 {7.0}} {100 8.0 {8.0}}}}] \
         [catch {kearc::measure::fit_kind $base {{0 7.0 {7.0}} {200 8.0 {8.0}}}}] \
         [catch {kearc::measure::fit_kind $base {{100 7.0} {200 8.0 {8.0}}}}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

# Added time of a kind at the filter's count
test added-law {the law gives the added time within, beyond and below the decks} -body {
    set fit [kearc::measure::fit_kind $base [exact_rows {100 200 400}]]
    set results {}
    foreach count {300 800 50} {
        set part [kearc::measure::added_time $fit $count]
        lappend results [format %.4f [dict get $part seconds]] [dict get $part basis] [dict get $part position]
    }
    set results
} -result {10.3923 law within 45.2548 law beyond 0.7071 law below}

test added-floor-orders {a slower deck at or below the count lifts the law, in either order} -body {
    set results {}
    foreach points {{{100 3.0} {200 1.0} {400 9.0}} {{400 9.0} {200 1.0} {100 3.0}}
                    {{100 1.0} {200 3.0} {400 9.0}} {{400 9.0} {200 3.0} {100 1.0}}} {
        set part [kearc::measure::added_time [dict create law {a 0.001 b 1.0} points $points] 300]
        lappend results [list [dict get $part seconds] [dict get $part basis] [dict get $part at]]
    }
    set results
} -result {{3.0 below 100} {3.0 below 100} {3.0 below 200} {3.0 below 200}}

test added-no-law {without a law the next deck up, or beyond the decks the slowest below, gives the time} -body {
    set fit [dict create law {} points {{100 -0.5} {200 0.3}}]
    set results {}
    foreach count {50 150 250 0} {
        set part [kearc::measure::added_time $fit $count]
        lappend results [dict get $part seconds] [dict get $part basis]
    }
    set results
} -result {0.0 none 0.3 above 0.3 below 0.0 none}

test added-falling {a law that falls with size is not used} -body {
    set part [kearc::measure::added_time [dict create law {a 10.0 b -0.5} points {{100 1.0} {200 0.5}}] 400]
    list [dict get $part seconds] [dict get $part basis] [dict get $part law]
} -result {1.0 below {}}

test added-bounds-orders {without a law the larger of the bounds from above and below stands, in either order} -body {
    set results {}
    foreach points {{{100 1.0} {400 6.0}} {{400 6.0} {100 1.0}} {{100 3.0} {200 1.0}} {{200 1.0} {100 3.0}}} {
        set part [kearc::measure::added_time [dict create law {} points $points] 150]
        lappend results [list [dict get $part seconds] [dict get $part basis] [dict get $part at]]
    }
    set results
} -result {{6.0 above 400} {6.0 above 400} {3.0 below 100} {3.0 below 100}}

test added-garbled {a garbled count or a fit without decks fails} -body {
    set fit [dict create law {a 0.001 b 1.0} points {{100 1.0} {200 2.0}}]
    list [catch {kearc::measure::added_time $fit x}] [catch {kearc::measure::added_time $fit -1}] \
         [catch {kearc::measure::added_time $fit 1.5}] [catch {kearc::measure::added_time $fit {}}] \
         [catch {kearc::measure::added_time [dict create law {} points {}] 100}]
} -result {1 1 1 1 1}

# Start time of the whole filter
proc made_up_fits {} {
    dict create \
        fet [kearc::measure::fit_kind $::base [exact_rows {100 200 400}]] \
        res [kearc::measure::fit_kind {5.0 {5.0}} {{1000 6.0 {6.0}} {2000 7.0 {7.0}}}] \
        mim [kearc::measure::fit_kind {5.0 {5.0}} {{226 5.1 {5.1}} {452 4.9 {4.9}} {904 5.4 {5.4}}}]
}

test filter-sum {the filter's start is the models alone and each kind's added time} -body {
    set estimate [kearc::measure::filter_time 5.0 [made_up_fits] {fet 300 res 500 mim 1000}]
    list [format %.4f [dict get $estimate seconds]] [dict get $estimate basis] [dict get $estimate unresolved] \
         [format %.4f [dict get $estimate added mim seconds]] [dict get $estimate added res basis]
} -result {16.3348 {not resolved} mim 0.4425 law}

test filter-resolved {kinds that the filter lacks do not unresolve it} -body {
    set estimate [kearc::measure::filter_time 5.0 [made_up_fits] {fet 300 res 500 mim 0}]
    list [format %.4f [dict get $estimate seconds]] [dict get $estimate basis]
} -result {15.8923 resolved}

test filter-missing {a kind without decks or a garbled models-only time fails} -body {
    set fits [dict remove [made_up_fits] res]
    list [catch {kearc::measure::filter_time 5.0 $fits {fet 300 res 500 mim 0}}] \
         [catch {kearc::measure::filter_time x [made_up_fits] {fet 300 res 500 mim 0}}] \
         [catch {kearc::measure::filter_time 0 [made_up_fits] {fet 300 res 500 mim 0}}]
} -result {1 1 1}

test weak-reasons {each reason a kind is not resolved is named} -body {
    set none [kearc::measure::fit_kind {5.0 {5.0}} {{100 4.9 {4.9}} {200 5.0 {5.0}}}]
    set noisy [kearc::measure::fit_kind {5.0 {4.0 6.0}} {{100 5.5 {5.5}} {200 6.0 {6.0}}}]
    set falling [kearc::measure::fit_kind {5.0 {5.0}} {{100 8.0 {8.0}} {200 7.0 {7.0}}}]
    set good [kearc::measure::fit_kind $base [exact_rows {100 200 400}]]
    list [regexp {^not resolved\. The decks of 100 and 200 resistor units were not slower than the models alone, so no law was fitted\.} \
              [kearc::measure::weak_points res $none [kearc::measure::added_time $none 150] 150]] \
         [regexp {^not resolved\. The largest deck reads \+1\.00 s above the models alone, within the 2\.00 s over which one deck's readings spread\. Two decks fix the law exactly, so its shape is not tested\. The filter's 1 transistor lies below} \
              [kearc::measure::weak_points fet $noisy [kearc::measure::added_time $noisy 1] 1]] \
         [regexp {^not resolved\. The law falls with size and is not used\. The filter's 300 MiM units lie beyond the largest deck's 200, 1\.5 times out\.$} \
              [kearc::measure::weak_points mim $falling [kearc::measure::added_time $falling 300] 300]] \
         [regexp {^resolved, as the largest deck reads \+16\.00 s} [kearc::measure::weak_points fet $good [kearc::measure::added_time $good 300] 300]]
} -result {1 1 1 1}

# Start-time page
set counts {
    bank     {devices 402 kit 249 fet 23 res 0 mim 226 other 153}
    switched {devices 24 kit 4 fet 3 res 0 mim 1 other 20}
    resistor {devices 4 kit 1 fet 0 res 1 mim 0 other 3}
}
set netlists {bank bank.spice switched switched.spice resistor resistor.spice}

# Decks of the page tests, apart from the project's choice of copies
set page_decks {
    switched {cell kearc_cap_switched kind fet copies {100 200 400} ports {VG OUT B BN VDD VSS}}
    resistor {cell kearc_res_unit kind res copies {1000 2000 4000} ports {A B VSS}}
    bank     {cell kearc_bank_k1 kind mim copies {1 2 4}}
}

# Timing of made-up decks whose medians are given per deck
proc page_timing {medians} {
    set rows [list {bank 0 0 0 5.0 {5.0 5.1 4.9}}]
    set fits [dict create]
    dict for {deck entry} $::page_decks {
        set kind [dict get $entry kind]
        set points {}
        foreach copies [dict get $entry copies] middle [dict get $medians $deck] {
            set fitted [expr {$copies * [dict get $::counts $deck $kind]}]
            set values [list $middle [expr {$middle + 0.1}] [expr {$middle - 0.1}]]
            lappend rows [list $deck $copies $fitted [expr {$copies * [dict get $::counts $deck devices]}] $middle $values]
            lappend points [list $fitted $middle $values]
        }
        dict set fits $kind [kearc::measure::fit_kind {5.0 {5.0 5.1 4.9}} $points]
    }
    set filter {fet 1110 res 490 mim 2260}
    set estimate [kearc::measure::filter_time 5.0 $fits $filter]
    dict merge $estimate [dict create rows $rows fits $fits base 5.0 rest $kearc::measure::rest filter $filter \
        cores 8 budget [expr {120 * [dict get $estimate seconds] / 8}]]
}

# Write a page from made-up decks and return its text
proc page_text {medians} {
    set folder [kearc::run::folder measure-test-page]
    set path [file join $folder start_time.md]
    set decks $kearc::measure::decks
    set kearc::measure::decks $::page_decks
    try {
        kearc::measure::write_page $path $::netlists "tclsh benches/bank_measure.tcl bank.spice" $::counts [page_timing $medians]
    } finally {
        set kearc::measure::decks $decks
    }
    set text [kearc::slurp $path]
    file delete -force $folder
    return $text
}

test page-resolved {the page carries the decks, the laws, the filter by kind and the budget} -body {
    set text [page_text {bank {5.5 6.0 7.0} switched {7.0 10.656854 21.0} resistor {6.0 7.0 9.0}}]
    list [regexp {\| 400 switched units \| 1200 transistors \| 9600 \| 21.00 \| \+16.00 \| 21.00, 21.10, 20.90 \|} $text] \
         [regexp {\| transistors \| 100, 200 and 400 switched units \| 0.0003849 \| 1.500 \| \+16.00 \| 0.20 \| resolved \|} $text] \
         [regexp {\| whole filter \| 1110 \| 490 \| 2260 \| \|} $text] \
         [regexp {\| legs \| 280 \| 0 \| 0 \| estimated, } $text] \
         [regexp {\| transistors \| 1110 \| 14.23 \| the law, within the decks \|} $text] \
         [regexp {Every kind's growth is resolved} $text] \
         [regexp {has 8 cores} $text] [regexp {minutes of the 60 minutes} $text]
} -result {1 1 1 1 1 1 1 1}

test page-weak {the page says plainly where the fit is weak} -body {
    set text [page_text {bank {5.1 4.9 5.4} switched {7.0 10.656854 21.0} resistor {6.0 7.0 9.0}}]
    list [regexp {MiM units \| 1, 2 and 4 banks \| [^|]+ \| [^|]+ \| \+0.40 \| 0.20 \| not resolved \|} $text] \
         [regexp {The deck of 452 MiM units was not slower than the models alone, so the law rests on the others} $text] \
         [regexp {The filter's 2260 MiM units lie beyond the largest deck's 904, 2.5 times out} $text] \
         [regexp {The filter's 490 resistor units lie below the smallest deck's 1000} $text] \
         [regexp {growth of the MiM units is not resolved, so the figure is rough} $text]
} -result {1 1 1 1 1}

# Benches on the stand-ins
test bench-ideal-cap {the bench reads the known capacitance of the ideal stand-in} -body {
    set figures [bench [file join $cases bank_ideal.spice]]

    # Hand values: 41.405 fF units, 74 fixed and the code switched
    set misses {}
    foreach code {0 1 63 64 127} {
        set known [expr {(74 + $code) * 41.405}]
        set value [dict get $figures cap_ff_code_$code]
        if {abs($value - $known) > 1e-4 * $known} {
            lappend misses "code $code: $value against $known"
        }
    }
    list $misses [dict get $figures errors]
} -result {{} {}}

test bench-ideal-load {off units of the ideal stand-in load OUT by nothing} -body {
    set figures [bench [file join $cases bank_ideal.spice]]
    set result [kearc::measure::judge_load $figures 41.405 {0 1 63 64 127}]
    list [dict get $result verdict] [expr {abs([dict get $result worst]) < 0.01}]
} -result {pass 1}

test bench-fault-vss {off plates at VSS read as a whole unit each} -body {
    set folder [kearc::run::folder measure-test-fault]
    file copy [file join $cases bank_ideal.spice] [file join $folder bank_ideal.spice]
    exec patch -s -d $folder bank_ideal.spice [file join $faults bank_off_to_vss.patch]
    set figures [bench [file join $folder bank_ideal.spice]]
    file delete -force $folder
    set result [kearc::measure::judge_load $figures 41.405 {0 1 63 64 127}]
    list [dict get $result verdict] [expr {abs([dict get $result worst] - 100.0) < 0.1}]
} -result {fail 1}

test bench-kit {the kit stand-in meets both limits} -body {
    set figures [bench [file join $cases bank_kit.spice] 1]
    set expected [kearc::measure::hand_cap 1 74 41.405 {0 1 63 64 127}]
    list [dict get [kearc::measure::judge_cap $figures $expected] verdict] \
         [dict get [kearc::measure::judge_load $figures 41.405 {0 1 63 64 127}] verdict] \
         [dict get [kearc::measure::judge_tau $figures 41.405 {0 1 63 64 127}] verdict]
} -result {pass pass pass}

test bench-broken {a netlist ngspice cannot run fails every judge} -body {
    set folder [kearc::run::folder measure-test-broken]
    set netlist [file join $folder broken.spice]
    kearc::run::write $netlist ".subckt kearc_bank_k1 VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS\nX1 VG OUT nokit_cap\n.ends\n"
    set figures [bench $netlist]
    file delete -force $folder
    list [expr {[llength [dict get $figures errors]] > 0}] \
         [dict get [kearc::measure::judge_cap $figures [kearc::measure::hand_cap 1 74 41.405 {0 127}]] verdict] \
         [dict get [kearc::measure::judge_load $figures 41.405 {0 127}] verdict]
} -result {1 fail fail}

test start-ideal {a start of two ideal banks is timed} -body {
    set folder [kearc::run::folder measure-test-start]
    kearc::measure::prepare $folder [file join $cases bank_ideal.spice] 0
    set seconds [kearc::measure::run_start $folder bank 2]
    file delete -force $folder
    expr {$seconds > 0}
} -result 1

test start-cells-ideal {starts of ideal switched units and resistor strings are timed} -body {
    set folder [kearc::run::folder measure-test-start-cells]
    kearc::measure::prepare $folder [file join $cases bank_ideal.spice] 0
    file copy [file join $cases switched_ideal.spice] [file join $folder switched.spice]
    file copy [file join $cases resistor_ideal.spice] [file join $folder resistor.spice]
    set switched [kearc::measure::run_start $folder switched 3]
    set resistor [kearc::measure::run_start $folder resistor 20]
    file delete -force $folder
    list [expr {$switched > 0}] [expr {$resistor > 0}]
} -result {1 1}

test start-probe-wrong {a deck whose operating point misses its probe fails} -body {
    set folder [kearc::run::folder measure-test-start-probe]
    kearc::measure::prepare $folder [file join $cases bank_ideal.spice] 0
    kearc::run::write [file join $folder switched.spice] ".subckt kearc_cap_switched VG OUT B BN VDD VSS\nC1 X OUT 41.405f\nRon X OUT 1k\n.ends\n"
    set status [catch {kearc::measure::run_start $folder switched 2} message]
    file delete -force $folder
    list $status [regexp {puts xs1.x at 0.9 V, not 0.65 V} $message]
} -result {1 1}

test start-broken {a start that fails raises an error} -body {
    set folder [kearc::run::folder measure-test-start-broken]
    set netlist [file join $folder broken.spice]
    kearc::run::write $netlist ".subckt kearc_bank_k1 VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS\nX1 VG OUT nokit_cap\n.ends\n"
    kearc::measure::prepare $folder $netlist 0
    set status [catch {kearc::measure::run_start $folder bank 1} message]
    file delete -force $folder
    list $status [regexp {start with 1 copies of the bank deck failed} $message]
} -result {1 1}

test largest-both-orders {the reading of largest magnitude wins in either order, with its sign} -body {
    list [kearc::measure::largest {0 1.5 1 -2.5}] [kearc::measure::largest {1 -2.5 0 1.5}] \
         [kearc::measure::largest {}]
} -result {{-2.5 1} {-2.5 1} {{} {}}}

cleanupTests
