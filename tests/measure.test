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
    list [kearc::measure::check_header [kearc::measure::slurp [file join $cases bank_ideal.spice]]] \
         [kearc::measure::check_header [kearc::measure::slurp [file join $cases bank_kit.spice]]]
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
} -result {devices 3 kit 1 mim 1 other 2}

# Choice of the filter's start time
set rows {{0 0 5.0 {5.0 5.1 4.9}} {1 400 5.5 {5.5 5.9 5.4}} {2 800 6.0 {6.0 6.1 5.9}} {4 1600 7.0 {7.0 7.1 6.9}}}

test filter-extrapolated {growing decks are extrapolated with the larger law} -body {
    set estimate [kearc::measure::filter_time $rows {a 1.0 b 0.25} {a 0.001 b 1.2} 6000]
    list [dict get $estimate basis] [format %.2f [dict get $estimate seconds]] \
         [format %.2f [dict get $estimate whole]] [format %.2f [dict get $estimate above]]
} -result {extrapolated 39.18 8.80 39.18}

test filter-flat {a law that does not grow gives way to the slowest median} -body {
    set estimate [kearc::measure::filter_time $rows {a 6.0 b -0.015} {} 6000]
    list [dict get $estimate basis] [dict get $estimate seconds] [format %.2f [dict get $estimate spread]]
} -result {{not resolved} 7.0 0.50}

test filter-noise {growth within the spread is not resolved, and the larger growing law stands} -body {
    set noisy {{0 0 5.0 {5.0 6.2 4.8}} {1 400 5.6 {5.6 5.0 6.0}} {2 800 5.4 {5.4 5.3 5.5}} {4 1600 5.8 {5.8 5.7 5.9}}}
    set estimate [kearc::measure::filter_time $noisy {a 5.0 b 0.02} {a 0.5 b 0.1} 6000]
    list [dict get $estimate basis] [format %.2f [dict get $estimate seconds]] [format %.2f [dict get $estimate growth]]
} -result {{not resolved} 6.19 0.80}

test filter-no-added {a missing second law leaves the growth unresolved} -body {
    set estimate [kearc::measure::filter_time $rows {a 1.0 b 0.25} {} 6000]
    list [dict get $estimate basis] [format %.2f [dict get $estimate seconds]] [dict get $estimate above]
} -result {{not resolved} 8.80 {}}

test filter-orders {the slowest median and the spread do not depend on the row order} -body {
    set reordered [list [lindex $rows 0] [lindex $rows 3] [lindex $rows 1] [lindex $rows 2]]
    set estimate [kearc::measure::filter_time $reordered {a 6.0 b -0.015} {} 6000]
    list [dict get $estimate seconds] [format %.2f [dict get $estimate spread]]
} -result {7.0 0.50}

# Start-time page
proc timing {fit added} {
    set estimate [kearc::measure::filter_time $::rows $fit $added 6000]
    set budget [expr {120 * [dict get $estimate seconds] / 8}]
    dict merge $estimate [dict create rows $::rows fit $fit added $added base 5.0 ratio 1.6 rest 2000 \
        filter 6000 cores 8 budget $budget]
}

test page-both-laws {the page carries the table and both laws} -body {
    set path [makeFile {} start_time_both.md]
    kearc::measure::write_page $path bank.spice "tclsh benches/bank_measure.tcl bank.spice" \
        {devices 400 kit 250 mim 226 other 150} [timing {a 1.0 b 0.25} {a 0.001 b 1.2}]
    set text [kearc::measure::slurp $path]
    list [regexp {\| 4 banks \| 1600 \| 7.00 \| 7.00, 7.10, 6.90 \|} $text] \
         [regexp {t = 5.00 s \+ 0.001 s N\^1.200} $text] [regexp {39.2 s by the second, and this page takes the larger, 39.2 s} $text] \
         [regexp {about 9.8 minutes} $text] [regexp {has 8 cores} $text]
} -result {1 1 1 1 1}

test page-flat {the page says when the readings do not resolve the growth} -body {
    set path [makeFile {} start_time_flat.md]
    kearc::measure::write_page $path bank.spice "tclsh benches/bank_measure.tcl bank.spice" \
        {devices 400 kit 250 mim 226 other 150} [timing {a 6.0 b -0.015} {}]
    set text [kearc::measure::slurp $path]
    list [regexp {could not be made} $text] [regexp {do not resolve the growth} $text] \
         [regexp {models-only deck by \+2.00 s} $text] [regexp {so 7.0 s as a rough figure} $text] \
         [regexp {about 1.8 minutes} $text]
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
    set seconds [kearc::measure::run_start $folder 2]
    file delete -force $folder
    expr {$seconds > 0}
} -result 1

test start-broken {a start that fails raises an error} -body {
    set folder [kearc::run::folder measure-test-start-broken]
    set netlist [file join $folder broken.spice]
    kearc::run::write $netlist ".subckt kearc_bank_k1 VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS\nX1 VG OUT nokit_cap\n.ends\n"
    kearc::measure::prepare $folder $netlist 0
    set status [catch {kearc::measure::run_start $folder 1} message]
    file delete -force $folder
    list $status [regexp {start with 1 copies failed} $message]
} -result {1 1}

cleanupTests
