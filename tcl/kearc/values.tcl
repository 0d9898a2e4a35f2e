# Component values

namespace eval kearc::values {
    # Resistor strings: n series by p parallel units
    variable n_max 64
    variable p_max 4

    # Quantization
    # Each op-amp output may peak up to scale_tolerance away from the
    # filter's output, and limit is the largest error of any R_k C_i. A
    # resistor whose nearest string is further than single_limit off gets a
    # second string in parallel. The fixed part of a bank is never moved to
    # trim a product, since an offset changes that capacitor's share with the
    # code and costs ripple away from the nominal code.
    variable single_limit 0.002
    variable scale_tolerance 0.10
    variable limit 0.005

    # Sweep for the peaks, points per decade from 1e-3 to 1e2 of the bandedge
    variable per_decade 200

    # Parameters of the command beyond the specification
    variable schema {
        {base_pf real   1.0   20.0  {}}
        {k       multiples 1   8     {}}
        {vicm    real   0.3   1.2   {}}
        {legs    choice {inputs both} {} {}}
        {view    choice {table spice strings legs} {} table}
    }
}

# Complex arithmetic on {re im} pairs
proc kearc::values::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc kearc::values::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc kearc::values::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc kearc::values::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Solve (j w I + W) V = -W_u for the node voltages, per unit input
# Gaussian elimination with partial pivoting on a small complex system.
proc kearc::values::solve {rates inputs w} {
    set size [llength $inputs]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set value [lindex $rates $i $j]
            lappend row [list $value [expr {$i == $j ? $w : 0.0}]]
        }
        lappend row [list [expr {-[lindex $inputs $i]}] 0.0]
        lappend rows $row
    }
    for {set c 0} {$c < $size} {incr c} {
        set best $c
        for {set r [expr {$c + 1}]} {$r < $size} {incr r} {
            if {[cabs [lindex $rows $r $c]] > [cabs [lindex $rows $best $c]]} {
                set best $r
            }
        }
        if {$best != $c} {
            set swap [lindex $rows $c]
            lset rows $c [lindex $rows $best]
            lset rows $best $swap
        }
        set pivot [lindex $rows $c $c]
        if {[cabs $pivot] == 0} {
            error "kearc: singular network at $w rad/s"
        }
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $c} {
                continue
            }
            set factor [cdiv [lindex $rows $r $c] $pivot]
            for {set j $c} {$j <= $size} {incr j} {
                lset rows $r $j [csub [lindex $rows $r $j] [cmul $factor [lindex $rows $c $j]]]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [cdiv [lindex $rows $i $size] [lindex $rows $i $i]]
    }
    return $result
}

# Magnitudes of every node at w
proc kearc::values::magnitudes {rates inputs w} {
    return [lmap value [solve $rates $inputs $w] {cabs $value}]
}

# Largest magnitude of every node over frequency
# A log sweep finds each node's highest sample, and a fixed count of
# golden-section steps between its neighbours refines it.
proc kearc::values::peaks {rates inputs bandedge} {
    variable per_decade
    set w0 [expr {2 * $kearc::cheby::pi * $bandedge}]
    set count [expr {5 * $per_decade}]
    set size [llength $inputs]
    set best [lrepeat $size 0.0]
    set where [lrepeat $size 0]
    set grid {}
    for {set i 0} {$i <= $count} {incr i} {
        set w [expr {$w0 * pow(10.0, -3.0 + 5.0 * $i / $count)}]
        lappend grid $w
        set index 0
        foreach m [magnitudes $rates $inputs $w] {
            if {$m > [lindex $best $index]} {
                lset best $index $m
                lset where $index $i
            }
            incr index
        }
    }
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    for {set node 0} {$node < $size} {incr node} {
        set i [lindex $where $node]
        set a [lindex $grid [expr {max($i - 1, 0)}]]
        set b [lindex $grid [expr {min($i + 1, $count)}]]
        for {set step 0} {$step < 60} {incr step} {
            set c [expr {$b - $golden * ($b - $a)}]
            set d [expr {$a + $golden * ($b - $a)}]
            if {[lindex [magnitudes $rates $inputs $c] $node] > [lindex [magnitudes $rates $inputs $d] $node]} {
                set b $d
            } else {
                set a $c
            }
        }
        set m [lindex [magnitudes $rates $inputs [expr {($a + $b) / 2}]] $node]
        lset best $node [expr {max($m, [lindex $best $node])}]
    }
    return $best
}

