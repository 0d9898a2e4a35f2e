# Capacitor bank range

namespace eval kearc::range {}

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

# Work out n_fix, the span and the step of a bank
proc kearc::range::compute {spec {kit {}}} {
    if {$kit eq ""} {
        set kit [kearc::kit::parameters]
    }
    set side [kearc::tracks::device kearc_cap_unit side]
    set bits [dict get $spec bank_bits]
    set steps [expr {(1 << $bits) - 1}]

    # Reference the simulated typical corner at 27 C
    set r0 [resistor $kit nom 0 27 sim]
    set c0 [capacitor $kit nom $side]

    # Sweep the physical extremes
    set rc_min Inf
    set rc_max 0
    foreach temp [list [dict get $spec temp_min] 27 [dict get $spec temp_max]] {
        foreach rcorner {low nom high} {
            foreach bias [list 0 [dict get $kit polycd ss] [dict get $kit polycd ff]] {
                set r [resistor $kit $rcorner $bias $temp physical]
                foreach ccorner {low nom high} {
                    set c [capacitor $kit $ccorner $side]
                    set rc [expr {$r * $c / ($r0 * $c0)}]
                    set rc_min [expr {min($rc_min, $rc)}]
                    set rc_max [expr {max($rc_max, $rc)}]
                }
            }
        }
    }

    # Span needed, widened for the op-amp shift at code 0 and a margin at the top
    set span_lo [expr {(1 - [dict get $spec opamp_shift]) / $rc_max}]
    set span_hi [expr {(1 + [dict get $spec range_margin]) / $rc_min}]
    if {$span_lo >= 1 || $span_hi <= 1} {
        kearc::fail "kearc range: the RC spread does not bracket the nominal value"
    }

    # Choose the largest fixed part that still reaches both ends
    set n_fix [expr {int(floor($steps * $span_lo / ($span_hi - $span_lo)))}]
    set low_nominal [expr {$n_fix / $span_lo}]
    set high_nominal [expr {($n_fix + $steps) / $span_hi}]
    set n_nom [expr {($low_nominal + $high_nominal) / 2}]

    return [dict create \
        bits $bits steps $steps unit_ff $c0 unit_ohm $r0 \
        rc_min $rc_min rc_max $rc_max span_lo $span_lo span_hi $span_hi \
        n_fix $n_fix n_nom $n_nom \
        reach_lo [expr {$n_fix / $n_nom}] reach_hi [expr {($n_fix + $steps) / $n_nom}] \
        step [expr {1 / $n_nom}] worst_step [expr {1.0 / $n_fix}] \
        base_pf [expr {$n_nom * $c0 / 1000}]]
}
