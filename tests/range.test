# Bank range from the kit's parameters

source [file join [file dirname [info script]] common.tcl]

set spec [kearc::spec::read [file join $::repository specs lpf5.tcl]]
set kit [kearc::kit::parameters]
set range [kearc::range::compute $spec $kit]

test range-n-fix {n_fix of lpf5} -body {
    dict get $range n_fix
} -result 77

test range-aim {the bank reaches 0.60 to 1.62 of nominal} -body {
    list [expr {[dict get $range reach_lo] <= 0.60}] [expr {[dict get $range reach_hi] >= 1.62}]
} -result {1 1}

test range-reach {the reach covers the span needed} -body {
    list [expr {[dict get $range reach_lo] <= [dict get $range span_lo]}] \
         [expr {[dict get $range reach_hi] >= [dict get $range span_hi]}]
} -result {1 1}

test range-hand {spread against a hand calculation} -body {
    # Hand figures: R high at -40 C is 1.15 times 1.182 in the body, C high is 1.163,
    # R low at 85 C is 0.85 times 0.870, C low is 0.852, less the heads
    list [expr {abs([dict get $range rc_max] - 1.58) < 0.01}] [expr {abs([dict get $range rc_min] - 0.630) < 0.01}]
} -result {1 1}

# Swap two corners of a kit dict
proc swapped {kit key} {
    set low [dict get $kit $key low]
    dict set kit $key low [dict get $kit $key high]
    dict set kit $key high $low
    return $kit
}

test range-order-resistor {extremes do not depend on the order of the resistor corners} -body {
    set other [kearc::range::compute $spec [swapped $kit rs]]
    expr {abs([dict get $other rc_max] - [dict get $range rc_max]) < 0.02
          && abs([dict get $other rc_min] - [dict get $range rc_min]) < 0.02}
} -result 1

test range-order-capacitor {extremes do not depend on the order of the MiM corners} -body {
    set other [swapped [swapped $kit ca] dw]
    set other [kearc::range::compute $spec $other]
    expr {abs([dict get $other rc_max] - [dict get $range rc_max]) < 0.02
          && abs([dict get $other rc_min] - [dict get $range rc_min]) < 0.02}
} -result 1

test range-wider-kit {a wider sheet spread lowers n_fix} -body {
    set wide $kit
    dict set wide rs high 2400.0
    expr {[dict get [kearc::range::compute $spec $wide] n_fix] < 74}
} -result 1

test range-fixed-ratio {fixed capacitor against a hand calculation} -body {
    # Hand figures: (8.95 + dw)^2 / (4.4 + dw)^2 with dw 0.055, 0.15 and 0.245 um
    set ratios [dict get $range fixed_ratio]
    list [expr {abs([dict get $ratios low] - 4.0858) < 1e-3}] \
         [expr {abs([dict get $ratios nom] - 4.0) < 1e-9}] \
         [expr {abs([dict get $ratios high] - 3.9186) < 1e-3}]
} -result {1 1 1}

test range-fixed-part {fixed part as built and between whole values} -body {
    list [kearc::range::fixed_part 77 3.9] [kearc::range::fixed_part 79 3.9] \
         [kearc::range::fixed_part 80 3.9] [kearc::range::fixed_part 79.5 3.9] \
         [kearc::range::fixed_part 77.25 4.0]
} -result {75.1 77.1 78.0 77.55 77.25}

test range-edge-hand {edge of n_fix against a hand calculation} -body {
    # Hand figures for 19 fixed capacitors and one unit: code 0 at the highest RC,
    # 1.5868 (19 x 3.9186 + 1 + t) / 0.95, meets the top code at the lowest,
    # 0.62733 (19 x 4.0858 + 1 + t + 127) / 1.02, at t = 0.439 / 1.0553 = 0.416
    list [dict get $range n_fix] [expr {abs([dict get $range n_edge] - 77.416) < 0.005}] \
         [expr {abs([dict get $range n_margin] - 0.416) < 0.005}] \
         [dict get $range bind_lo] [dict get $range bind_hi]
} -result {77 1 1 {res high, poly ff, cap high, -40 C} {res low, poly ss, cap low, 85 C}}