# Build the unscaled network of the cascade
# Each integrator i obeys s V_i = -sum_j W_ij V_j - W_iu u. A first-order
# section is a lossy integrator. A biquad is a lossy integrator A and an
# integrator B, with the loop closed by a crossed connection (W_AB < 0).
proc kearc::values::network {sections order ripple} {
    set names {}
    set kinds {}
    foreach section $sections {
        if {[dict get $section kind] eq "fos"} {
            lappend names fos
            lappend kinds fos
        } else {
            lappend names [dict get $section name]a [dict get $section name]b
            lappend kinds lossy integrator
        }
    }
    set size [llength $names]
    set rates [lrepeat $size [lrepeat $size 0.0]]
    set inputs [lrepeat $size 0.0]

    # Put the even-order passband offset into the last section
    set gain_last [expr {$order % 2 ? 1.0 : 1.0 / sqrt(pow(10.0, $ripple / 10.0))}]
    set previous ""
    set index 0
    foreach section $sections {
        set w0 [dict get $section w0]
        set gain [expr {$section eq [lindex $sections end] ? $gain_last : 1.0}]
        if {[dict get $section kind] eq "fos"} {
            lset rates $index $index $w0
            set drive [expr {$w0 * $gain}]
            set a $index
            incr index
        } else {
            set a $index
            set b [expr {$index + 1}]
            lset rates $a $a [expr {$w0 / [dict get $section q]}]
            lset rates $a $b [expr {-$w0}]
            lset rates $b $a $w0
            set drive [expr {$w0 * $gain}]
            incr index 2
        }
        if {$previous eq ""} {
            lset inputs $a $drive
        } else {
            lset rates $a $previous $drive
        }
        set previous [expr {$index - 1}]
    }

    # Make the DC gain positive by crossing the filter's input
    set dc [lindex [solve $rates $inputs 0.0] end 0]
    if {$dc < 0} {
        set inputs [lmap value $inputs {expr {-$value}}]
    }
    return [dict create names $names kinds $kinds rates $rates inputs $inputs]
}

# Scale every node to the output's peak
proc kearc::values::scale {network bandedge} {
    set rates [dict get $network rates]
    set inputs [dict get $network inputs]
    set peaks [peaks $rates $inputs $bandedge]
    set target [lindex $peaks end]
    set factors [lmap peak $peaks {expr {$target / $peak}}]
    lset factors end 1.0
    return [apply_scale $network $factors]
}

# Apply node scale factors a_i: W_ij becomes W_ij a_i / a_j
proc kearc::values::apply_scale {network factors} {
    set rates [dict get $network rates]
    set inputs [dict get $network inputs]
    set size [llength $inputs]
    for {set i 0} {$i < $size} {incr i} {
        set ai [lindex $factors $i]
        for {set j 0} {$j < $size} {incr j} {
            lset rates $i $j [expr {[lindex $rates $i $j] * $ai / [lindex $factors $j]}]
        }
        lset inputs $i [expr {[lindex $inputs $i] * $ai}]
    }
    dict set network rates $rates
    dict set network inputs $inputs
    dict set network factors $factors
    return $network
}

# Every value n/p of a string, sorted, as {ratio n p}
# Of equal ratios the one with the fewest units is kept.
proc kearc::values::grid {} {
    variable n_max
    variable p_max
    variable grid_cache
    if {[info exists grid_cache]} {
        return $grid_cache
    }
    set seen [dict create]
    for {set p 1} {$p <= $p_max} {incr p} {
        for {set n 1} {$n <= $n_max} {incr n} {
            set key [format %.12g [expr {double($n) / $p}]]
            if {![dict exists $seen $key]} {
                dict set seen $key [list [expr {double($n) / $p}] $n $p]
            }
        }
    }
    set grid_cache [lsort -real -index 0 [dict values $seen]]
    return $grid_cache
}

# Nearest string to a ratio x = R / R_unit, as {ratio n p}
proc kearc::values::nearest {x} {
    if {![kearc::measure::number $x] || $x <= 0} {
        kearc::fail "kearc values: no string has a ratio of '$x' units"
    }
    set best ""
    set error Inf
    foreach entry [grid] {
        set e [expr {abs(log([lindex $entry 0] / $x))}]
        if {$e < $error} {
            set error $e
            set best $entry
        }
    }
    return $best
}

