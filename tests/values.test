# Component values

source [file join [file dirname [info script]] common.tcl]

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# Nearest string
puts "values: nearest, local_strings, parallel and within"
foreach {x expected} {
    5.0  {5.0 5 1}
    1.11 {1.0 1 1}
    1.12 {1.25 5 4}
    0.5  {0.5 1 2}
    2.0  {2.0 2 1}
    0.1  {0.25 1 4}
    100  {64.0 64 1}
} {
    test nearest-$x "nearest string to $x units, by log distance and fewest units" -body {
        kearc::values::nearest $x
    } -result $expected
}

foreach x {0 -1 0.0} {
    test nearest-refuses-$x "no string for a ratio of $x" -body {
        kearc::values::nearest $x
    } -returnCodes error -match glob -result *
}

# Local strings
test local-single {a ratio on the grid takes one string} -body {
    kearc::values::local_strings 5.0
} -result {{5.0 5 1}}

test local-pair {a ratio between grid points takes two strings within the single limit} -body {
    set strings [kearc::values::local_strings 5.1]
    list [llength $strings] [expr {abs(log([kearc::values::parallel $strings] / 5.1)) <= $kearc::values::single_limit}]
} -result {2 1}

test local-pair-sizes {every string of a pair lies on the grid} -body {
    set bad {}
    foreach x {0.3 1.07 5.1 13.37 29.9} {
        foreach string [kearc::values::local_strings $x] {
            lassign $string ratio n p
            if {$n < 1 || $n > 64 || $p < 1 || $p > 4 || abs($ratio - double($n) / $p) > 1e-12} {
                lappend bad "$x: $string"
            }
        }
    }
    set bad
} -result {}

# A ratio above 32 units has no parallel pair nearer than its nearest single string
test local-above-pairs {40.5 units come no further off than the nearest single string} -body {
    set strings [kearc::values::local_strings 40.5]
    set error [expr {abs(log([kearc::values::parallel $strings] / 40.5))}]
    set single [expr {abs(log([lindex [kearc::values::nearest 40.5] 0] / 40.5))}]
    expr {$error <= $single ? "ok" : "[format %.4g [kearc::values::parallel $strings]] units from $strings"}
} -result ok

test local-beyond-grid {100 units, beyond any string, must fail} -body {
    kearc::values::local_strings 100
} -returnCodes error -match glob -result *

test parallel-equal {two equal strings give half} -body {
    near [kearc::values::parallel {{4.0 4 1} {4.0 4 1}}] 2.0
} -result ok

test parallel-unequal {3 and 6 units give 2, in both orders} -body {
    list [near [kearc::values::parallel {{3.0 3 1} {6.0 6 1}}] 2.0] [near [kearc::values::parallel {{6.0 6 1} {3.0 3 1}}] 2.0]
} -result {ok ok}

test parallel-one {one string is itself} -body {
    near [kearc::values::parallel {{2.5 5 2}}] 2.5
} -result ok

test parallel-none {no strings must fail} -body {
    kearc::values::parallel {}
} -returnCodes error -match glob -result *

test within-window {ratios within 0.09 in log of 10 units} -body {
    kearc::values::within 10 0.09
} -result {{9.25 37 4} {9.333333333333334 28 3} {9.5 19 2} {9.666666666666666 29 3} {9.75 39 4} {10.0 10 1} {10.25 41 4} {10.333333333333334 31 3} {10.5 21 2} {10.666666666666666 32 3} {10.75 43 4}}

test within-empty {no strings around 100 units} -body {
    kearc::values::within 100 0.01
} -result {}

