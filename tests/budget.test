# CI budget

source [file join [file dirname [info script]] common.tcl]
configure -verbose {start pass skip error}

set bank [file join $::repository build spice kearc_bank_k1.spice]
if {![file exists $bank]} {
    puts "  building the bank schematic with make bank"
    exec make -C $::repository bank >@ stdout 2>@ stderr
}

# Device lines of one subcircuit of a netlist that match a pattern
proc body_lines {text cell pattern} {
    set inside 0
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase $pattern $line]} {
            incr count
        }
    }
    return $count
}

# Top-level lines of a netlist that start with a prefix
proc top_lines {text prefix} {
    set inside 0
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {!$inside && [string match -nocase $prefix* $line]} {
            incr count
        }
    }
    return $count
}

# Write a proxy into a fresh folder and return {make-up text}
proc proxy_text {{counts ""}} {
    set folder [kearc::run::folder budget-test-proxy]
    try {
        set makeup [kearc::budget::proxy $folder $::bank $counts]
        set text [kearc::slurp [file join $folder proxy.spice]]
    } finally {
        file delete -force $folder
    }
    list $makeup $text
}

# Run a body with some budget variables set, restoring them after
proc with_budget {settings body} {
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [set kearc::budget::$name]
        set kearc::budget::$name $value
    }
    try {
        uplevel 1 $body
    } finally {
        foreach {name value} $saved {
            set kearc::budget::$name $value
        }
    }
}

# Put a stub ngspice first on PATH that prints DECK.txt for each deck and
# exits with DECK.status, or 0
proc with_stub {outputs body} {
    set stub [kearc::run::folder budget-test-stub]
    kearc::run::write [file join $stub ngspice] [join [list \
        "#!/bin/sh" \
        "name=\$(basename \"\$2\" .spice)" \
        "cat \"$stub/\$name.txt\"" \
        "if \[ -f \"$stub/\$name.status\" \]; then exit \$(cat \"$stub/\$name.status\"); fi" \
        "exit 0"] \n]\n
    file attributes [file join $stub ngspice] -permissions 0755
    dict for {name text} $outputs {
        if {[string match *.status $name]} {
            kearc::run::write [file join $stub $name] $text\n
        } else {
            kearc::run::write [file join $stub $name.txt] $text
        }
    }
    set folder [kearc::run::folder budget-test-run]
    set path $::env(PATH)
    set ::env(PATH) $stub:$path
    try {
        uplevel 1 [list set folder $folder]
        uplevel 1 $body
    } finally {
        set ::env(PATH) $path
        file delete -force $stub $folder
    }
}

# Good outputs of the three decks, with the transient and AC of the test settings
set good {
    budget_op   "Total analysis time (seconds) = 2.5\nbudget_probe = 0.8973\nbudget_op_done\n"
    budget_tran "Transient analysis time = 4.5\nTransient timepoints = 100\nbudget_probe = 0.8973\nbudget_rows = 100\nbudget_tran_done\n"
    budget_ac   "AC analysis time = 0.2\nbudget_probe = 0.8973\nbudget_rows = 11\nbudget_ac_done\n"
}
set test_settings {repeats 1 tran {step 1e-9 points 100} ac {start 1e6 stop 1e7 per_decade 10}}

# Measure with the stub and return the error message, or ok
proc stub_measure {outputs} {
    with_budget $::test_settings {
        with_stub $outputs {
            set status [catch {kearc::budget::measure $folder} message]
        }
    }
    expr {$status ? $message : "ok"}
}

# Proxy make-up
test proxy-counts {the proxy holds exactly the counts asked, by its device lines} -body {
    lassign [proxy_text] makeup text
    set fet {sky130_fd_pr__[np]fet_01v8}
    set banks [top_lines $text Xbank]
    set stages [top_lines $text Xstage]
    set units [top_lines $text Xr]
    set transistors [expr {$banks * [body_lines $text kearc_bank_k1 $fet] + $stages * [body_lines $text budget_stage $fet]}]
    set mim [expr {$banks * ([body_lines $text kearc_bank_k1 kearc_cap_unit] + [body_lines $text kearc_bank_k1 kearc_cap_fixed])}]
    list $banks $transistors $units $mim [body_lines $text kearc_res_unit sky130_fd_pr__res_xhigh_po] \
        [body_lines $text kearc_cap_unit sky130_fd_pr__cap_mim] [body_lines $text kearc_cap_fixed sky130_fd_pr__cap_mim] \
        [dict get $makeup fet] [dict get $makeup res] [dict get $makeup mim] [dict get $makeup units] \
        [regexp {(?n)^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$} $text] \
        [regexp -nocase {\sm=} $text]
} -result {10 1110 490 1470 1 1 1 1110 490 1470 490 1 0}

