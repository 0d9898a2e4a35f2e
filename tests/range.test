# Bank range from the kit's parameters

source [file join [file dirname [info script]] common.tcl]

set spec [kearc::spec::read [file join $::repository specs lpf5.tcl]]
set kit [kearc::kit::parameters]
set range [kearc::range::compute $spec $kit]

test range-n-fix {n_fix of lpf5} -body {
    dict get $range n_fix
} -result 74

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

cleanupTests