# Loop pairs
# The lossy node's scale moves by exp((log(rf/xf) - log(rb/xb)) / 2).
puts "values: loop_pair and worst_error"
set window [expr {log(1.1)}]
foreach {xf xb forward back} {
    5.0  5.0  5.0  5.0
    40.5 7.3  37.0 8.0
    7.3  40.5 8.0  37.0
    5.1  4.9  5.0  5.0
    4.9  5.1  5.0  5.0
} {
    test loop-pair-$xf-$xb "loop pair of $xf and $xb units" -body {
        lassign [kearc::values::loop_pair $xf $xb 1.0 $window] strings_f strings_b u
        set rf [kearc::values::parallel $strings_f]
        set rb [kearc::values::parallel $strings_b]
        set shift [expr {exp((log($rf / $xf) - log($rb / $xb)) / 2)}]
        list $rf $rb [near $u $shift] [expr {abs(log($u)) <= $window}] \
            [expr {abs(log($rf * $rb / ($xf * $xb))) / 2 <= $kearc::values::single_limit}]
    } -result [list $forward $back ok 1 1]
}

test loop-pair-none {no strings near 100 units} -body {
    kearc::values::loop_pair 100 100 1.0 $window
} -result {}

# Worst product error
proc resistor {name gain_setting error} {
    dict create name $name gain_setting $gain_setting error $error
}

foreach {label resistors expected} [list \
    negative-last [list [resistor a 0 0.001] [resistor b 0 -0.003]] {-0.003 b} \
    negative-first [list [resistor b 0 -0.003] [resistor a 0 0.001]] {-0.003 b} \
    positive-last [list [resistor a 0 -0.001] [resistor b 0 0.002]] {0.002 b} \
    positive-first [list [resistor b 0 0.002] [resistor a 0 -0.001]] {0.002 b} \
    gain-first [list [resistor in 1 0.01] [resistor a 0 0.001]] {0.001 a} \
    gain-last [list [resistor a 0 0.001] [resistor in 1 -0.01]] {0.001 a}] {
    test worst-error-$label "worst error, $label" -body {
        kearc::values::worst_error $resistors
    } -result $expected
}

test worst-error-empty {no resistors} -body {
    kearc::values::worst_error {}
} -returnCodes error -result {kearc: no resistor to judge}

test worst-error-only-gain {only a gain-setting resistor} -body {
    kearc::values::worst_error [list [resistor in 1 0.001]]
} -returnCodes error -result {kearc: no resistor to judge}

foreach {label error} {empty {} text n/a nan nan} {
    test worst-error-missing-$label "an error figure of '$error'" -body {
        kearc::values::worst_error [list [resistor a 0 0.001] [resistor b 0 $error]]
    } -returnCodes error -match glob -result *
}

# Multiples
puts "values: multiples"
foreach {word count expected} {
    2       5 {2 2 2 2 2}
    " 3 "   3 {3 3 3}
    1,2,8   3 {1 2 8}
    5       1 {5}
} {
    test multiples-[string trim $word]-$count "multiples '$word' of $count" -body {
        kearc::values::multiples $word $count
    } -result $expected
}

foreach {word count} {
    1,2     5
    1,2,3   2
    0       3
    9       3
    1,9,1   3
    a       3
    1,b,1   3
    01      1
    {}      3
    1,,1    3
    -1      1
} {
    test multiples-bad-[string map {, _} $word]-$count "multiples '$word' of $count must fail" -body {
        kearc::values::multiples $word $count
    } -returnCodes error -match glob -result "kearc values: k must be one whole number from 1 to 8, or $count of them*"
}

# Designs of lpf5 and lpf3
puts "values: designs of lpf5 and lpf3"
proc design_of {name {changes {}}} {
    set spec [kearc::spec::read [file join $::repository specs $name.tcl]]
    set range [kearc::range::compute $spec]
    set options [dict create base_pf [dict get $range base_pf] k [dict get $spec cap_k] \
        vicm [dict get $spec vicm] legs [dict get $spec legs]]
    set options [dict merge $options $changes]
    return [kearc::values::design $spec $options [dict get $range unit_ohm] [dict get $range n_nom]]
}

