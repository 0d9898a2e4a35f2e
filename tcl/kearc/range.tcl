# Capacitor bank range

namespace eval kearc::range {
    # Units that one kearc_cap_fixed stands for in the bank
    variable fixed_units 4
}

# Resistance of the unit resistor in Ohm
# mode sim follows ngspice, whose behavioural body has no temperature
# coefficient and reads the poly bias in metres; mode physical applies both.
proc kearc::range::resistor {kit corner polycd temp mode} {
    set w [kearc::tracks::device kearc_res_unit w]
    set l [kearc::tracks::device kearc_res_unit l]
    set rs [dict get $kit rs $corner]
    set bias [expr {$mode eq "physical" ? $polycd : $polycd * 1e-6}]

    set weff [expr {$w - [dict get $kit wcut] + 2 * $bias}]
    set crowd [expr {[dict get $kit crowd] * max([dict get $kit crowd_width] - $w, 0)}]
    set leff [expr {$l - [dict get $kit lcut]}]
    set head [expr {[dict get $kit head_num] / ($weff - $crowd + [dict get $kit head_width])
                    * [dict get $kit head_scale $corner]}]
    set body [expr {$rs * $leff / ($weff - $crowd)}]

    # Apply temperature coefficients
    set dt [expr {$temp - [dict get $kit head_tnom]}]
    set head [expr {$head * (1 + [dict get $kit head_tc1] * $dt + [dict get $kit head_tc2] * $dt * $dt)}]
    if {$mode eq "physical"} {
        set tc1 [expr {[dict get $kit body_tc1] + [dict get $kit body_tc1_rs] * $rs}]
        set dt [expr {$temp - [dict get $kit body_tnom]}]
        set body [expr {$body * (1 + $tc1 * $dt + [dict get $kit body_tc2] * $dt * $dt)}]
    }
    return [expr {2 * $head + $body}]
}

# Capacitance of a MiM unit of the given side in fF
proc kearc::range::capacitor {kit corner side} {
    set edge [expr {$side + [dict get $kit dw $corner]}]
    return [expr {[dict get $kit ca $corner] * $edge * $edge}]
}

# Fixed part of a bank in units of one corner, for n_fix units at tt
# A whole n_fix is the bank as built, floor(n_fix/4) fixed capacitors of the
# given ratio and the rest units. Between whole values the part is
# interpolated, so that the edge of n_fix can be found as a real number.
proc kearc::range::fixed_part {n_fix ratio} {
    variable fixed_units
    set whole [expr {int(floor($n_fix))}]
    set next [expr {$whole + 1}]
    set below [expr {$whole / $fixed_units * $ratio + $whole % $fixed_units}]
    set above [expr {$next / $fixed_units * $ratio + $next % $fixed_units}]
    return [expr {$below + ($n_fix - $whole) * ($above - $below)}]
}

# Bounds on n_nom that reach both ends at every corner
# Each corner is {name rc ratio}. Code 0 must reach the op-amp shift below
# nominal, which sets the least n_nom, and the top code the margin above it,
# which sets the greatest. The corner that sets each bound is kept.
proc kearc::range::ends {corners n_fix steps shift margin} {
    set low -Inf
    set high Inf
    set low_corner ""
    set high_corner ""
    foreach corner $corners {
        lassign $corner name rc ratio
        set fixed [fixed_part $n_fix $ratio]
        set need [expr {$rc * $fixed / (1 - $shift)}]
        if {$need > $low} {
            set low $need
            set low_corner $name
        }
        set need [expr {$rc * ($fixed + $steps) / (1 + $margin)}]
        if {$need < $high} {
            set high $need
            set high_corner $name
        }
    }
    return [dict create low $low high $high low_corner $low_corner high_corner $high_corner]
}