test range-reach-corners {code 0 and the top code reach the span at every corner} -body {
    set side [kearc::tracks::device kearc_cap_unit side]
    set fixed_side [kearc::tracks::device kearc_cap_fixed side]
    set r0 [kearc::range::resistor $kit nom 0 27 sim]
    set c0 [kearc::range::capacitor $kit nom $side]
    set n_nom [dict get $range n_nom]
    set worst_low 0
    set worst_high Inf
    foreach temp {-40 27 85} {
        foreach rcorner {low nom high} {
            foreach bias [list 0 [dict get $kit polycd ss] [dict get $kit polycd ff]] {
                set r [kearc::range::resistor $kit $rcorner $bias $temp physical]
                foreach ccorner {low nom high} {
                    set unit [kearc::range::capacitor $kit $ccorner $side]
                    set rc [expr {$r * $unit / ($r0 * $c0)}]
                    # Count 19 fixed capacitors and one unit in this corner's units
                    set fixed [expr {19 * [kearc::range::capacitor $kit $ccorner $fixed_side] / $unit + 1}]
                    set worst_low [expr {max($worst_low, $rc * $fixed / $n_nom)}]
                    set worst_high [expr {min($worst_high, $rc * ($fixed + 127) / $n_nom)}]
                }
            }
        }
    }
    puts [format "  code 0 reaches %.4f at worst, the top code %.4f" $worst_low $worst_high]
    list [dict get $range n_fix] [expr {$worst_low <= 0.95}] [expr {$worst_high >= 1.02}]
} -result {77 1 1}

# Give the fixed capacitor four units at every MiM corner, keeping the units
proc four_unit_kit {kit} {
    foreach ccorner {low nom high} {
        set scale [expr {((4.4 + [dict get $kit dw $ccorner]) / 4.55) ** 2}]
        dict set kit ca $ccorner [expr {[dict get $kit ca $ccorner] * $scale}]
        dict set kit dw $ccorner 0.15
    }
    return $kit
}

test range-without-edge {without the edge term the rule gives the closed form} -body {
    set plain [kearc::range::compute $spec [four_unit_kit $kit]]
    set closed [expr {127 * [dict get $plain span_lo] / ([dict get $plain span_hi] - [dict get $plain span_lo])}]
    list [dict get $plain n_fix] [expr {abs([dict get $plain n_edge] - $closed) < 1e-6}] \
         [expr {abs($closed - 74.018) < 0.001}] \
         [expr {abs([dict get $plain span_lo] - [dict get $range span_lo]) < 1e-9}]
} -result {74 1 1 1}

# Margin of the spec at which the edge of n_fix falls on a whole value
proc margin_at {range whole} {
    set ratios [dict get $range fixed_ratio]
    set low [expr {[dict get $range rc_max] * [kearc::range::fixed_part $whole [dict get $ratios high]] / 0.95}]
    set fixed [kearc::range::fixed_part $whole [dict get $ratios low]]
    return [expr {[dict get $range rc_min] * ($fixed + 127) / $low - 1}]
}

test range-edge-just-inside {a margin just below the edge at 77 keeps 77} -body {
    set near $spec
    dict set near range_margin [expr {[margin_at $range 77] - 1e-5}]
    set result [kearc::range::compute $near $kit]
    list [dict get $result n_fix] [expr {[dict get $result n_margin] < 0.01}]
} -result {77 1}

test range-edge-just-past {a margin just past the edge at 77 gives 76} -body {
    set near $spec
    dict set near range_margin [expr {[margin_at $range 77] + 1e-5}]
    set result [kearc::range::compute $near $kit]
    list [dict get $result n_fix] [expr {[dict get $result n_margin] > 0.99}]
} -result {76 1}

test range-ends-order {the binding corners do not depend on their order} -body {
    # B has the lower RC but the larger fixed capacitor, so it binds code 0
    set corners {{A 1.5 3.9} {B 1.4 4.2} {C 0.7 4.0}}
    set forward [kearc::range::ends $corners 8 127 0 0]
    set backward [kearc::range::ends [lreverse $corners] 8 127 0 0]
    set found {}
    foreach result [list $forward $backward] {
        lappend found [dict get $result low_corner] [format %.2f [dict get $result low]] \
            [dict get $result high_corner] [format %.2f [dict get $result high]]
    }
    set found
} -result {B 11.76 C 94.50 B 11.76 C 94.50}

test range-order-edge {n_fix and its edge do not depend on the order of the corners} -body {
    set other [swapped [swapped [swapped [swapped $kit ca] dw] rs] head_scale]
    set other [kearc::range::compute $spec $other]
    list [dict get $other n_fix] [expr {abs([dict get $other n_edge] - [dict get $range n_edge]) < 1e-9}] \
        [dict get $other bind_lo] [dict get $other bind_hi]
} -result {77 1 {res low, poly ff, cap low, -40 C} {res high, poly ss, cap high, 85 C}}