test proxy-bank-split {each bank holds 21 transistors and 147 MiM devices, each stage 10 transistors} -body {
    lassign [proxy_text] makeup
    list [dict get $makeup bank_fet] [dict get $makeup bank_mim] [dict get $makeup stage_fet] \
         [dict get $makeup stages] [dict get $makeup strings]
} -result {21 147 10 90 49}

test proxy-reduced {a reduced proxy holds its own counts} -body {
    lassign [proxy_text {banks 1 transistors 31 units 10}] makeup text
    list [dict get $makeup banks] [dict get $makeup stages] [dict get $makeup fet] [dict get $makeup units] \
         [top_lines $text Xbank] [top_lines $text Xstage] [top_lines $text Xr]
} -result {1 1 31 10 1 1 10}

test proxy-bad-counts {counts the proxy cannot hold fail} -body {
    set results {}
    foreach counts {
        {banks 10 transistors 1105 units 490}
        {banks 10 transistors 1110 units 495}
        {banks 10 transistors 200 units 490}
        {banks 10 transistors 210 units 490}
        {banks -1 transistors 1110 units 490}
        {banks 10 transistors 1110}
        {banks 10 transistors 11x0 units 490}
    } {
        lappend results [catch {proxy_text $counts}]
    }
    set results
} -result {1 1 1 1 1 1 1}

test proxy-missing-bank {a missing bank schematic fails and names make bank} -body {
    set folder [kearc::run::folder budget-test-missing]
    set status [catch {kearc::budget::proxy $folder [file join $folder nokit.spice]} message]
    file delete -force $folder
    list $status [regexp {run make bank} $message]
} -result {1 1}

# Hierarchical count
test count-hierarchy {kit devices and cells are counted through the hierarchy and continuations} -body {
    set counted [kearc::budget::count [join {
        ".subckt inner A B"
        "X1 A B sky130_fd_pr__nfet_01v8"
        "+ w=1 l=0.15"
        "X2 A B sky130_fd_pr__cap_mim_m3_1 w=4 l=4"
        "C1 A B 1f"
        ".ends"
        ".subckt outer A B"
        "Xa A B inner"
        "Xb A B inner"
        "X3 A B VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.4"
        ".ends"
        "Xo1 a b outer"
        "Xi1 a b INNER"
        "V1 a 0 1"
    } \n]]
    list [dict get $counted fet] [dict get $counted mim] [dict get $counted res] [dict get $counted other] \
         [kearc::budget::cell_count $counted inner] [kearc::budget::cell_count $counted outer] \
         [kearc::budget::cell_count $counted nokit]
} -result {3 3 1 4 3 1 0}

test count-bad {m= on a project cell, an unknown callee, recursion and open subcircuits fail} -body {
    list [catch {kearc::budget::count ".subckt cell A\nR1 A 0 1k\n.ends\nX1 a cell m=2\n"} message] \
         [regexp {repeat the instance} $message] \
         [catch {kearc::budget::count "X1 a b nokit_cap\n"}] \
         [catch {kearc::budget::count ".subckt loop A\nX1 A loop\n.ends\nX1 a loop\n"}] \
         [catch {kearc::budget::count ".subckt open A\nR1 A 0 1k\n"}] \
         [catch {kearc::budget::count ".subckt a A\n.ends\n.subckt a A\n.ends\n"}]
} -result {1 1 1 1 1 1}

# ngspice's rusage figures
test rusage-read {a figure of rusage is read} -body {
    kearc::budget::rusage "No. of Data Rows : 208\nTransient analysis time = 9.29319\n\nTransient timepoints = 208\n" "Transient analysis time"
} -result 9.29319

test rusage-bad {a missing, garbled, negative or repeated figure fails} -body {
    set results {}
    foreach text {
        "Transient timepoints = 208\n"
        "Transient analysis time = 9.2.9\n"
        "Transient analysis time = nan\n"
        "Transient analysis time = \n"
        "Transient analysis time = -1\n"
        "Transient analysis time = 1\nTransient analysis time = 2\n"
    } {
        lappend results [catch {kearc::budget::rusage $text "Transient analysis time"}]
    }
    set results
} -result {1 1 1 1 1 1}

