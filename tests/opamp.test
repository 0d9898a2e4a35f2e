# Op-amp sizing

source [file join [file dirname [info script]] common.tcl]

# Bad design points
puts "opamp: design points that the tables can't serve"
set lpf5_plan [kearc::opamp::plan [file join $::repository specs lpf5.tcl]]
set vicm_limit [expr {[dict get $lpf5_plan setting spec vicm] + [kearc::opamp::serve $lpf5_plan]}]
puts [format "opamp: the tail allows vicm up to %.4f V" $vicm_limit]

test opamp-vicm-headroom {a vicm past the tail's headroom names vicm, the gm/IDs and its bound} -body {
    refused {vicm 0.700 V leaves the tail [0-9]+ mV short of its 150 mV reserve .* with the pair at gm/ID 15.0 over the tail at 16.0, so vicm must lie at or below 0\.6[0-9]+ V} \
        opamp [edited_spec opamp_vicm vicm 0.70] peaks=estimate
} -result refused

test opamp-vicm-edge {a vicm 1 mV inside the tail's headroom is served} -body {
    kearc::opamp::serve [kearc::opamp::plan [edited_spec opamp_vicm_edge vicm [format %.4f [expr {$vicm_limit - 0.001}]]] estimate]
} -match glob -result *

test opamp-vicm-beyond-edge {a vicm 1 mV past the tail's headroom is refused} -body {
    refused {V leaves the tail 1 mV short} opamp [edited_spec opamp_vicm_past vicm [format %.4f [expr {$vicm_limit + 0.001}]]] peaks=estimate
} -result refused

test opamp-vicm-reaches {the pair at gm/ID 15 over the tail at 16 lets vicm rise to 0.65 V or more at ss, -40 C} -body {
    expr {$vicm_limit >= 0.65}
} -result 1

# Judge the tail at a hot corner, where the physical resistors sit lower than
# the plain ones and so leave the tail the least margin.
test opamp-tail-margin-physical {at ss_rc_low_hot the least tail margin is that of the physical mode} -setup {
    set saved_corners $kearc::opamp::headroom_corners
    set kearc::opamp::headroom_corners ss_rc_low_hot
} -body {
    set setting [dict get $lpf5_plan setting]
    set tables [dict get $lpf5_plan tables]
    foreach mode {sim physical} {
        set margin($mode) [kearc::opamp::tail_margin $setting $tables ss_rc_low_hot/$mode]
    }
    list [expr {$margin(physical) < $margin(sim) - 0.005}] [expr {abs([kearc::opamp::serve $lpf5_plan] - $margin(physical)) < 1e-9}]
} -cleanup {
    set kearc::opamp::headroom_corners $saved_corners
} -result {1 1}

test opamp-tail-margin-physical-refused {a vicm that only the physical mode leaves short is refused} -setup {
    set saved_corners $kearc::opamp::headroom_corners
    set kearc::opamp::headroom_corners ss_rc_low_hot
} -body {
    set setting [dict get $lpf5_plan setting]
    set tables [dict get $lpf5_plan tables]
    set sim [kearc::opamp::tail_margin $setting $tables ss_rc_low_hot/sim]
    set physical [kearc::opamp::tail_margin $setting $tables ss_rc_low_hot/physical]
    set vicm [expr {[dict get $setting spec vicm] + ($sim + $physical) / 2}]

    # Move vicm on the plan alone, since the values can't shift the inputs that high
    set plan [dict replace $lpf5_plan setting [dict replace $setting spec [dict replace [dict get $setting spec] vicm $vicm]]]
    list [catch {kearc::opamp::serve $plan} message] $message
} -cleanup {
    set kearc::opamp::headroom_corners $saved_corners
} -match glob -result {1 {kearc opamp: vicm * V leaves the tail * mV short of its 150 mV reserve above saturation at ss_rc_low_hot/physical,*}}