# Strings for a local resistor of ratio x, as a list of {ratio n p}
# Two strings in parallel are chosen by the least error, then the fewest
# units. A local resistor has no leg, so its second string costs only area.
proc kearc::values::local_strings {x} {
    variable single_limit
    variable n_max
    variable p_max
    if {![kearc::measure::number $x] || $x > $n_max * exp($single_limit) || $x < 0.5 / $p_max * exp(-$single_limit)} {
        kearc::fail "kearc values: no string or pair of strings comes near $x units"
    }
    set single [nearest $x]
    set single_error [expr {abs(log([lindex $single 0] / $x))}]
    if {$single_error <= $single_limit} {
        return [list $single]
    }
    set best [list [cost $single_error [units [list $single]]] [list $single]]
    foreach first [grid] {
        set r1 [lindex $first 0]
        if {$r1 <= $x} {
            continue
        }
        set second [nearest [expr {1.0 / (1.0 / $x - 1.0 / $r1)}]]
        set total [expr {1.0 / (1.0 / $r1 + 1.0 / [lindex $second 0])}]
        set error [expr {abs(log($total / $x))}]
        set rank [cost $error [units [list $first $second]]]
        if {$best eq "" || $rank < [lindex $best 0]} {
            set best [list $rank [list $first $second]]
        }
    }
    return [lindex $best 1]
}

# Ratio of strings in parallel
proc kearc::values::parallel {strings} {
    if {![llength $strings]} {
        error "kearc: no strings to put in parallel"
    }
    set conductance 0.0
    foreach string $strings {
        set conductance [expr {$conductance + 1.0 / [lindex $string 0]}]
    }
    return [expr {1.0 / $conductance}]
}

# Strings whose ratio lies within a log window around x
proc kearc::values::within {x window} {
    set low [expr {$x * exp(-$window)}]
    set high [expr {$x * exp($window)}]
    set result {}
    foreach entry [grid] {
        set r [lindex $entry 0]
        if {$r >= $low && $r <= $high} {
            lappend result $entry
        }
    }
    return $result
}

# Resistor elements of a network, one per nonzero rate
# Each element names its section, role, row and column (-1 for the input).
proc kearc::values::elements {network} {
    set names [dict get $network names]
    set kinds [dict get $network kinds]
    set rates [dict get $network rates]
    set inputs [dict get $network inputs]
    set size [llength $names]
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        set name [lindex $names $i]
        set section [expr {$name eq "fos" ? "fos" : [string range $name 0 end-1]}]
        set kind [lindex $kinds $i]
        for {set j -1} {$j < $size} {incr j} {
            set rate [expr {$j < 0 ? [lindex $inputs $i] : [lindex $rates $i $j]}]
            if {$rate == 0} {
                continue
            }
            if {$j == $i} {
                set role [expr {$kind eq "fos" ? "rf" : "rq"}]
            } elseif {$kind eq "integrator"} {
                set role rint
            } elseif {$j == $i + 1} {
                set role rloop
            } else {
                set role rin
            }
            lappend result [dict create name ${section}_$role section $section role $role \
                row $i column $j rate $rate]
        }
    }
    return $result
}

# Ratio R / R_unit of an element for adjustments u and fixed-part offsets
proc kearc::values::ratio {element capacitances adjust r_unit} {
    set i [dict get $element row]
    set j [dict get $element column]
    set uj [expr {$j < 0 ? 1.0 : [lindex $adjust $j]}]
    set rate [expr {abs([dict get $element rate]) * [lindex $adjust $i] / $uj}]
    return [expr {1.0 / ($rate * [lindex $capacitances $i] * $r_unit)}]
}