# Keep the kit at its nominal corner except for the MiM edge term
proc edge_only_kit {kit} {
    foreach ccorner {low high} {
        foreach key {rs head_scale} {
            dict set kit $key $ccorner [dict get $kit $key nom]
        }
        set scale [expr {((4.4 + [dict get $kit dw nom]) / (4.4 + [dict get $kit dw $ccorner])) ** 2}]
        dict set kit ca $ccorner [expr {[dict get $kit ca nom] * $scale}]
    }
    dict set kit polycd ss 0.0
    dict set kit polycd ff 0.0
    return $kit
}

test range-narrow-spread {a spread so narrow that n_fix may pass 1000 fails} -body {
    set narrow $spec
    dict set narrow temp_min 20.0
    dict set narrow temp_max 30.0
    list [catch {kearc::range::compute $narrow [edge_only_kit $kit]} message] $message
} -result {1 {kearc range: n_fix may exceed 1000 units, more than a bank takes}}

test range-unbounded {an edge term wider than the span needed fails} -body {
    set narrow $spec
    dict set narrow temp_min 20.0
    dict set narrow temp_max 30.0
    dict set narrow opamp_shift 0.0
    dict set narrow range_margin 0.0
    list [catch {kearc::range::compute $narrow [edge_only_kit $kit]} message] $message
} -match glob -result {1 {*n_fix cannot be bounded}}

test range-no-plate {an edge term that eats the plate fails} -body {
    set bad $kit
    dict set bad dw high -4.5
    list [catch {kearc::range::compute $spec $bad} message] $message
} -result {1 {kearc range: the MiM parameters leave a unit no capacitance at the high corner}}

test range-garbled-ratio {a garbled MiM parameter in the kit's dict fails} -body {
    set bad $kit
    dict set bad dw low 0.O55
    list [catch {kearc::range::compute $spec $bad} message] $message
} -result {1 {kearc range: MiM parameter dw at the low corner is not a number: '0.O55'}}