foreach name {lpf5 lpf3} {
    set designs($name) [design_of $name]

    test strings-$name "every string of $name is 1 to 64 by 1 to 4" -body {
        set bad {}
        foreach resistor [concat [dict get $designs($name) resistors] [dict get $designs($name) shifts]] {
            foreach string [dict get $resistor strings] {
                set n [dict get $string n]
                set p [dict get $string p]
                if {![string is integer -strict $n] || ![string is integer -strict $p] || $n < 1 || $n > 64 || $p < 1 || $p > 4} {
                    lappend bad "[dict get $resistor name] ${n}x$p"
                }
            }
            if {![llength [dict get $resistor strings]]} {
                lappend bad "[dict get $resistor name] has no string"
            }
        }
        set bad
    } -result {}

    test products-$name "every R_k C_i of $name that does not set the gain within the limit" -body {
        set bad {}
        set largest 0.0
        foreach resistor [dict get $designs($name) resistors] {
            if {[dict get $resistor gain_setting]} {
                continue
            }
            set error [dict get $resistor error]
            set largest [expr {max($largest, abs($error))}]
            if {abs($error) > $kearc::values::limit} {
                lappend bad "[dict get $resistor name] [format %+.3f%% [expr {100 * $error}]]"
            }
        }
        lappend bad [near $largest [expr {abs([dict get $designs($name) worst])}]]
    } -result ok

    test gain-setting-$name "only the filter's input resistor of $name sets the gain" -body {
        lmap resistor [dict get $designs($name) resistors] {
            expr {[dict get $resistor gain_setting] ? [dict get $resistor name] : [continue]}
        }
    } -result fos_rin

    test shift-levels-$name "every level shift of $name within 1 % of vicm" -body {
        set vicm [dict get $designs($name) options vicm]
        lmap shift [dict get $designs($name) shifts] {
            set error [expr {[dict get $shift vicm] / $vicm - 1}]
            expr {abs($error) <= 0.01 ? [continue] : "[dict get $shift name] [format %+.2f%% [expr {100 * $error}]]"}
        }
    } -result {}
}

# A small base capacitance with a high vicm asks for shift strings above 32 units
test shift-levels-lpf5-base1-vicm0.7 {every level shift within 1 % of vicm at base_pf 1 and vicm 0.7} -body {
    set design [design_of lpf5 {base_pf 1.0 vicm 0.7}]
    lmap shift [dict get $design shifts] {
        set error [expr {[dict get $shift vicm] / 0.7 - 1}]
        expr {abs($error) <= 0.01 ? [continue] : "[dict get $shift name] [format %+.2f%% [expr {100 * $error}]]"}
    }
} -result {}

# Gate the worst product error
set worst [expr {abs([dict get $designs(lpf5) worst])}]
set saved_limit $kearc::values::limit

test limit-below {a limit just below lpf5's worst error} -setup {
    set kearc::values::limit [expr {$worst * (1 - 1e-6)}]
} -body {
    design_of lpf5
} -cleanup {
    set kearc::values::limit $saved_limit
} -returnCodes error -match glob -result "kearc values: fos_rf is +0.149 % off its ideal R_k C_i, beyond the 0.15 % that quantization may leave"

test limit-above {a limit just above lpf5's worst error} -setup {
    set kearc::values::limit [expr {$worst * (1 + 1e-6)}]
} -body {
    set design [design_of lpf5]
    list [dict get $design worst_name] [near [dict get $design worst] [dict get $designs(lpf5) worst]]
} -cleanup {
    set kearc::values::limit $saved_limit
} -result {fos_rf ok}

test limit-below-negative {a limit just below lpf3's worst error, which is negative} -setup {
    set kearc::values::limit [expr {abs([dict get $designs(lpf3) worst]) * (1 - 1e-6)}]
} -body {
    design_of lpf3
} -cleanup {
    set kearc::values::limit $saved_limit
} -returnCodes error -match glob -result "kearc values: * is -0.160 % off its ideal R_k C_i, beyond the 0.16 % that quantization may leave"

foreach {label error} {low -0.0051 high 0.0051} {
    test hold-products-$label "a product [expr {100 * $error}] % off is refused" -body {
        kearc::values::hold_products [list [resistor a 0 0.001] [resistor b 0 $error]]
    } -returnCodes error -result [format "kearc values: b is %+.3f %% off its ideal R_k C_i, beyond the 0.50 %% that quantization may leave" [expr {100 * $error}]]
}