# Quantize a scaled network
# Walking back from the output, each integrator's local resistor takes the
# nearest string, or two in parallel. Each biquad's loop pair takes the
# strings whose product comes nearest, and the lossy node's scale splits the
# product error evenly between them. Each section's input resistor then sets
# the scale of the node that drives it, so it is exact while that scale stays
# within the tolerance. The filter's own input resistor sets the passband
# gain and takes a second string where one is too coarse for it.
proc kearc::values::quantize {network capacitances r_unit} {
    variable scale_tolerance
    set names [dict get $network names]
    set kinds [dict get $network kinds]
    set size [llength $names]
    set elements [elements $network]
    set window [expr {log(1 + $scale_tolerance)}]
    set adjust [lrepeat $size 1.0]
    set chosen [dict create]

    # Index the elements by row and column
    set by [dict create]
    foreach element $elements {
        dict set by [dict get $element row],[dict get $element column] $element
    }

    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set kind [lindex $kinds $i]
        if {$kind eq "integrator"} {
            continue
        }

        # Choose the local resistor
        set self [dict get $by $i,$i]
        dict set chosen $i,$i [local_strings [ratio $self $capacitances $adjust $r_unit]]

        # Choose the loop pair of a biquad
        if {$kind eq "lossy"} {
            set b [expr {$i + 1}]
            set xf [ratio [dict get $by $b,$i] $capacitances $adjust $r_unit]
            set xb [ratio [dict get $by $i,$b] $capacitances $adjust $r_unit]
            set best [loop_pair $xf $xb [lindex $adjust $i] $window]
            if {$best eq ""} {
                kearc::fail "kearc values: no strings for the loop of [lindex $names $i] within the scale tolerance"
            }
            lassign $best forward back u
            lset adjust $i $u
            dict set chosen $b,$i $forward
            dict set chosen $i,$b $back
        }

        # Find this section's input resistor
        set input ""
        foreach key [dict keys $by $i,*] {
            set element [dict get $by $key]
            if {[dict get $element role] eq "rin"} {
                set input $element
            }
        }
        set j [dict get $input column]
        set x [ratio $input $capacitances $adjust $r_unit]
        if {$j < 0} {
            dict set chosen $i,$j [local_strings $x]
            continue
        }

        # Take the nearest string that the driving node's scale can reach
        # Its ratio grows with u_j, the scale of the node that drives it.
        # Where no single string lies within reach, the scale stops at the
        # edge of its window and two strings in parallel meet the ratio there.
        set best ""
        foreach q [within $x [expr {2 * $window}]] {
            set u [expr {[lindex $adjust $j] * [lindex $q 0] / $x}]
            if {abs(log($u)) <= $window && ($best eq "" || abs(log($u)) < abs(log([lindex $best 1])))} {
                set best [list [list $q] $u]
            }
        }
        if {$best eq ""} {
            set u [expr {[lindex $adjust $j] * [lindex [nearest $x] 0] / $x}]
            set u [expr {min(max($u, exp(-$window)), exp($window))}]
            set best [list [local_strings [expr {$x * $u / [lindex $adjust $j]}]] $u]
        }
        lassign $best strings u
        lset adjust $j $u
        dict set chosen $i,$j $strings
    }
    return [dict create adjust $adjust chosen $chosen elements $elements]
}

# Units of a list of strings
proc kearc::values::units {strings} {
    set count 0
    foreach string $strings {
        incr count [expr {[lindex $string 1] * [lindex $string 2]}]
    }
    return $count
}

# Rank a choice: within single_limit by units, beyond it by error
proc kearc::values::cost {error units} {
    variable single_limit
    if {$error <= $single_limit} {
        return [expr {$units + $error}]
    }
    return [expr {1e6 + 1e9 * $error}]
}

# Strings of a biquad's loop pair, as {forward back u}
# xf is the ratio of the resistor into the integrator, xb that of the one
# back into the lossy node, and u0 the lossy node's scale. One of the two
# is a single string within the scale window, the other the single string or
# parallel pair that brings the product nearest. u splits the product error.
proc kearc::values::loop_pair {xf xb u0 window} {
    set product [expr {$xf * $xb}]
    set best ""
    foreach side {forward back} {
        set x [expr {$side eq "forward" ? $xf : $xb}]
        foreach q [within $x [expr {2 * $window}]] {
            set other [local_strings [expr {$product / [lindex $q 0]}]]
            set pair [expr {$side eq "forward" ? [list [list $q] $other] : [list $other [list $q]]}]
            lassign $pair forward back
            set rf [parallel $forward]
            set rb [parallel $back]
            set error [expr {abs(log($rf * $rb / $product)) / 2}]

            # Split the error with the lossy node's scale
            # x_forward grows with the scale and x_back falls with it.
            set shift [expr {(log($rf / $xf) - log($rb / $xb)) / 2}]
            set u [expr {$u0 * exp($shift)}]
            if {abs(log($u)) > $window} {
                continue
            }
            set rank [cost $error [expr {[units $forward] + [units $back]}]]
            if {$best eq "" || $rank < [lindex $best 0]} {
                set best [list $rank $forward $back $u]
            }
        }
    }
    return [lrange $best 1 end]
}

