# Op-amp sizing

source [file join [file dirname [info script]] common.tcl]

# Bad design points
puts "opamp: design points that the tables can't serve"
test opamp-vicm-headroom {a vicm past the tail's headroom names vicm and its bound} -body {
    refused {vicm 0.600 V leaves the tail [0-9]+ mV short of its 150 mV reserve .* vicm must lie at or below 0\.55[0-9] V} \
        opamp [edited_spec opamp_vicm vicm 0.60]
} -result refused

test opamp-vicm-edge {a vicm just inside the headroom is served} -body {
    kearc::opamp::serve [kearc::opamp::plan [edited_spec opamp_vicm_edge vicm 0.555]]
} -match glob -result *

test opamp-vicm-beyond-edge {a vicm just past the headroom is refused} -body {
    refused {vicm 0\.560 V leaves the tail} opamp [edited_spec opamp_vicm_past vicm 0.56]
} -result refused

# Judge the tail at a hot corner, where the physical resistors sit lower than
# the plain ones and so leave the tail the least margin.
test opamp-tail-margin-physical {at ss_rc_low_hot the least tail margin is that of the physical mode} -setup {
    set saved_corners $kearc::opamp::headroom_corners
    set kearc::opamp::headroom_corners ss_rc_low_hot
} -body {
    set plan [kearc::opamp::plan [file join $::repository specs lpf5.tcl]]
    set setting [dict get $plan setting]
    foreach mode {sim physical} {
        set r [kearc::study::resistor_factor [dict get $setting kit] [dict get $setting corners] ss_rc_low_hot $mode]
        set margin($mode) [kearc::study::headroom [dict get $plan tables input] [dict get $plan tables tail] ss_rc_low_hot \
            $r [dict get $plan instances bq2a gm] [dict get $setting spec vdd] [dict get $setting spec vicm]]
    }
    list [expr {$margin(physical) < $margin(sim) - 0.01}] [expr {abs([kearc::opamp::serve $plan] - $margin(physical)) < 1e-9}]
} -cleanup {
    set kearc::opamp::headroom_corners $saved_corners
} -result {1 1}

test opamp-tail-margin-physical-refused {a vicm that only the physical mode leaves short is refused} -setup {
    set saved_corners $kearc::opamp::headroom_corners
    set kearc::opamp::headroom_corners ss_rc_low_hot
} -body {
    set plan [kearc::opamp::plan [edited_spec opamp_physical vicm 0.81]]
    list [catch {kearc::opamp::serve $plan} message] $message
} -cleanup {
    set kearc::opamp::headroom_corners $saved_corners
} -match glob -result {1 {kearc opamp: vicm 0.810 V leaves the tail * mV short of its 150 mV reserve above saturation in * at ss_rc_low_hot/physical,*}}

test opamp-input-length {an input length that was not swept names input_length and the swept lengths} -body {
    refused {input_length 0.2 um was not swept for pfet_01v8, which has L 0.15, 0.25, 0.35, 0.5, 1.0 um} \
        opamp [edited_spec opamp_length input_length 0.2]
} -result refused

test opamp-leg-length {a leg length that was not swept names leg_length} -body {
    refused {leg_length 0.7 um was not swept for nfet_03v3_nvt, which has L 0.5, 0.9 um} \
        opamp [edited_spec opamp_leg leg_length 0.7]
} -result refused