foreach {label error} {low -0.0049 high 0.0049} {
    test hold-products-inside-$label "a product [expr {100 * $error}] % off is kept" -body {
        kearc::values::hold_products [list [resistor b 0 $error] [resistor a 0 0.001]]
    } -result [list $error b]
}

test limit-restored {the limit is back at 0.5 %} -body {
    set kearc::values::limit
} -result 0.005

# Views
puts "values: views and bad input of bin/kearc values"
test spice-view-names {the spice view opens and closes the same subcircuit} -body {
    lassign [run_kearc values specs/lpf5.tcl view=spice] status output
    list $status [lsearch -all -inline -regexp [split $output \n] {^\.(subckt|ends)}]
} -result {0 {{.subckt lpf5_values INP INN OUTP OUTN VSS rscale=1 cscale=1} {.ends lpf5_values}}}

test k-given {k given as five multiples is accepted} -body {
    lassign [run_kearc values specs/lpf5.tcl k=1,1,1,1,1] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {kearc values: lpf5, base 5.227 pF, k 1,1,1,1,1, vicm 0.550 V, legs at both ends}}

test k-single {k given as one multiple is accepted} -body {
    lassign [run_kearc values specs/lpf3.tcl k=2 base_pf=3.0] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {kearc values: lpf3, base 3.000 pF, k 2,2,2, vicm 0.550 V, legs at both ends}}

foreach {name pattern words} {
    vicm-at-vocm     {^kearc values: vicm must lie below vocm \(0.9 V\), got 0.9 V}    {vicm=0.9}
    vicm-above-vocm  {^kearc values: vicm must lie below vocm \(0.9 V\), got 0.95 V}   {vicm=0.95}
    vicm-garbled     {^kearc values: vicm must be a number from 0.3 to 1.2, got 'high'} {vicm=high}
    k-short          {^kearc values: k must be }                                        {k=1,1}
    k-long           {^kearc values: k must be }                                        {k=1,1,1,1,1,1}
    k-zero           {^kearc values: k must be }                                        {k=0}
    k-nine           {^kearc values: k must be }                                        {k=9}
    k-letters        {^kearc values: k must be }                                        {k=one}
    base-below       {^kearc values: base_pf must be a number from 1.0 to 20.0, got '0.99'} {base_pf=0.99}
    base-above       {^kearc values: base_pf must be a number from 1.0 to 20.0, got '20.01'} {base_pf=20.01}
    base-garbled     {^kearc values: base_pf must be a number from 1.0 to 20.0, got 'x'}  {base_pf=x}
    view-bogus       {^kearc values: view must be one of: table, spice, strings, legs, got 'bogus'} {view=bogus}
} {
    test values-bad-$name "values with $words" -body {
        refused $pattern values specs/lpf5.tcl {*}$words
    } -result refused
}

# A vicm close to vocm asks for shift strings beyond 64 units
test values-vicm-near-vocm {vicm 0.89 is designed or refused by name, never an internal error} -body {
    set before [written]
    lassign [run_kearc values specs/lpf5.tcl vicm=0.89] status output
    set same [expr {$before eq [written]}]
    set levels [lmap line [lsearch -all -inline -regexp [split $output \n] {^\s+\w+_rshift\s}] {lindex $line end-1}]
    set off [lmap level $levels {expr {abs($level / 0.89 - 1) <= 0.01 ? [continue] : $level}}]
    if {$status == 0 && [llength $levels] == 10 && ![llength $off]} {
        set result ok
    } elseif {$status == 1 && [string match "kearc values: *vicm*" $output] && $same} {
        set result ok
    } else {
        set lines [lsearch -all -inline -regexp [split $output \n] {^kearc values: }]
        set result "status $status, levels off: $off, [lindex $lines end]"
    }
} -result ok

cleanupTests