# Largest product error of the resistors that do not set the gain, as {error name}
proc kearc::values::worst_error {resistors} {
    set worst ""
    set name ""
    foreach resistor $resistors {
        if {[dict get $resistor gain_setting]} {
            continue
        }
        set error [dict get $resistor error]
        if {![string is double -strict $error]} {
            error "kearc: resistor [dict get $resistor name] has no error figure"
        }
        if {$worst eq "" || abs($error) > abs($worst)} {
            set worst $error
            set name [dict get $resistor name]
        }
    }
    if {$worst eq ""} {
        error "kearc: no resistor to judge"
    }
    return [list $worst $name]
}

# Refuse a worst product error past the limit on either side
proc kearc::values::hold_products {resistors} {
    variable limit
    lassign [worst_error $resistors] worst name
    if {abs($worst) > $limit} {
        kearc::fail [format "kearc values: %s is %+.3f %% off its ideal R_k C_i, beyond the %.2f %% that quantization may leave" \
            $name [expr {100 * $worst}] [expr {100 * $limit}]]
    }
    return [list $worst $name]
}

# Output nets of integrator i
proc kearc::values::outputs {names i} {
    if {$i < 0} {
        return {INP INN}
    }
    if {$i == [llength $names] - 1} {
        return {OUTP OUTN}
    }
    set name [lindex $names $i]
    return [list ${name}_op ${name}_on]
}

# Summing nodes of integrator i, each with the output its capacitor joins
proc kearc::values::summing {names i} {
    set name [lindex $names $i]
    lassign [outputs $names $i] op on
    return [list [list ${name}_xn $op] [list ${name}_xp $on]]
}

# Frequency in Hz where a network's output falls a number of dB below its peak
proc kearc::values::crossing {rates inputs bandedge peak drop_db} {
    set target [expr {$peak * pow(10.0, -$drop_db / 20.0)}]
    set low [expr {2 * $kearc::cheby::pi * $bandedge * 0.5}]
    set high [expr {$low * 8}]
    if {[lindex [magnitudes $rates $inputs $low] end] < $target || [lindex [magnitudes $rates $inputs $high] end] > $target} {
        kearc::fail "kearc values: the -$drop_db dB point lies outside 0.5 to 4 times the bandedge"
    }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [magnitudes $rates $inputs $middle] end] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high) / (2 * $kearc::cheby::pi)}]
}

# Parse a list of capacitance multiples, one per integrator
proc kearc::values::multiples {word count} {
    set values [split [string trim $word] ,]
    if {[llength $values] == 1 && $count > 1} {
        set values [lrepeat $count [lindex $values 0]]
    }
    set bad "kearc values: k must be one whole number from 1 to 8, or $count of them separated by commas, got '$word'"
    if {[llength $values] != $count} {
        kearc::fail $bad
    }
    foreach value $values {
        if {![regexp {^[1-8]$} $value]} {
            kearc::fail $bad
        }
    }
    return $values
}

