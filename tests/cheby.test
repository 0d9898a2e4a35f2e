# Poles, sections and their bad input

source [file join [file dirname [info script]] common.tcl]

# Refuse bad parameters of poles and sections
foreach command {poles sections} {
    foreach {name pattern words} {
        order-zero {order must be a whole number from 1 to 9, got '0'} {order=0 ripple=1.0 bandedge=1}
        order-ten {order must be a whole number from 1 to 9, got '10'} {order=10 ripple=1.0 bandedge=1}
        order-garbled {order must be a whole number from 1 to 9, got '5.5'} {order=5.5 ripple=1.0 bandedge=1}
        ripple-zero {ripple must be a number from 0.01 to 3.0, got '0'} {order=5 ripple=0 bandedge=1}
        ripple-negative {ripple must be a number from 0.01 to 3.0, got '-1'} {order=5 ripple=-1 bandedge=1}
        ripple-below {ripple must be a number from 0.01 to 3.0, got '0.0099'} {order=5 ripple=0.0099 bandedge=1}
        ripple-above {ripple must be a number from 0.01 to 3.0, got '3.01'} {order=5 ripple=3.01 bandedge=1}
        ripple-nan {ripple must be a number from 0.01 to 3.0, got 'nan'} {order=5 ripple=nan bandedge=1}
        bandedge-zero {bandedge must be a number from 1e-3 to 1e10, got '0'} {order=5 ripple=1.0 bandedge=0}
        bandedge-negative {bandedge must be a number from 1e-3 to 1e10, got '-1'} {order=5 ripple=1.0 bandedge=-1}
        bandedge-below {bandedge must be a number from 1e-3 to 1e10, got '0.00099'} {order=5 ripple=1.0 bandedge=0.00099}
        bandedge-above {bandedge must be a number from 1e-3 to 1e10, got '1.01e10'} {order=5 ripple=1.0 bandedge=1.01e10}
        order-missing {parameter 'order' is missing, it must be a whole number from 1 to 9} {ripple=1.0 bandedge=1}
        ripple-missing {parameter 'ripple' is missing, it must be a number from 0.01 to 3.0} {order=5 bandedge=1}
        bandedge-missing {parameter 'bandedge' is missing, it must be a number from 1e-3 to 1e10} {order=5 ripple=1.0}
        unknown-key {unknown parameter 'stopband' \(known: order, ripple, bandedge\)} {order=5 ripple=1.0 bandedge=1 stopband=2}
        key-twice {parameter 'order' is given twice} {order=5 order=3 ripple=1.0 bandedge=1}
    } {
        test $command-$name "$command with $words" -body {
            refused $pattern $command {*}$words
        } -result refused
    }
}

# Show that the snapshot sees a new file
test snapshot-sees-a-file {a file written under build/run changes the snapshot} -body {
    set before [written]
    set path [file join $::repository build run cheby-probe.[pid]]
    file mkdir [file dirname $path]
    close [open $path w]
    set after [written]
    file delete $path
    expr {$before ne $after && $after ne [written]}
} -result 1

# Refuse parameters beside a specification
test poles-spec-and-parameter {a parameter beside a specification} -body {
    refused {'order=3' cannot be given with a specification} poles specs/lpf5.tcl order=3
} -result refused