# Runs on a stub ngspice
test stub-good {good figures of the stub give the hand values per point} -body {
    with_budget $::test_settings {
        with_stub $::good {
            set timing [kearc::budget::measure $folder]
        }
    }
    list [dict get $timing op] [format %.4f [dict get $timing tran_point]] [dict get $timing tran_points] \
         [format %.4f [dict get $timing ac_point]] [dict get $timing ac_points] [llength [dict get $timing readings]]
} -result {2.5 0.0450 100 0.0182 11 1}

test stub-exit {an ngspice that exits non-zero fails even after printing good figures} -body {
    set results {}
    foreach deck {budget_op budget_tran budget_ac} {
        set message [stub_measure [dict merge $::good [list $deck.status 3]]]
        lappend results [regexp "$deck.spice .* failed: ngspice exited with 3" $message]
    }
    set results
} -result {1 1 1}

test stub-garbled {a garbled or missing figure fails} -body {
    set results {}
    foreach {deck from to} {
        budget_op   "= 2.5"          "= 2.x5"
        budget_op   "budget_probe = 0.8973" "budget_probe = 0.89.73"
        budget_tran "Transient analysis time = 4.5\n" ""
        budget_tran "Transient timepoints = 100" "Transient timepoints = 1OO"
        budget_tran "budget_rows = 100" "budget_rows = 99"
        budget_ac   "AC analysis time = 0.2" "AC analysis time = fast"
        budget_ac   "budget_rows = 11\n" ""
    } {
        set outputs [dict replace $::good $deck [string map [list $from $to] [dict get $::good $deck]]]
        lappend results [expr {[stub_measure $outputs] ne "ok"}]
    }
    set results
} -result {1 1 1 1 1 1 1}

test stub-clean-end {an error line or a missing end marker fails} -body {
    list [regexp {budget_op.spice .* failed: ngspice: Error: no such model} \
              [stub_measure [dict replace $::good budget_op "Error: no such model\n[dict get $::good budget_op]"]]] \
         [regexp {budget_ac.spice .* failed: ngspice: ngspice stopped before 'budget_ac_done'} \
              [stub_measure [dict replace $::good budget_ac [string map {budget_ac_done {}} [dict get $::good budget_ac]]]]]
} -result {1 1}

test stub-probe-window {an operating point just outside the window fails, just inside passes} -body {
    set results {}
    foreach value {0.8499 0.8501 0.9499 0.9501} {
        lappend results [stub_measure [dict replace $::good budget_op "Total analysis time (seconds) = 2.5\nbudget_probe = $value\nbudget_op_done\n"]]
    }
    lmap result $results {expr {$result eq "ok" ? "ok" : [regexp {outside 0.85 V to 0.95 V} $result]}}
} -result {1 ok ok 1}

test stub-short {a transient one point short of its count fails, at its count passes} -body {
    set short [string map {"timepoints = 100" "timepoints = 99" "rows = 100" "rows = 99"} [dict get $::good budget_tran]]
    list [regexp {stopped after 99 points, short of 100} [stub_measure [dict replace $::good budget_tran $short]]] \
         [stub_measure $::good]
} -result {1 ok}

test median-orders {the median of the start readings does not depend on their order} -body {
    list [kearc::budget::median {11.0 9.0 10.0}] [kearc::budget::median {9.0 10.0 11.0}] \
         [kearc::budget::median {12.0 9.0 10.0 11.0}] [catch {kearc::budget::median {10.0 x}}] \
         [catch {kearc::budget::median {}}]
} -result {10.0 10.0 10.5 1 1}

# Points of the analyses
test sweep-points-hand {sweeps by decade have the points that ngspice gives them} -body {
    list [kearc::budget::sweep_points 2e6 12.5e6 400] [kearc::budget::sweep_points 1e4 5e6 400] \
         [kearc::budget::sweep_points 1e3 1e7 100] [kearc::budget::sweep_points 1e4 1e8 400] \
         [kearc::budget::sweep_points 1 3.1 10] [kearc::budget::sweep_points 1 3.17 10]
} -result {319 1080 401 1601 5 6}