# Size every component of a specification
# options holds base_pf, k, vicm and legs. r_unit is the unit resistor in
# Ohm and units the bank's nominal unit count, both at tt.
proc kearc::values::design {spec options r_unit units} {
    variable limit
    set order [dict get $spec order]
    set ripple [dict get $spec ripple_db]
    set bandedge [dict get $spec bandedge_hz]
    set vocm [dict get $spec vocm]
    set vicm [dict get $options vicm]
    if {$vicm >= $vocm} {
        kearc::fail "kearc values: vicm must lie below vocm ($vocm V), got $vicm V"
    }

    # Network, node scaling and capacitances
    set poles [kearc::cheby::poles $order $ripple $bandedge]
    set sections [kearc::cheby::sections $poles]
    set network [scale [network $sections $order $ripple] $bandedge]
    set names [dict get $network names]
    set size [llength $names]
    set ks [multiples [dict get $options k] $size]
    set base [expr {[dict get $options base_pf] * 1e-12}]
    set capacitances [lmap k $ks {expr {$k * $base}}]
    set q [quantize $network $capacitances $r_unit]
    set adjust [dict get $q adjust]
    set factors [lmap a [dict get $network factors] u $adjust {expr {$a * $u}}]
    set network [apply_scale $network $adjust]
    dict set network factors $factors

    # Resistors with their strings and nets
    set resistors {}
    set real_rates [lrepeat $size [lrepeat $size 0.0]]
    set real_inputs [lrepeat $size 0.0]
    foreach element [elements $network] {
        set i [dict get $element row]
        set j [dict get $element column]
        set strings [dict get [dict get $q chosen] $i,$j]
        set ratio [parallel $strings]
        lassign [lindex $strings 0] - n p
        set rate [dict get $element rate]
        set ideal [expr {1.0 / (abs($rate) * [lindex $capacitances $i])}]
        set ohms [expr {$ratio * $r_unit}]
        set error [expr {$ohms / $ideal - 1}]
        set gain_setting [expr {$j < 0}]
        lassign [outputs $names $j] from_p from_n
        lassign [summing $names $i] xn xp
        if {$rate > 0} {
            set ends [list [list $from_p [lindex $xn 0]] [list $from_n [lindex $xp 0]]]
        } else {
            set ends [list [list $from_p [lindex $xp 0]] [list $from_n [lindex $xn 0]]]
        }
        set parts [lmap string $strings {
            lassign $string part_ratio part_n part_p
            dict create n $part_n p $part_p ohms [expr {$part_ratio * $r_unit}]
        }]
        lappend resistors [dict merge $element [dict create n $n p $p ohms $ohms ideal $ideal \
            error $error gain_setting $gain_setting ends $ends strings $parts]]
        set real [expr {($rate > 0 ? 1.0 : -1.0) / ($ohms * [lindex $capacitances $i])}]
        if {$j < 0} {
            lset real_inputs $i $real
        } else {
            lset real_rates $i $j $real
        }
    }

    # Hold every product to the limit
    lassign [hold_products $resistors] worst worst_name

    # Level-shift resistors to VSS at every summing node
    # All resistors at a node come from nets at vocm, so a shift conductance
    # of G (vocm - vicm) / vicm holds the node at vicm.
    set shifts {}
    for {set i 0} {$i < $size} {incr i} {
        set conductance 0.0
        foreach resistor $resistors {
            if {[dict get $resistor row] == $i} {
                set conductance [expr {$conductance + 1.0 / [dict get $resistor ohms]}]
            }
        }
        set wanted [expr {1.0 / ($conductance * ($vocm - $vicm) / $vicm)}]
        if {$wanted / $r_unit > $kearc::values::n_max} {
            kearc::fail [format "kearc values: the level shift of %s needs %.1f units for vicm %s V, more than one string holds" \
                [lindex $names $i] [expr {$wanted / $r_unit}] $vicm]
        }
        set strings [local_strings [expr {$wanted / $r_unit}]]
        set ohms [expr {[parallel $strings] * $r_unit}]
        lassign [lindex $strings 0] - n p
        set level [expr {$vocm * $conductance / ($conductance + 1.0 / $ohms)}]
        set name [lindex $names $i]
        lassign [summing $names $i] xn xp
        lappend shifts [dict create name ${name}_rshift row $i n $n p $p ohms $ohms ideal $wanted \
            strings [lmap string $strings {dict create n [lindex $string 1] p [lindex $string 2] ohms [expr {[lindex $string 0] * $r_unit}]}] \
            vicm $level current [expr {2 * $level / $ohms}] \
            ends [list [list [lindex $xn 0] VSS] [list [lindex $xp 0] VSS]] node_conductance $conductance]
    }

    # Injection legs from each op-amp's output-current equation
    # An output carries the current of each input resistor of its integrator
    # through the capacitor, and the current of each resistor it drives into
    # another virtual ground. Its local resistor's current returns through
    # the capacitor, so it needs no leg.
    set legs {}
    foreach resistor $resistors {
        set i [dict get $resistor row]
        set j [dict get $resistor column]
        if {$i == $j} {
            continue
        }
        set suffix ""
        foreach string [dict get $resistor strings] {
            set name [dict get $resistor name]$suffix
            set suffix _trim
            set gm [expr {1.0 / [dict get $string ohms]}]
            set shape [list n [dict get $string n] p [dict get $string p] gm $gm]
            foreach end [dict get $resistor ends] {
                lassign $end from to
                set serves [lindex [lsearch -inline -index 0 [summing $names $i] $to] 1]
                lappend legs [dict create opamp [lindex $names $i] kind input resistor $name \
                    serves $serves gate $from {*}$shape]
            }
            if {[dict get $options legs] eq "both" && $j >= 0} {
                lassign [outputs $names $j] op on
                foreach end [dict get $resistor ends] {
                    set from [lindex $end 0]
                    set gate [expr {$from eq $op ? $on : $op}]
                    lappend legs [dict create opamp [lindex $names $j] kind driving resistor $name \
                        serves $from gate $gate {*}$shape]
                }
            }
        }
    }

    # Peaks, gain and -3 dB point of the quantized network
    set real_peaks [peaks $real_rates $real_inputs $bandedge]
    set out_peak [lindex $real_peaks end]
    set dc [lindex [magnitudes $real_rates $real_inputs 0.0] end]
    set ideal_peak [expr {sqrt([kearc::cheby::peak2 $order $ripple])}]
    set drop [expr {10 * log10(2)}]

    return [dict create spec $spec options $options ks $ks r_unit $r_unit units $units \
        names $names kinds [dict get $network kinds] sections $sections \
        capacitances $capacitances factors [dict get $network factors] \
        resistors $resistors shifts $shifts legs $legs \
        worst $worst worst_name $worst_name limit $limit \
        peaks [lmap peak $real_peaks {expr {$peak / $out_peak}}] \
        gain_db [expr {20 * log10($out_peak / $ideal_peak)}] dc $dc \
        f3db [kearc::cheby::crossing $poles $order $ripple $bandedge $drop] \
        f3db_quantized [crossing $real_rates $real_inputs $bandedge $out_peak $drop] \
        real_rates $real_rates real_inputs $real_inputs]
}