# Refuse bad specification files in every command that reads one
foreach command {poles sections values} {
    foreach {name key value pattern} {
        order-zero        order       0       {order must be a whole number from 1 to 9, got '0'}
        order-ten         order       10      {order must be a whole number from 1 to 9, got '10'}
        ripple-zero       ripple_db   0       {ripple_db must be a number from 0.01 to 3.0, got '0'}
        ripple-negative   ripple_db   -1.0    {ripple_db must be a number from 0.01 to 3.0, got '-1.0'}
        bandedge-zero     bandedge_hz 0       {bandedge_hz must be a number from 1e3 to 1e9, got '0'}
        bandedge-negative bandedge_hz -5.0e6  {bandedge_hz must be a number from 1e3 to 1e9, got '-5.0e6'}
        no-bandedge       bandedge_hz -       {parameter 'bandedge_hz' is missing, it must be a number from 1e3 to 1e9}
        unknown-key       stopband_hz 10.0e6  {unknown key 'stopband_hz' \(known: name, order, ripple_db, bandedge_hz, }
    } {
        test $command-spec-$name "$command with lpf5's specification, $key set to $value" -body {
            refused $pattern $command [edited_spec $name $key $value]
        } -result refused
    }
}

# Refuse bad parameters of values
foreach {name pattern words} {
    unknown-key {unknown parameter 'order' \(known: base_pf, k, vicm, legs, view\)} {order=5}
    legs-garbled {legs must be one of: inputs, both, got 'all'} {legs=all}
    view-garbled {view must be one of: table, spice, strings, legs, got 'gds'} {view=gds}
    vicm-above {vicm must be a number from 0.3 to 1.2, got '1.21'} {vicm=1.21}
} {
    test values-$name "values with $words" -body {
        refused $pattern values specs/lpf5.tcl {*}$words
    } -result refused
}

test values-no-spec {values without a specification} -body {
    refused {a specification file is required} values view=spice
} -result refused

# Accept the ends of each range
foreach words {
    {order=1 ripple=0.01 bandedge=1e-3}
    {order=9 ripple=3.0 bandedge=1e10}
} {
    test poles-accepts-[join $words -] "poles at the ends of the ranges, $words" -body {
        lassign [run_kearc poles {*}$words] status output
        list $status [llength [split [string trim $output] \n]]
    } -result [list 0 [string range [lindex $words 0] 6 end]]
}

# Sort sections by rising Q, ties by rising f0
proc names {sections} {
    lmap section [kearc::cheby::order_sections $sections] {dict get $section name}
}

test order-q-rising {unequal Q, lower first} -body {
    names {{name a q 1.0 f0 5.0} {name b q 2.0 f0 1.0}}
} -result {a b}

test order-q-falling {unequal Q, higher first} -body {
    names {{name b q 2.0 f0 1.0} {name a q 1.0 f0 5.0}}
} -result {a b}

test order-tie-f0-rising {equal Q, lower f0 first} -body {
    names {{name a q 1.5 f0 1.0} {name b q 1.5 f0 2.0}}
} -result {a b}

test order-tie-f0-falling {equal Q, higher f0 first} -body {
    names {{name b q 1.5 f0 2.0} {name a q 1.5 f0 1.0}}
} -result {a b}

test order-close-q {Q apart by one part in 1e12 is no tie} -body {
    names {{name b q 1.000000000001 f0 1.0} {name a q 1.0 f0 2.0}}
} -result {a b}

test order-fos-first {a first-order section goes first above a biquad's f0} -body {
    names {{name bq q 0.6 f0 1.0} {name fos q 0.5 f0 3.0}}
} -result {fos bq}

test order-three {three sections in reverse} -body {
    names {{name c q 5.0 f0 1.0} {name b q 1.4 f0 3.0} {name a q 1.4 f0 2.0}}
} -result {a b c}

# Refuse poles that cannot form sections
test sections-right-half {a pole in the right half plane} -body {
    kearc::cheby::sections {{-1.0 0.0} {0.5 2.0} {0.5 -2.0}}
} -returnCodes error -match glob -result {*not in the left half plane}

test sections-lost-conjugate {an upper pole without its conjugate} -body {
    kearc::cheby::sections {{-1.0 0.0} {-0.5 2.0}}
} -returnCodes error -result {kearc: the poles do not come in conjugate pairs}

test sections-wrong-conjugate {a lower pole that is not the conjugate of the upper one} -body {
    kearc::cheby::sections {{-1.0 0.0} {-0.5 2.0} {-0.7 -3.0}}
} -returnCodes error -result {kearc: pole -0.7 -3.0 has no conjugate among the poles}

test sections-wrong-real-part {a lower pole whose real part alone differs from the upper one's} -body {
    kearc::cheby::sections {{-1.0 0.0} {-0.5 2.0} {-0.7 -2.0}}
} -returnCodes error -result {kearc: pole -0.7 -2.0 has no conjugate among the poles}

test sections-wrong-imaginary-part {a lower pole whose imaginary part alone differs from the upper one's} -body {
    kearc::cheby::sections {{-1.0 0.0} {-0.5 2.0} {-0.5 -2.5}}
} -returnCodes error -result {kearc: pole -0.5 -2.5 has no conjugate among the poles}

test direct-poles-order-zero {poles refuses order 0 when called directly} -body {
    kearc::cheby::poles 0 1.0 1.0
} -returnCodes error -match glob -result {*order of 1 or more*}

cleanupTests