test sweep-points-ngspice {the count of a sweep matches ngspice's own} -body {
    set folder [kearc::run::folder budget-test-sweeps]
    set sweeps {{2e6 12.5e6 400} {1e4 5e6 400} {1e3 1e7 100} {1 3.1 10} {1 3.17 10}}
    set lines {"* sweeps" "V1 in 0 dc 0 ac 1" "R1 in out 1k" "C1 out 0 1n" ".control"}
    set index 0
    foreach sweep $sweeps {
        lassign $sweep start stop per_decade
        lappend lines "ac dec $per_decade $start $stop" "let n = length(frequency)" "echo \"sweep_$index = \$&n\""
        incr index
    }
    lappend lines "echo sweeps_done" "quit 0" ".endc" ".end"
    kearc::run::write [file join $folder sweeps.spice] [join $lines \n]\n
    set run [kearc::measure::ngspice $folder sweeps.spice]
    set figures [kearc::measure::parse [dict get $run output] sweeps_done]
    file delete -force $folder
    set misses [dict get $figures errors]
    set index 0
    foreach sweep $sweeps {
        set ours [kearc::budget::sweep_points {*}$sweep]
        if {![dict exists $figures sweep_$index] || [dict get $figures sweep_$index] != $ours} {
            lappend misses "$sweep: $ours against [expr {[dict exists $figures sweep_$index] ? [dict get $figures sweep_$index] : "none"}]"
        }
        incr index
    }
    list [dict get $run code] $misses
} -result {0 {}}

test sweep-points-bad {garbled or reversed sweeps fail} -body {
    list [catch {kearc::budget::sweep_points 1e6 1e5 400}] [catch {kearc::budget::sweep_points 0 1e5 400}] \
         [catch {kearc::budget::sweep_points 1e3 1e5 x}] [catch {kearc::budget::sweep_points 1e3 1e3 400}]
} -result {1 1 1 1}

test tran-points {a transient counts its maximum steps} -body {
    list [kearc::budget::tran_points 13.6e-6 1.22e-9] [kearc::budget::tran_points 1.22e-6 1.22e-9] \
         [kearc::budget::tran_points 1.2201e-6 1.22e-9] \
         [catch {kearc::budget::tran_points 1e-6 0}] [catch {kearc::budget::tran_points x 1e-9}]
} -result {11148 1000 1001 1 1}

test run-load {the plan's analyses give their points and operating points} -body {
    list [kearc::budget::run_load search] [kearc::budget::run_load {search ac}] \
         [kearc::budget::run_load {search noise}] [kearc::budget::run_load {search imd}] [kearc::budget::run_load {}]
} -result {{ac 2233 noise 0 tran 0 ops 7} {ac 3632 noise 0 tran 0 ops 9} {ac 2233 noise 401 tran 0 ops 8} {ac 2233 noise 0 tran 11148 ops 8} {ac 0 noise 0 tran 0 ops 0}}

test run-load-bad {unknown or garbled analyses fail} -body {
    set results [list [catch {kearc::budget::run_load nokit}]]
    foreach analyses {
        {bad {ac {{7 2e6 12.5e6}}}}
        {bad {ac {{0 2e6 12.5e6 400}}}}
        {bad {noise {{1e3 1e7}}}}
        {bad {tran {{-1e-6 1e-5 1e-9}}}}
        {bad {tran {{1e-6 x 1e-9}}}}
        {bad {dc {{0 1 0.1}}}}
    } {
        with_budget [list analyses $analyses] {
            lappend results [catch {kearc::budget::run_load bad}]
        }
    }
    set results
} -result {1 1 1 1 1 1 1}

# Run times and totals
set timing {start 10.0 op 2.0 ac_point 0.001 tran_point 0.05}

test run-seconds {a run is its start, its operating points and its points at their cost} -body {
    list [kearc::budget::run_seconds {ac 1000 noise 500 tran 100 ops 3} $timing] \
         [kearc::budget::run_seconds {ac 0 noise 0 tran 0 ops 0} $timing]
} -result {22.5 10.0}

test run-seconds-bad {a missing or garbled cost fails} -body {
    list [catch {kearc::budget::run_seconds {ac 1 noise 0 tran 0 ops 0} [dict remove $timing op]}] \
         [catch {kearc::budget::run_seconds {ac 1 noise 0 tran 0 ops 0} [dict replace $timing tran_point x]}] \
         [catch {kearc::budget::run_seconds {ac 1 noise 0 tran 0 ops 0} [dict replace $timing start -1]}]
} -result {1 1 1}