# Work out n_fix, the span and the step of a bank
proc kearc::range::compute {spec {kit {}}} {
    variable fixed_units
    if {$kit eq ""} {
        set kit [kearc::kit::parameters]
    }
    set side [kearc::tracks::device kearc_cap_unit side]
    set fixed_side [kearc::tracks::device kearc_cap_fixed side]
    set bits [dict get $spec bank_bits]
    set steps [expr {(1 << $bits) - 1}]
    set shift [dict get $spec opamp_shift]
    set margin [dict get $spec range_margin]

    # Reference the simulated typical corner at 27 C
    set r0 [resistor $kit nom 0 27 sim]
    set c0 [capacitor $kit nom $side]

    # Weigh the fixed capacitor in units of each MiM corner
    # The edge term dw does not scale with area, so the fixed capacitor is
    # worth four units only where dw is what the layout was drawn for.
    set ratios [dict create]
    foreach ccorner {low nom high} {
        foreach key {ca dw} {
            if {![string is double -strict [dict get $kit $key $ccorner]]} {
                kearc::fail "kearc range: MiM parameter $key at the $ccorner corner is not a number: '[dict get $kit $key $ccorner]'"
            }
        }
        if {!([dict get $kit ca $ccorner] > 0 && $side + [dict get $kit dw $ccorner] > 0)} {
            kearc::fail "kearc range: the MiM parameters leave a unit no capacitance at the $ccorner corner"
        }
        dict set ratios $ccorner [expr {[capacitor $kit $ccorner $fixed_side] / [capacitor $kit $ccorner $side]}]
    }

    # Sweep the physical extremes
    set rc_min Inf
    set rc_max 0
    set corners {}
    foreach temp [list [dict get $spec temp_min] 27 [dict get $spec temp_max]] {
        foreach rcorner {low nom high} {
            foreach bias [list 0 [dict get $kit polycd ss] [dict get $kit polycd ff]] fet {tt ss ff} {
                set r [resistor $kit $rcorner $bias $temp physical]
                foreach ccorner {low nom high} {
                    set c [capacitor $kit $ccorner $side]
                    set rc [expr {$r * $c / ($r0 * $c0)}]
                    set rc_min [expr {min($rc_min, $rc)}]
                    set rc_max [expr {max($rc_max, $rc)}]
                    set name [format "res %s, poly %s, cap %s, %g C" $rcorner $fet $ccorner $temp]
                    lappend corners [list $name $rc [dict get $ratios $ccorner]]
                }
            }
        }
    }

    # Span needed, widened for the op-amp shift at code 0 and a margin at the top
    set span_lo [expr {(1 - $shift) / $rc_max}]
    set span_hi [expr {(1 + $margin) / $rc_min}]
    if {$span_lo >= 1 || $span_hi <= 1} {
        kearc::fail "kearc range: the RC spread does not bracket the nominal value"
    }

    # Bound n_fix by the fixed part's least and greatest worth per unit
    # Above steps / spread even the two corners of extreme RC cannot both be
    # reached, whatever the fixed part is worth there, so the scan stops there.
    set least [expr {min(1.0, [tcl::mathfunc::min {*}[dict values $ratios]] / $fixed_units)}]
    set most [expr {max(1.0, [tcl::mathfunc::max {*}[dict values $ratios]] / $fixed_units)}]
    set spread [expr {$span_hi * $least / $span_lo - $most}]
    if {$spread <= 0} {
        kearc::fail "kearc range: the fixed capacitor's worth per unit varies more than the span needed, so n_fix cannot be bounded"
    }
    if {$steps / $spread > 1000} {
        kearc::fail "kearc range: n_fix may exceed 1000 units, more than a bank takes"
    }
    set limit [expr {int(floor($steps / $spread))}]

    # Choose the largest fixed part that still reaches both ends at every corner
    set n_fix 0
    for {set count 0} {$count <= $limit} {incr count} {
        set bounds [ends $corners $count $steps $shift $margin]
        if {[dict get $bounds low] <= [dict get $bounds high]} {
            set n_fix $count
        }
    }
    set bounds [ends $corners $n_fix $steps $shift $margin]
    set low_nominal [dict get $bounds low]
    set high_nominal [dict get $bounds high]
    set n_nom [expr {($low_nominal + $high_nominal) / 2}]

    # Find the real n_fix where the two ends meet
    # The gap between the bounds is concave between two whole values and
    # changes sign there, so a fixed count of halvings finds the one crossing.
    set below $n_fix
    set above [expr {$n_fix + 1.0}]
    for {set count 0} {$count < 60} {incr count} {
        set middle [expr {($below + $above) / 2}]
        set edge [ends $corners $middle $steps $shift $margin]
        if {[dict get $edge low] <= [dict get $edge high]} {
            set below $middle
        } else {
            set above $middle
        }
    }
    set edge [ends $corners $below $steps $shift $margin]

    # Refer the reach to the extreme corners
    # The fixed part is worth a different number of units at each MiM corner,
    # so each reach is its bound on n_nom scaled to the corner of the extreme
    # RC, where it compares with the span needed.
    set reach_lo [expr {$low_nominal * (1 - $shift) / ($rc_max * $n_nom)}]
    set reach_hi [expr {$high_nominal * (1 + $margin) / ($rc_min * $n_nom)}]

    # Take the step at code 0 where the fixed part is smallest
    set fewest Inf
    foreach corner $corners {
        set fewest [expr {min($fewest, [fixed_part $n_fix [lindex $corner 2]])}]
    }

    return [dict create \
        bits $bits steps $steps unit_ff $c0 unit_ohm $r0 fixed_ratio $ratios \
        rc_min $rc_min rc_max $rc_max span_lo $span_lo span_hi $span_hi \
        n_fix $n_fix n_nom $n_nom n_edge $below n_margin [expr {$below - $n_fix}] \
        bind_lo [dict get $edge low_corner] bind_hi [dict get $edge high_corner] \
        reach_lo $reach_lo reach_hi $reach_hi \
        step [expr {1 / $n_nom}] worst_step [expr {1.0 / $fewest}] \
        base_pf [expr {$n_nom * $c0 / 1000}]]
}