# Every string of a design as {name half from to n p ohms}
# The second string of a local resistor carries the suffix _trim.
proc kearc::values::all_strings {design} {
    set result {}
    foreach resistor [concat [dict get $design resistors] [dict get $design shifts]] {
        set suffix ""
        foreach string [dict get $resistor strings] {
            foreach end [dict get $resistor ends] half {p n} {
                lassign $end from to
                lappend result [list [dict get $resistor name]$suffix $half $from $to \
                    [dict get $string n] [dict get $string p] [dict get $string ohms]]
            }
            set suffix _trim
        }
    }
    return $result
}

# Resistor strings by their end nets, one line a half
proc kearc::values::string_lines {design} {
    return [lmap string [all_strings $design] {format "%s %s %s %s %d %d %.12g" {*}$string}]
}

# Legs, one line each
proc kearc::values::leg_lines {design} {
    set lines {}
    foreach leg [dict get $design legs] {
        lappend lines [format "%s %s %s %s %s %d %d %.12g" [dict get $leg opamp] [dict get $leg kind] \
            [dict get $leg resistor] [dict get $leg serves] [dict get $leg gate] \
            [dict get $leg n] [dict get $leg p] [dict get $leg gm]]
    }
    return $lines
}

# Subcircuit of the network with ideal passives for benches and tests
# Resistors scale with rscale and capacitors with cscale. Each op-amp is an
# instance of a subcircuit named opamp, with ports XP XN OP ON, that the
# including deck defines.
proc kearc::values::spice {design} {
    set spec [dict get $design spec]
    set name [dict get $spec name]
    set names [dict get $design names]
    set lines [list "* $name component values, written by kearc values" "" \
        ".subckt ${name}_values INP INN OUTP OUTN VSS rscale=1 cscale=1"]
    foreach string [all_strings $design] {
        lassign $string resistor half from to n p ohms
        lappend lines [format "R%s_%s %s %s {rscale*%.8g}" $resistor $half $from $to $ohms]
    }
    set i 0
    foreach integrator $names capacitance [dict get $design capacitances] {
        lassign [summing $names $i] xn xp
        lappend lines [format "C%s_p %s %s {cscale*%.8g}" $integrator [lindex $xn 0] [lindex $xn 1] $capacitance]
        lappend lines [format "C%s_n %s %s {cscale*%.8g}" $integrator [lindex $xp 0] [lindex $xp 1] $capacitance]
        lappend lines "X$integrator [lindex $xp 0] [lindex $xn 0] [lindex $xn 1] [lindex $xp 1] opamp"
        incr i
    }
    lappend lines ".ends ${name}_values"
    return [join $lines \n]\n
}

# Shape of parallel strings, such as 3x4 || 7x1
proc kearc::values::shape {strings} {
    return [join [lmap string $strings {format "%dx%d" [dict get $string n] [dict get $string p]}] " || "]
}