test rows-hand {rows multiply corners, samples and run time} -body {
    set rows [kearc::budget::rows $timing {
        {imd lpf5 all 1 {imd}}
        {offset mismatch tt 40 {}}
        {"fault ring-removed" check none 1 {}}
    }]
    lmap row $rows {list [dict get $row runs] [format %.1f [dict get $row seconds]] [format %.1f [dict get $row cpu]]}
} -result {{9 569.4 5124.6} {40 10.0 400.0} {0 10.0 0.0}}

test rows-bad {a row with an unknown corner set, a garbled sample count or a missing field fails} -body {
    list [catch {kearc::budget::rows $timing {{imd lpf5 nokit 1 {imd}}}}] \
         [catch {kearc::budget::rows $timing {{imd lpf5 all 0 {imd}}}}] \
         [catch {kearc::budget::rows $timing {{imd lpf5 all x {imd}}}}] \
         [catch {kearc::budget::rows $timing {{imd lpf5 all {imd}}}}]
} -result {1 1 1 1}

test rows-plan {the plan's rows have their corner and sample counts} -body {
    lmap row [kearc::budget::rows $timing] {list [dict get $row bench] [dict get $row runs]}
} -result {{ac 9} {ac 8} {noise 9} {imd 9} {imd 8} {imdcmp 9} {imdcmp 9} {supply 9} {supply 8} {gmtrack 9} {gmtrack 8} {gmtrack 40} {offset 40} {{fault mim-unit-dropped} 9} {{fault q-resistor-halved} 9} {{fault msb-unconnected} 4} {{fault ring-removed} 0} {lpf3 3}}

test corners-locked {the corner set of nine is the locked specification's} -body {
    set names {}
    foreach line [split [kearc::slurp [file join $::repository signoff lpf5.limits.toml]] \n] {
        if {[regexp {^\[\[corner\]\]} $line]} {
            set corner 1
        } elseif {[info exists corner] && $corner && [regexp {^name = "([^"]+)"} $line -> name]} {
            lappend names $name
            set corner 0
        } elseif {[regexp {^\[\[spec\]\]} $line]} {
            set corner 0
        }
    }
    list [expr {[lsort $names] eq [lsort [dict get $kearc::budget::corners all]]}] \
         [llength [dict get $kearc::budget::corners scaled]] [lsearch [dict get $kearc::budget::corners scaled] tt]
} -result {1 8 -1}

test totals-both-orders {the longest run is found in either order} -body {
    set short {bench a case x runs 2 seconds 30.0 cpu 60.0}
    set long {bench b case y runs 1 seconds 50.0 cpu 50.0}
    set none {bench c case z runs 0 seconds 90.0 cpu 0.0}
    list [kearc::budget::totals [list $short $long $none]] [kearc::budget::totals [list $none $long $short]]
} -result {{cpu 110.0 longest 50.0 at {b, y}} {cpu 110.0 longest 50.0 at {b, y}}}

test wall-both-orders {the wall time is the larger of the share and the longest run} -body {
    list [kearc::budget::wall 800 30 8] [kearc::budget::wall 800 120 8] \
         [kearc::budget::wall 800 400 2] [kearc::budget::wall 800 399.9 2] [kearc::budget::wall 800 400.1 2]
} -result {100.0 120.0 400.0 400.0 400.1}

test wall-bad {garbled times or cores fail} -body {
    list [catch {kearc::budget::wall x 30 8}] [catch {kearc::budget::wall 800 -1 8}] \
         [catch {kearc::budget::wall 800 30 0}] [catch {kearc::budget::wall 800 30 2.5}]
} -result {1 1 1 1}

test rest-bad {a garbled step of the rest of CI fails} -body {
    list [kearc::budget::rest_seconds {{a 10} {b 20.5}}] [catch {kearc::budget::rest_seconds {{a x}}}] \
         [catch {kearc::budget::rest_seconds {{a}}}] [catch {kearc::budget::rest_seconds {{a -5}}}]
} -result {30.5 1 1 1}