# Copy the kit's model folder with one file changed
proc garbled_kit {file pattern replacement} {
    set root [makeDirectory garbled_pdk]
    set source [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set target [file join $root sky130A libs.tech combined continuous]
    file delete -force [file join $root sky130A]
    file mkdir $target
    foreach path [glob -directory $source parameters_*.spice models_resistors.spice] {
        file copy $path $target
    }
    set handle [open [file join $target $file]]
    set text [read $handle]
    close $handle
    regsub -- $pattern $text $replacement text
    set handle [open [file join $target $file] w]
    puts -nonewline $handle $text
    close $handle
    return $root
}

# Read the kit's parameters under another PDK_ROOT and PDK
proc read_kit {root kitname} {
    set saved [list $::env(PDK_ROOT) [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]]
    set ::env(PDK_ROOT) $root
    set ::env(PDK) $kitname
    set status [catch {kearc::kit::parameters} message]
    lassign $saved ::env(PDK_ROOT) ::env(PDK)
    return [list $status $message]
}

test kit-garbled-sheet {a garbled sheet resistance fails} -body {
    set root [garbled_kit parameters_res_high.spice {2000\.0\+corner_factor} {2OOO.0+corner_factor}]
    read_kit $root sky130A
} -match glob -result {1 {*cannot read sw_sky130_fd_pr__res_xhigh_po_rs*}}

test kit-garbled-edge {a garbled MiM edge term fails} -body {
    set root [garbled_kit parameters_cap_high.spice {(sw_cap_mim_dw = .)1\.5e-07} {\11.5e-O7}]
    read_kit $root sky130A
} -match glob -result {1 {*cannot read sw_cap_mim_dw*}}

test kit-missing-tc {a missing body temperature coefficient fails} -body {
    set root [garbled_kit models_resistors.spice {\.model resbody r tc1} {.model resbody r tcx}]
    read_kit $root sky130A
} -match glob -result {1 {*cannot read resbody*}}

test kit-missing-file {a missing MiM parameter file fails} -body {
    set root [garbled_kit parameters_cap_low.spice x x]
    file delete [file join $root sky130A libs.tech combined continuous parameters_cap_low.spice]
    read_kit $root sky130A
} -match glob -result {1 {*cannot be read*}}

test kit-wrong-name {a kit that is not installed fails} -body {
    read_kit $::env(PDK_ROOT) nokit
} -match glob -result {1 {*kit 'nokit'*}}

# Simulate one unit resistor and one MiM unit at a kit corner
proc simulate_units {corner} {
    set folder [file join $::repository build run tests-range-$corner]
    file delete -force $folder
    file mkdir $folder
    set w [kearc::tracks::device kearc_res_unit w]
    set l [kearc::tracks::device kearc_res_unit l]
    set side [kearc::tracks::device kearc_cap_unit side]
    set deck [join [list \
        "* unit resistor and MiM unit at $corner" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        "xr a 0 0 sky130_fd_pr__res_xhigh_po w=$w l=$l" \
        "va a 0 dc 0.01" \
        "xc c 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" \
        "vc c 0 dc 0 ac 1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print 0.01/(-i(va))" \
        "ac lin 1 1e6 1e6" \
        "print imag(-i(vc))/(2*pi*1e6)" \
        "quit" \
        ".endc" \
        ".end"] \n]
    set handle [open [file join $folder units.sp] w]
    puts $handle $deck
    close $handle
    set output [exec ngspice -b [file join $folder units.sp] 2>@1]
    if {![regexp {0\.01/\(-i\(va\)\)\s*=\s*(\S+)} $output -> ohm]
        || ![regexp {imag\(-i\(vc\)\)/\(2\*pi\*1e6\)\s*=\s*(\S+)} $output -> farad]} {
        error "ngspice printed no unit values at $corner:\n$output"
    }
    file delete -force $folder
    return [list $ohm [expr {$farad * 1e15}]]
}

# Compare ngspice with the Tcl model at 27 C, which ngspice evaluates without the body's coefficient
foreach {corner rcorner ccorner bias} {tt nom nom {} ss nom nom ss ff nom nom ff ll low low {} hh high high {}} {
    test range-ngspice-$corner "unit values at $corner against ngspice" -body {
        lassign [simulate_units $corner] ohm femto
        set polycd [expr {$bias eq "" ? 0 : [dict get $kit polycd $bias]}]
        set model_ohm [kearc::range::resistor $kit $rcorner $polycd 27 sim]
        set model_ff [kearc::range::capacitor $kit $ccorner [kearc::tracks::device kearc_cap_unit side]]
        puts "  $corner: R $ohm against $model_ohm Ohm, C $femto against $model_ff fF"
        list [expr {abs($ohm / $model_ohm - 1) < 0.003}] [expr {abs($femto / $model_ff - 1) < 0.003}]
    } -result {1 1}
}

# Simulate a MiM unit and the fixed capacitor at a kit corner
proc simulate_fixed {corner} {
    set folder [file join $::repository build run tests-range-fixed-$corner]
    file delete -force $folder
    file mkdir $folder
    set side [kearc::tracks::device kearc_cap_unit side]
    set fixed_side [kearc::tracks::device kearc_cap_fixed side]
    set deck [join [list \
        "* MiM unit and fixed capacitor at $corner" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        "xu u 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" \
        "vu u 0 dc 0 ac 1" \
        "xf f 0 sky130_fd_pr__cap_mim_m3_1 w=$fixed_side l=$fixed_side" \
        "vf f 0 dc 0 ac 1" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 1e6 1e6" \
        "print imag(i(vf))/imag(i(vu))" \
        "quit" \
        ".endc" \
        ".end"] \n]
    set handle [open [file join $folder fixed.sp] w]
    puts $handle $deck
    close $handle
    set output [exec ngspice -b [file join $folder fixed.sp] 2>@1]
    if {![regexp {imag\(i\(vf\)\)/imag\(i\(vu\)\)\s*=\s*(\S+)} $output -> ratio]} {
        error "ngspice printed no capacitor ratio at $corner:\n$output"
    }
    file delete -force $folder
    return $ratio
}

# Compare the fixed capacitor's worth in units with ngspice at each MiM corner
foreach {corner ccorner} {tt nom ll low hh high} {
    test range-ngspice-fixed-$corner "fixed capacitor in units at $corner against ngspice" -body {
        set ratio [simulate_fixed $corner]
        set model [dict get $range fixed_ratio $ccorner]
        puts "  $corner: fixed capacitor $ratio against $model units"
        expr {abs($ratio / $model - 1) < 1e-4}
    } -result 1
}

cleanupTests