# Print the design as tables
proc kearc::values::table {design} {
    set spec [dict get $design spec]
    set options [dict get $design options]
    set legs [expr {[dict get $options legs] eq "both" ? "legs at both ends" : "legs on inputs"}]
    puts [format "kearc values: %s, base %.3f pF, k %s, vicm %.3f V, %s" [dict get $spec name] \
        [dict get $options base_pf] [join [dict get $design ks] ,] [dict get $options vicm] $legs]
    puts [format "  %-26s %.6g Hz" "nominal -3 dB frequency" [dict get $design f3db]]
    puts [format "  %-26s %.6g Hz" "quantized -3 dB frequency" [dict get $design f3db_quantized]]
    puts [format "  %-26s %+.3f dB" "passband gain" [dict get $design gain_db]]
    puts [format "  %-26s %+.3f %% at %s, limit %.1f %%" "worst R_k C_i" \
        [expr {100 * [dict get $design worst]}] [dict get $design worst_name] [expr {100 * [dict get $design limit]}]]
    set resistor_units 0
    foreach string [all_strings $design] {
        incr resistor_units [expr {[lindex $string 4] * [lindex $string 5]}]
    }
    set leg_units 0
    foreach leg [dict get $design legs] {
        incr leg_units [expr {[dict get $leg n] * [dict get $leg p]}]
    }
    puts [format "  %-26s %d resistor units, %d leg units, both halves" "unit count" $resistor_units $leg_units]
    puts ""
    puts "  sections"
    foreach section [dict get $design sections] {
        puts [format "    %-5s f0 %10.1f Hz  Q %s" [dict get $section name] [dict get $section f0] \
            [expr {[dict get $section kind] eq "fos" ? "-" : [format %.4f [dict get $section q]]}]]
    }
    puts ""
    puts "  integrators       k   C (pF)   peak"
    foreach name [dict get $design names] k [dict get $design ks] \
        c [dict get $design capacitances] peak [dict get $design peaks] {
        puts [format "    %-14s %2d  %7.4f  %6.3f" $name $k [expr {$c * 1e12}] $peak]
    }
    puts ""
    puts "  resistors         n x p        R (Ohm)   ideal (Ohm)  error"
    foreach resistor [dict get $design resistors] {
        set note [expr {[dict get $resistor gain_setting] ? "  sets the gain" : ""}]
        puts [format "    %-14s %-12s %9.1f  %9.1f  %+6.3f %%%s" [dict get $resistor name] \
            [shape [dict get $resistor strings]] [dict get $resistor ohms] \
            [dict get $resistor ideal] [expr {100 * [dict get $resistor error]}] $note]
    }
    puts ""
    puts "  level shift       n x p        R (Ohm)   vicm (V)  DC (uA)"
    foreach shift [dict get $design shifts] {
        puts [format "    %-14s %-12s %9.1f  %7.4f  %7.2f" [dict get $shift name] [shape [dict get $shift strings]] \
            [dict get $shift ohms] [dict get $shift vicm] [expr {1e6 * [dict get $shift current]}]]
    }
    puts ""
    puts "  legs per op-amp half    count   gm (uS)"
    foreach name [dict get $design names] {
        set count 0
        set sum 0.0
        foreach leg [dict get $design legs] {
            if {[dict get $leg opamp] eq $name} {
                incr count
                set sum [expr {$sum + [dict get $leg gm]}]
            }
        }
        puts [format "    %-22s %3d   %8.2f" $name [expr {$count / 2}] [expr {1e6 * $sum / 2}]]
    }
}

# Read the values options from a specification and parameters
proc kearc::values::from_command {words} {
    variable schema
    lassign [kearc::cli::split_words values $words] path given
    set params [kearc::params::check values $given $schema]
    if {$path eq ""} {
        kearc::fail "kearc values: a specification file is required"
    }
    set spec [kearc::spec::read $path]
    set range [kearc::range::compute $spec]
    foreach {key source} {vicm vicm legs legs k cap_k} {
        if {![dict exists $params $key]} {
            dict set params $key [dict get $spec $source]
        }
    }
    if {![dict exists $params base_pf]} {
        dict set params base_pf [dict get $range base_pf]
    }
    set design [design $spec $params [dict get $range unit_ohm] [dict get $range n_nom]]
    return [list $design [dict get $params view]]
}

# Print the component values
proc kearc::cli::command_values {words} {
    lassign [kearc::values::from_command $words] design view
    switch -- $view {
        table   { kearc::values::table $design }
        spice   { puts -nonewline [kearc::values::spice $design] }
        strings { puts [join [kearc::values::string_lines $design] \n] }
        legs    { puts [join [kearc::values::leg_lines $design] \n] }
    }
}