# Stacks under and over the output
puts "opamp: the stacks under and over the output"
test stack-margin-inside {a stack 1 mV inside its room keeps 1 mV} -body {
    format %.4f [kearc::opamp::stack_margin 0.5 {0.25 0.1 0.149}]
} -result 0.0010

test stack-margin-past {a stack 1 mV past its room is 1 mV short} -body {
    format %.4f [kearc::opamp::stack_margin 0.5 {0.25 0.1 0.151}]
} -result -0.0010

test stack-margin-garbled {a stack part that is no number fails} -body {
    kearc::opamp::stack_margin 0.5 {0.25 0.1.0}
} -returnCodes error -result {kearc opamp: a stack part '0.1.0' is not a number}

test stack-under-065 {a 0.65 V output common mode is refused for today's legs, naming the stack} -body {
    refused {the stack under the output does not fit in .*: at the bottom of the swing the output sits at 0\.250 V, [0-9]+ mV below the leg's 0\.250 V Vds, the leg cascode's 0\.100 V and the nfet cascode's 0\.[0-9]+ V saturation voltage, so vocm must be at least 0\.[0-9]+ V} \
        opamp [edited_spec opamp_stack_under vocm 0.65 vicm 0.45] peaks=estimate
} -result refused

test stack-under-lpf5 {lpf5's stack under the output fits with its own figures} -body {
    set least Inf
    dict for {name instance} [dict get $lpf5_plan instances] {
        foreach case [dict keys [dict get $instance corners]] {
            set margins [kearc::opamp::stack_margins $lpf5_plan $name $case]
            set hand [expr {0.9 - 0.4 - 0.25 - 0.1 - [dict get $margins ncascode]}]
            if {abs($hand - [dict get $margins low]) > 1e-12} {
                return "$name at $case: [dict get $margins low] against $hand"
            }
            set least [expr {min($least, [dict get $margins low])}]
        }
    }
    expr {$least > 0}
} -result 1

test stack-over {a load whose saturation voltage leaves no room at the top is refused, naming the stack} -body {
    refused {the stack over the output does not fit in .*: at the top of the swing the output sits at 1\.400 V, [0-9]+ mV too high for the load's 0\.[0-9]+ V and the pfet cascode's 0\.[0-9]+ V saturation voltages} \
        opamp [edited_spec opamp_stack_over vocm 1.0 vicm 0.60] peaks=estimate
} -result refused

# Legs in triode
# Drop the leg cascode from the stack for this case, since at lpf5's common
# mode a Vds that leaves triode also leaves the stack short.
test legs-triode {legs that leave triode at the bottom of the swing are refused, naming the corner} -setup {
    set saved_cascode $kearc::opamp::leg_cascode_vdsat
    set kearc::opamp::leg_cascode_vdsat 0.0
} -body {
    set plan [kearc::opamp::plan [edited_spec opamp_triode leg_vds 0.30]]
    list [catch {kearc::opamp::serve $plan} message] $message
} -cleanup {
    set kearc::opamp::leg_cascode_vdsat $saved_cascode
} -match regexp -result {1 \{kearc opamp: the legs leave triode at the bottom of the swing at ss_rc_(low|high)_cold: at a 0\.500 V gate the model's vdsat is 0\.290 V, 10 mV below their 0\.300 V Vds\}}

test legs-stack-first {at lpf5's common mode legs at Vds 0.30 V are refused by the stack under the output} -body {
    refused {the stack under the output does not fit} opamp [edited_spec opamp_triode_stack leg_vds 0.30]
} -result refused

# Tables served on their strong side
puts "opamp: gm/ID on the strong side of the tables"
test strong-side-pair {the pair's table serves gm/ID 15 at L 0.15 um, where it peaks and dips} -body {
    set rows [dict get $lpf5_plan tables input]
    lassign [kearc::opamp::strong_side $rows tt] lowest least peak
    set density [kearc::opamp::density [dict get $lpf5_plan tables] input tt 15.0]
    set back [kearc::gmid::interpolate $rows tt id_w $density gm_id [list vgs [list $lowest 99]]]
    list [expr {$peak > 15.0 && $peak < 15.5}] [format %.3f $back]
} -result {1 15.000}

test strong-side-order {the strong side is the same whatever the order of the rows} -body {
    set rows [dict get $lpf5_plan tables input]
    expr {[kearc::opamp::strong_side $rows tt] eq [kearc::opamp::strong_side [lreverse $rows] tt]}
} -result 1

test load-gm-id-past-peak {a load gm/ID just past what its table serves is refused, naming the load} -body {
    set tables [dict get $lpf5_plan tables]
    lassign [kearc::opamp::strong_side [dict get $tables load] ss_rc_high_cold] lowest least peak
    list [catch {kearc::opamp::density $tables load ss_rc_high_cold [expr {$peak + 0.01}]} message] $message \
        [expr {[kearc::opamp::density $tables load ss_rc_high_cold [expr {$peak - 0.01}]] > 0}]
} -match glob -result {1 {kearc opamp: the load's gm/ID * lies outside what pfet_01v8_l1000 serves at ss_rc_high_cold, * to * on its strong side} 1}

test load-gm-id-below-table {a load gm/ID just below what its table serves is refused, naming the load} -body {
    set tables [dict get $lpf5_plan tables]
    lassign [kearc::opamp::strong_side [dict get $tables load] tt] lowest least peak
    list [catch {kearc::opamp::density $tables load tt [expr {$least - 0.01}]} message] $message \
        [expr {[kearc::opamp::density $tables load tt [expr {$least + 0.01}]] > 0}]
} -match glob -result {1 {kearc opamp: the load's gm/ID * lies outside what pfet_01v8_l1000 serves at tt,*} 1}

test load-gm-id-schema {a load_gm_id past the 5 to 12 the loads may take is refused} -body {
    refused {load_gm_id must be a number from 5.0 to 12.0, got '4.9'} opamp [edited_spec opamp_load load_gm_id 4.9]
} -result refused

# Input gm of each op-amp
test input-gms-one {one input gm serves every op-amp} -body {
    kearc::opamp::input_gms {name x input_gm 2e-3} {a b}
} -result {a 2e-3 b 2e-3}

test input-gms-each {one input gm for each op-amp goes to it in order} -body {
    kearc::opamp::input_gms {name x input_gm 1e-3,3e-3} {a b}
} -result {a 1e-3 b 3e-3}

test input-gms-count {a count of input gms that matches no op-amp count is refused} -body {
    kearc::opamp::input_gms {name x input_gm 1e-3,2e-3,3e-3} {a b}
} -returnCodes error -result {kearc opamp: input_gm gives 3 values, but x has 2 op-amps (a, b), so it takes one value or one for each}

test input-gms-garbled {an input gm list with a word in it is refused} -body {
    refused {input_gm must be numbers from 1e-4 to 2e-2 separated by commas, got '1e-3,x'} opamp [edited_spec opamp_gms input_gm 1e-3,x]
} -result refused

test peaks-source {peaks come from measured or estimate only} -body {
    kearc::opamp::peaks [dict get $lpf5_plan setting] guessed
} -returnCodes error -result {kearc opamp: peaks come from measured or estimate, not 'guessed'}

test peaks-estimate-above {the resistor-current estimate lies above every measured peak} -body {
    set estimate [kearc::opamp::peaks [dict get $lpf5_plan setting] estimate]
    set measured [kearc::opamp::peaks [dict get $lpf5_plan setting] measured]
    set low {}
    dict for {name peak} $measured {
        if {$peak >= [dict get $estimate $name]} {
            lappend low $name
        }
    }
    set low
} -result {}

test opamp-input-length {an input length that was not swept names input_length and the swept lengths} -body {
    refused {input_length 0.2 um was not swept for pfet_01v8, which has L 0.15, 0.25, 0.35, 0.5, 1.0, 2.0 um} \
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
    kearc::opamp::serve [kearc::opamp::plan [edited_spec opamp_supply_edge input_gm 15.2e-3]]
} -match glob -result *

test opamp-supply-past {an input gm whose op-amp draws just over the supply row is refused} -body {
    refused {the op-amp bq1b draws 3\.01 mA at tt \(input gm 15\.30 mS\), past the supply row's 3\.00 mA} \
        opamp [edited_spec opamp_supply_past input_gm 15.3e-3]
} -result refused

test opamp-owner-missing {an owner specification that cannot be read is named} -body {
    refused {takes its op-amp from lpf9, but .*lpf9\.tcl cannot be read} \
        opamp [edited_spec opamp_owner opamp_owner lpf9 name opamp_owner]
} -result refused

test opamp-owner-length {a checked specification with another input length is refused} -body {
    foreach suffix {tcl peaks} {
        file copy -force [file join $::repository specs lpf5.$suffix] [file join $::repository build test specs lpf5.$suffix]
    }
    refused {asks input_length 0.25, but the drawn op-amp of .*lpf5\.tcl has 0.15} \
        opamp [edited_spec opamp_other opamp_owner lpf5 name opamp_other input_length 0.25]
} -result refused

test opamp-owner-gm-id {a checked specification with another load gm/ID is refused} -body {
    refused {asks load_gm_id 6.0, but the drawn op-amp of .*lpf5\.tcl has 5.0} \
        opamp [edited_spec opamp_other_load opamp_owner lpf5 name opamp_other_load load_gm_id 6.0]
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
set plan $lpf5_plan

test cascode-carries-peak {every cascode keeps its margin over the peak at every case} -body {
    set short {}
    dict for {name instance} [dict get $plan instances] {
        dict for {case entry} [dict get $instance corners] {
            set need [expr {max($kearc::opamp::cascode_floor, (1 + $kearc::opamp::peak_margin) * [dict get $entry peak])}]
            if {[dict get $entry cascode] < $need - 1e-12} {
                lappend short "$name at $case"
            }
        }
    }
    set short
} -result {}

test fold-balance {the folding source, legs, tail and cascode balance at every case} -body {
    set bad {}
    dict for {name instance} [dict get $plan instances] {
        dict for {case entry} [dict get $instance corners] {
            set sum [expr {[dict get $entry fold] + [dict get $entry leg] - [dict get $entry tail] * [dict get $instance tail] / 2 \
                - [dict get $entry cascode]}]
            if {abs($sum) > 1e-12} {
                lappend bad "$name $case $sum"
            }
        }
    }
    set bad
} -result {}

test fold-follows-r {the folding source follows 1/R over the cases} -body {
    set bad {}
    dict for {name instance} [dict get $plan instances] {
        dict for {case entry} [dict get $instance corners] {
            if {abs([dict get $entry fold] * [dict get $entry r] / [dict get $instance fold] - 1) > 1e-12} {
                lappend bad "$name $case"
            }
        }
    }
    set bad
} -result {}

test fold-binds {where a folding source binds, its cascode carries exactly the peak with its margin} -body {
    set inputs [kearc::opamp::plan [edited_spec opamp_inputs legs inputs]]
    set checked {}
    set bad {}
    dict for {name instance} [dict get $inputs instances] {
        set case [dict get $instance fold_binds]
        if {$case eq "the floor"} {
            continue
        }
        lappend checked $name
        set entry [dict get $instance corners $case]
        if {abs([dict get $entry cascode] / ((1 + $kearc::opamp::peak_margin) * [dict get $entry peak]) - 1) > 1e-9} {
            lappend bad $name
        }
        dict for {other entry} [dict get $instance corners] {
            if {[dict get $entry cascode] < (1 + $kearc::opamp::peak_margin) * [dict get $entry peak] * (1 - 1e-9)} {
                lappend bad "$name at $other"
            }
        }
    }
    puts "opamp: with legs on the inputs only the folding sources of [join $checked {, }] bind"
    list [expr {[llength $checked] > 0}] $bad
} -result {1 {}}

test fold-floor-lpf5 {with legs at both ends lpf5's legs carry every branch, so its folding sources sit at the floor} -body {
    lsort -unique [lmap name [dict keys [dict get $plan instances]] {dict get $plan instances $name fold_binds}]
} -result {{the floor}}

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
    set margins [dict create \
        XNCN [expr {0.9 - 0.4 - [dict get $figures node_foldn] - abs([dict get $figures xncn_vdsat])}] \
        XPCP [expr {[dict get $figures node_loadp] - 0.9 - 0.4 - abs([dict get $figures xpcp_vdsat])}]]
    set least [expr {[dict get $margins XNCN] < [dict get $margins XPCP] ? "XNCN" : "XPCP"}]
    set swing [dict get [kearc::opbench::run_all $plan 1 swing fos tt/sim] swing fos tt/sim]
    puts [format "opamp: hand margins of XNCN %.1f mV and XPCP %.1f mV, swing bench %.1f mV in %s" \
        [expr {1000 * [dict get $margins XNCN]}] [expr {1000 * [dict get $margins XPCP]}] \
        [expr {1000 * [dict get $swing margin_v]}] [dict get $swing device]]
    list [expr {[dict get $swing device] eq $least}] [expr {abs([dict get $margins $least] - [dict get $swing margin_v]) < 0.005}]
} -result {1 1}

test tail-margin-against-point {the tail margin from the tables follows the operating point of the largest tail at tt within 15 mV} -body {
    set figures [dict get $points bq2a tt/sim]
    set table [kearc::opamp::tail_margin [dict get $plan setting] [dict get $plan tables] tt/sim]
    set point [expr {abs([dict get $figures xtail_vds]) - abs([dict get $figures xtail_vdsat]) - $kearc::opamp::headroom_reserve}]
    puts [format "opamp: tail margin %.1f mV from the tables, %.1f mV at bq2a's operating point" [expr {1000 * $table}] [expr {1000 * $point}]]
    expr {abs($table - $point) < 0.015}
} -result 1

test stack-against-point {the stack's saturation voltages from the tables follow the operating point of bq2a at tt within 15 %} -body {
    set figures [dict get $points bq2a tt/sim]
    set margins [kearc::opamp::stack_margins $plan bq2a tt/sim]
    set off {}
    foreach {key device} {ncascode xncp load xlp pcascode xpcp} {
        set point [expr {abs([dict get $figures ${device}_vdsat])}]
        puts [format "opamp: %s vdsat %.1f mV from the tables, %.1f mV at the operating point" $key \
            [expr {1000 * [dict get $margins $key]}] [expr {1000 * $point}]]
        if {abs([dict get $margins $key] / $point - 1) > 0.15} {
            lappend off $key
        }
    }
    set off
} -result {}

# Whole command
puts "opamp: kearc opamp on lpf5 and lpf3"
test command-lpf5 {kearc opamp sizes lpf5 and writes the schematic with its tables} -body {
    lassign [run_kearc opamp specs/lpf5.tcl workers=2] status output
    set path [file join $::repository build spice kearc_opamp.spice]
    set text [kearc::slurp $path]
    list $status [regexp {Devices at tt} $output] [regexp {Requirements of each integrator} $output] \
        [regexp {Headroom at the extremes} $output] [string match "* kearc_opamp, * written by kearc opamp*" [lindex [split $text \n] 0]] \
        [regexp -line {^\* XINP +input +pfet_01v8} $text] [regexp -line {^total +[0-9.]+ uVrms$} $output] \
        [regexp -line {peak +[0-9.]+ +folding source sized at} $output] [regexp -line {^  nfet cascode - peak } $output]
} -result {0 1 1 1 1 1 1 1 1}

test command-lpf3 {kearc opamp checks lpf5's op-amp for lpf3 and writes no schematic} -body {
    set before [written]
    lassign [run_kearc opamp specs/lpf3.tcl workers=2] status output
    list $status [regexp {checking the op-amp drawn for lpf5} $output] [regexp {Least Vds - Vdsat} $output] \
        [expr {$before eq [written]}]
} -result {0 1 1 1}

cleanupTests