# Page
test page-tables {the page carries its make-up, costs, budget and totals} -body {
    set folder [kearc::run::folder budget-test-page]
    set path [file join $folder ci_budget.md]
    set makeup {banks 10 stages 90 units 490 strings 49 string_units 10 fet 1110 res 490 mim 1470 bank_fet 21 bank_mim 147 stage_fet 10}
    set measured [dict merge $timing {readings {9.0 10.0 11.0} ops {2.0 2.0 2.0} tran_points 1004 tran_seconds 50.2
        tran_wall 61.0 tran_point_wall 0.051 ac_points 1601 ac_seconds 1.601 ac_wall 14.0 ac_point_wall 0.0012}]
    kearc::budget::write_page $path "tclsh benches/ci_budget.tcl page=doc/ci_budget.md" $makeup $measured \
        [kearc::budget::rows $measured] 8 {{"unit tests" 60} {"sign-off" 120}} 150
    set text [kearc::slurp $path]
    file delete -force $folder
    list [string match "<!-- Written by tclsh benches/ci_budget.tcl page=doc/ci_budget.md,*" $text] \
         [regexp {\| banks \| 10 \| [^|]+ \| 210 \| 0 \| 1470 \|} $text] \
         [regexp {\| stages \| 90 \| [^|]+ \| 900 \| 0 \| 0 \|} $text] \
         [regexp {\| proxy \| \| \| 1110 \| 490 \| 1470 \|} $text] \
         [regexp {\| one start \| 10.00 s \| [^|]+median of 3 runs \(9.00, 10.00, 11.00 s\) \|} $text] \
         [regexp {\| one transient point \| 50.0 ms \| 50.20 s over 1004 time points at a 1.22 ns maximum step by rusage, 51.0 ms from the wall time \|} $text] \
         [regexp {\| one AC point \| 1.00 ms \| } $text] \
         [regexp {\| imd \| lpf5 \| 9 \| 1 \| 9 \| 2233 AC, 11148 transient, 8 operating points \| 586 \| 87.8 \|} $text] \
         [regexp {\| fault ring-removed \| [^|]+ \| 0 \| 1 \| 0 \| no simulation \|  \| 0.0 \|} $text] \
         [regexp {\| unit tests \| 1.0 \| 1.0 \|} $text] \
         [regexp {\| this measurement \| 2.5 \| 2.5 \|} $text] \
         [regexp {\| CI in all \| [0-9.]+ \| [0-9.]+ \|} $text] \
         [regexp {has 8 cores} $text] [regexp {stands in until} $text] [regexp {60-minute limit} $text]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test page-limit-sense {the page says within or over the limit by the total} -body {
    set folder [kearc::run::folder budget-test-limit]
    set path [file join $folder ci_budget.md]
    set makeup {banks 1 stages 1 units 10 strings 1 string_units 10 fet 31 res 10 mim 147 bank_fet 21 bank_mim 147 stage_fet 10}
    set measured [dict merge $timing {readings {10.0} ops {2.0} tran_points 100 tran_seconds 5.0
        tran_wall 15.0 tran_point_wall 0.05 ac_points 11 ac_seconds 0.011 ac_wall 12.0 ac_point_wall 0.001}]
    set results {}
    foreach seconds {3530 3545} {
        set rows [list [dict create bench a case b set tt corners 1 samples 1 runs 1 load {ac 0 noise 0 tran 0 ops 0} seconds $seconds cpu $seconds]]
        kearc::budget::write_page $path "tclsh benches/ci_budget.tcl" $makeup $measured $rows 8 {{"unit tests" 60}} 0
        regexp {On 8 cores CI would take ([0-9.]+) minutes, (within|over)} [kearc::slurp $path] -> minutes sense
        lappend results $minutes $sense
    }
    file delete -force $folder
    set results
} -result {59.8 within 60.1 over}

# One measurement of a reduced proxy with the real ngspice
test reduced-measure {a reduced proxy is timed by the real ngspice} -body {
    set folder [kearc::run::folder budget-test-reduced]
    puts "  timing a reduced proxy of 1 bank, 1 stage and 10 resistor units in $folder"
    with_budget {repeats 1 tran {step 1.22e-9 points 50} ac {start 1e6 stop 1e7 per_decade 20}} {
        kearc::budget::proxy $folder $::bank {banks 1 transistors 31 units 10}
        set timing [kearc::budget::measure $folder]
    }
    file delete -force $folder
    list [expr {[dict get $timing start] > [dict get $timing op]}] [expr {[dict get $timing op] > 0}] \
         [expr {[dict get $timing tran_points] >= 50}] [expr {[dict get $timing tran_point] > 0}] \
         [dict get $timing ac_points] [expr {[dict get $timing ac_point] > 0}]
} -result {1 1 1 1 21 1}

cleanupTests