test opamp-supply {an input gm whose tail passes the supply row names the op-amp and the limit} -body {
    refused {the op-amp [a-z0-9]+ draws [0-9.]+ mA at tt \(input gm 20\.00 mS\), past the supply row's 3\.00 mA} \
        opamp [edited_spec opamp_supply input_gm 2e-2]
} -result refused

test opamp-supply-edge {an input gm whose op-amp draws just under the supply row is served} -body {
    kearc::opamp::serve [kearc::opamp::plan [edited_spec opamp_supply_edge input_gm 16.3e-3]]
} -match glob -result *

test opamp-supply-past {an input gm whose op-amp draws just over the supply row is refused} -body {
    refused {the op-amp bq2a draws 3\.01 mA at tt \(input gm 16\.40 mS\), past the supply row's 3\.00 mA} \
        opamp [edited_spec opamp_supply_past input_gm 16.4e-3]
} -result refused

test opamp-owner-missing {an owner specification that cannot be read is named} -body {
    refused {takes its op-amp from lpf9, but .*lpf9\.tcl cannot be read} \
        opamp [edited_spec opamp_owner opamp_owner lpf9 name opamp_owner]
} -result refused

test opamp-owner-length {a checked specification with another input length is refused} -body {
    file copy -force [file join $::repository specs lpf5.tcl] [file join $::repository build test specs lpf5.tcl]
    refused {asks input_length 0.25 um, but the drawn op-amp of .*lpf5\.tcl has 0.15 um} \
        opamp [edited_spec opamp_other opamp_owner lpf5 name opamp_other input_length 0.25]
} -result refused

foreach {name pattern words} {
    no-spec {a specification file is required} {}
    missing-spec {specification '.*nothing\.tcl' cannot be read} {nothing.tcl}
    workers-zero {workers must be a whole number from 1 to 256, got '0'} {specs/lpf5.tcl workers=0}
    unknown {unknown parameter 'corner'} {specs/lpf5.tcl corner=tt}
} {
    test opamp-refuses-$name "kearc opamp refuses $name" -body {
        refused $pattern opamp {*}$words
    } -result refused
}

test opamp-table-missing {a missing gm/ID table names the file and the command that writes it} -body {
    set saved $kearc::gmid::tables
    set kearc::gmid::tables build/test/no_tables
    try {
        kearc::opamp::table input_length pfet_01v8 0.15
    } finally {
        set kearc::gmid::tables $saved
    }
} -returnCodes error -match glob -result {*no_tables/pfet_01v8_l150.tab is missing, run bin/kearc gmid first}

# Least and greatest
puts "opamp: picking the least and the greatest"
test least-both-orders {the least pair is found in either order} -body {
    list [kearc::opamp::least {{a 0.2} {b -0.1}}] [kearc::opamp::least {{b -0.1} {a 0.2}}]
} -result {{b -0.1} {b -0.1}}

test greatest-both-orders {the greatest pair is found in either order} -body {
    list [kearc::opamp::greatest {{a 2e-4} {b 3e-4}}] [kearc::opamp::greatest {{b 3e-4} {a 2e-4}}]
} -result {{b 0.0003} {b 0.0003}}

test least-empty {nothing to compare fails} -body {
    kearc::opamp::least {} "margin"
} -returnCodes error -result {kearc opamp: no margin to compare}

test least-garbled {a pair without a number fails} -body {
    kearc::opamp::least {{a 0.1} {b 0.2.3}} "margin"
} -returnCodes error -result {kearc opamp: margin 'b 0.2.3' is not a label and a number}

# Verdict lines of the page
puts "opamp: verdicts of the page"
proc verdict_line {args} {
    set channel [open |[list tclsh << "lappend auto_path [list [file join $::repository tcl]]; package require kearc; puts \[kearc::opamp_page::verdict $args\]"] r]
    set text [read $channel]
    close $channel
    return [string trim $text]
}

foreach {name value sense limit expected} {
    most-inside 0.999 most 1.0 {PASS 0}
    most-past 1.001 most 1.0 {FAIL 1}
    least-inside 0.0 least 0 {PASS 0}
    least-past -0.001 least 0 {FAIL 1}
} {
    test verdict-$name "a figure of $value against $sense $limit" -body {
        set lines [split [verdict_line check $value $sense $limit text] \n]
        list [lindex $lines 0 0] [lindex $lines end]
    } -result $expected
}

foreach {name value sense} {garbled 0.4.1 most missing {} least sense 0.5 above} {
    test verdict-$name "a verdict on a $name reading fails" -body {
        kearc::opamp_page::verdict check $value $sense 1.0 text
    } -returnCodes error -match glob -result {kearc opamp page: check *}
}

# Operating point output
puts "opamp: reading an operating point"
proc canned_point {{drop ""} {change {}} {extra ""}} {
    set lines {}
    foreach line [kearc::opamp::prints] {
        if {[regexp {^print (\S+)$} $line -> figure] && $figure ne $drop} {
            set value 1.000000e-04
            if {[dict exists $change $figure]} {
                set value [dict get $change $figure]
            }
            lappend lines "$figure = $value"
        }
    }
    return [join [concat $lines $extra opamp_op_done] \n]
}

test point-reads {a whole output reads into figures} -body {
    dict get [kearc::opamp::read_point [canned_point] 0 test] xinp_gm
} -result 1.000000e-04

test point-gmin-warning {a singular-matrix warning of gmin stepping passes} -body {
    dict get [kearc::opamp::read_point [canned_point "" {} {{Warning: singular matrix:  check node xop.cms}}] 0 test] supply
} -result 1.000000e-04

test point-missing {a missing print fails} -body {
    kearc::opamp::read_point [canned_point xtail_vdsat] 0 test
} -returnCodes error -result {kearc opamp: the operating point of test does not print xtail_vdsat}

test point-garbled {a value that is not a number fails} -body {
    kearc::opamp::read_point [canned_point "" {node_foldp 0.4.1}] 0 test
} -returnCodes error -result {kearc opamp: the operating point of test prints node_foldp = '0.4.1'}

test point-error {an ngspice error line fails} -body {
    kearc::opamp::read_point [canned_point "" {} {{Error: no such vector xop}}] 0 test
} -returnCodes error -match glob -result {*operating point of test failed: exit 0; Error: no such vector xop}

test point-aborted {an aborted operating point fails} -body {
    kearc::opamp::read_point [canned_point "" {} {{op simulation(s) aborted}}] 0 test
} -returnCodes error -match glob -result {*failed: exit 0; op simulation(s) aborted}

test point-marker {output without the done marker fails} -body {
    kearc::opamp::read_point [string map {opamp_op_done ""} [canned_point]] 0 test
} -returnCodes error -match glob -result {*stopped before 'opamp_op_done'*}

test point-exit {a non-zero exit fails} -body {
    kearc::opamp::read_point [canned_point] 1 test
} -returnCodes error -match glob -result {*failed: exit 1}

# Sizing rules
puts "opamp: sizing lpf5"
set plan [kearc::opamp::plan [file join $::repository specs lpf5.tcl]]

test cascode-carries-signal {every cascode keeps more than its peak signal at every case} -body {
    set short {}
    dict for {name instance} [dict get $plan instances] {
        dict for {case entry} [dict get $instance corners] {
            if {[dict get $entry cascode] < (1 + $kearc::opamp::cascode_share) * [dict get $entry signal] - 1e-12} {
                lappend short "$name at $case"
            }
        }
    }
    set short
} -result {}

test fold-balance {the folding source, legs, tail and cascode balance at tt} -body {
    set bad {}
    dict for {name instance} [dict get $plan instances] {
        set entry [dict get $instance corners tt/sim]
        set sum [expr {[dict get $instance fold] + [dict get $entry leg] - [dict get $instance tail] / 2 - [dict get $entry cascode]}]
        if {abs($sum) > 1e-12} {
            lappend bad "$name $sum"
        }
    }
    set bad
} -result {}

test sense-units {each sense resistor is at least 20 times the smallest load resistor} -body {
    set sized [dict get $plan sized]
    expr {[dict get $sized sense_units] * [dict get $plan setting range unit_ohm] >= 20 * [dict get $sized smallest]}
} -result 1

test netlist-ports {the schematic has the op-amp's ports and no m= on any instance} -body {
    set text [kearc::opamp::netlist [dict get $plan sized]]
    list [regexp -line {^\.subckt kearc_opamp INP INN OUTP OUTN FOLDP FOLDN VOCM IBTAIL IBFOLD IBCM IBCAS VDD VSS$} $text] \
        [regexp -line {\sm=} $text] [regexp -line {^\.ends kearc_opamp$} $text]
} -result {1 0 1}

test netlist-devices {every device of the plan is in the schematic once} -body {
    set text [kearc::opamp::netlist [dict get $plan sized]]
    set missing {}
    dict for {group members} [kearc::opamp::devices] {
        foreach member $members {
            if {[llength [regexp -all -inline -line "^[lindex $member 0] " $text]] != 1} {
                lappend missing [lindex $member 0]
            }
        }
    }
    set missing
} -result {}

test diffusion-shared {inner diffusions are shared between fingers} -body {
    kearc::opamp::diffusion 10 2
} -result {ad=1.45 as=2.9 pd=10.58 ps=21.16}

# The sized op-amp against its operating point
puts "opamp: running lpf5's operating points at tt"
set points [kearc::opamp::operating_points [dict get $plan setting] [dict get $plan sized] \
    [dict get $plan instances] {tt/sim} 2]

test input-gm-reached {the input device reaches the sized gm at tt within 10 %} -body {
    set off {}
    dict for {name instance} [dict get $plan instances] {
        set gm [dict get $points $name tt/sim xinp_gm]
        if {abs($gm / [dict get $instance gm] - 1) > 0.10} {
            lappend off "$name [format %.3g $gm] against [format %.3g [dict get $instance gm]]"
        }
    }
    set off
} -result {}

test tail-current {the tail carries the sized current at tt within 10 %} -body {
    set off {}
    dict for {name instance} [dict get $plan instances] {
        set id [expr {abs([dict get $points $name tt/sim xtail_id])}]
        if {abs($id / [dict get $instance tail] - 1) > 0.10} {
            lappend off "$name [format %.3g $id] against [format %.3g [dict get $instance tail]]"
        }
    }
    set off
} -result {}

test output-common-mode {the common-mode loop holds every output within 50 mV of vocm at tt} -body {
    set off {}
    dict for {name instance} [dict get $plan instances] {
        set level [dict get $points $name tt/sim node_outp]
        if {abs($level - 0.9) > 0.05} {
            lappend off "$name $level"
        }
    }
    set off
} -result {}

test prediction-against-loop {the predicted A0 and unity-gain frequency of fos at tt follow its loop bench} -body {
    set instance [dict get $plan instances fos]
    set predicted [kearc::opamp::predict $instance [dict get $points fos tt/sim] 27 [kearc::opamp::sense_farads $plan]]
    set a0 [expr {20 * log10([dict get $predicted a0])}]
    set unity [expr {[dict get $predicted unity] / 1e6}]
    set figures [dict get [kearc::opbench::run_all $plan 1 loop fos tt/sim] loop fos tt/sim]
    puts [format "opamp: predicted A0 %.2f dB and fu %.1f MHz, loop bench %.2f dB and %.1f MHz" $a0 $unity \
        [dict get $figures a0_db] [dict get $figures ugf_mhz]]
    list [expr {abs($a0 - [dict get $figures a0_db]) < 1.5}] [expr {abs($unity / [dict get $figures ugf_mhz] - 1) < 0.4}]
} -result {1 1}

test prediction-noise {the predicted white noise of fos at tt follows its noise bench at 10 MHz within half} -body {
    set predicted [kearc::opamp::predict [dict get $plan instances fos] [dict get $points fos tt/sim] 27]
    set figures [dict get [kearc::opbench::run_all $plan 1 noise fos tt/sim] noise fos tt/sim]
    set hand [expr {[dict get $predicted noise] * 1e9}]
    puts [format "opamp: predicted white noise %.2f nV/rtHz, noise bench at 10 MHz %.2f nV/rtHz" $hand [dict get $figures top_nv]]
    expr {abs($hand / [dict get $figures top_nv] - 1) < 0.5}
} -result 1

test prediction-headroom {the swing bench's headroom at 0.4 V peak follows the operating point of fos at tt} -body {
    set figures [dict get $points fos tt/sim]
    set hand [expr {0.9 - 0.4 - [dict get $figures node_foldn] - abs([dict get $figures xncn_vdsat])}]
    set swing [dict get [kearc::opbench::run_all $plan 1 swing fos tt/sim] swing fos tt/sim]
    puts [format "opamp: hand margin of XNCN %.1f mV, swing bench %.1f mV in %s" [expr {1000 * $hand}] \
        [expr {1000 * [dict get $swing margin_v]}] [dict get $swing device]]
    list [dict get $swing device] [expr {abs($hand - [dict get $swing margin_v]) < 0.015}]
} -result {XNCN 1}

# Whole command
puts "opamp: kearc opamp on lpf5 and lpf3"
test command-lpf5 {kearc opamp sizes lpf5 and writes the schematic with its tables} -body {
    lassign [run_kearc opamp specs/lpf5.tcl workers=2] status output
    set path [file join $::repository build spice kearc_opamp.spice]
    set text [kearc::slurp $path]
    list $status [regexp {Devices at tt} $output] [regexp {Requirements of each integrator} $output] \
        [regexp {Headroom at the extremes} $output] [string match "* kearc_opamp, * written by kearc opamp*" [lindex [split $text \n] 0]] \
        [regexp -line {^\* XINP +input +pfet_01v8} $text]
} -result {0 1 1 1 1 1}

test command-lpf3 {kearc opamp checks lpf5's op-amp for lpf3 and writes no schematic} -body {
    set before [written]
    lassign [run_kearc opamp specs/lpf3.tcl workers=2] status output
    list $status [regexp {checking the op-amp drawn for lpf5} $output] [regexp {Least Vds - Vdsat} $output] \
        [expr {$before eq [written]}]
} -result {0 1 1 1}

cleanupTests
