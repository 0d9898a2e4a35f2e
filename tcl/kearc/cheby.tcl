# Chebyshev poles and sections

namespace eval kearc::cheby {
    variable pi 3.14159265358979323846

    # Filter parameters and their ranges, for the command line
    variable schema {
        {order    int  1     9     required}
        {ripple   real 0.01  3.0   required}
        {bandedge real 1e-3  1e10  required}
    }
}

# Read order, ripple and bandedge from a specification or from parameters
proc kearc::cheby::filter {command words {extra {}}} {
    variable schema
    lassign [kearc::cli::split_words $command $words] path given
    if {$path ne ""} {
        set known [lmap entry $extra {lindex $entry 0}]
        dict for {key value} $given {
            if {$key ni $known} {
                kearc::fail "kearc $command: '$key=$value' cannot be given with a specification (allowed: [expr {[llength $known] ? [join $known {, }] : {none}}])"
            }
        }
        set params [kearc::params::check $command $given $extra]
        set spec [kearc::spec::read $path]
        dict set params order [dict get $spec order]
        dict set params ripple [dict get $spec ripple_db]
        dict set params bandedge [dict get $spec bandedge_hz]
        dict set params spec $spec
        return $params
    }
    return [kearc::params::check $command $given [concat $schema $extra]]
}

# Poles of the lowpass in rad/s, as {real imag} pairs
# They follow from |H|^2 = 1/(1 + e^2 c_n^2) and lie on an ellipse. The real
# pole comes first, then each pair with its upper pole first, by rising Q.
proc kearc::cheby::poles {order ripple bandedge} {
    variable pi
    if {$order < 1 || $ripple <= 0 || $bandedge <= 0} {
        kearc::fail "kearc: poles need an order of 1 or more and a ripple and bandedge above 0"
    }
    set epsilon [expr {sqrt(pow(10.0, $ripple / 10.0) - 1.0)}]
    set x [expr {1.0 / $epsilon}]
    set a [expr {log($x + sqrt($x * $x + 1.0)) / $order}]
    set omega [expr {2.0 * $pi * $bandedge}]

    set poles {}
    for {set k 1} {$k <= $order} {incr k} {
        set theta [expr {(2 * $k - 1) * $pi / (2.0 * $order)}]
        set re [expr {-$omega * sinh($a) * sin($theta)}]
        set im [expr {$omega * cosh($a) * cos($theta)}]
        if {abs($im) < 1e-12 * $omega} {
            set im 0.0
        }
        lappend poles [list $re $im]
    }

    # Order the real pole and the pairs
    set real [lsearch -all -inline -index 1 -real $poles 0.0]
    set upper {}
    foreach pole $poles {
        lassign $pole re im
        if {$im > 0} {
            lappend upper [list $re $im [expr {hypot($re, $im) / (-2.0 * $re)}]]
        }
    }
    set result $real
    foreach pole [lsort -real -index 2 $upper] {
        lassign $pole re im
        lappend result [list $re $im] [list $re [expr {-$im}]]
    }
    return $result
}

# Sort sections by rising Q, ties by rising f0
proc kearc::cheby::order_sections {sections} {
    return [lsort -command kearc::cheby::compare_sections $sections]
}

proc kearc::cheby::compare_sections {left right} {
    foreach key {q f0} {
        set a [dict get $left $key]
        set b [dict get $right $key]
        if {$a < $b} { return -1 }
        if {$a > $b} { return 1 }
    }
    return 0
}

# Pair the poles into a first-order section and biquads
# A real pole gives a section of kind fos with q 0.5 in the ordering, so it
# always comes first. Each pair gives a biquad.
proc kearc::cheby::sections {poles} {
    variable pi
    set sections {}
    set pairs {}
    foreach pole $poles {
        lassign $pole re im
        if {$re >= 0} {
            kearc::fail "kearc: pole $re $im is not in the left half plane"
        }
        set w0 [expr {hypot($re, $im)}]
        if {$im == 0} {
            lappend sections [dict create kind fos w0 $w0 f0 [expr {$w0 / (2 * $pi)}] q 0.5 re $re im 0.0]
        } elseif {$im > 0} {
            lappend pairs $pole
        }
    }
    # Match every lower pole with the conjugate of an upper one
    set lower [lmap pole $poles {expr {[lindex $pole 1] < 0 ? $pole : [continue]}}]
    set unmatched $pairs
    foreach pole $lower {
        lassign $pole re im
        set found -1
        set index 0
        foreach upper $unmatched {
            set scale [expr {hypot($re, $im)}]
            if {abs([lindex $upper 0] - $re) <= 1e-9 * $scale && abs([lindex $upper 1] + $im) <= 1e-9 * $scale} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            kearc::fail "kearc: pole $re $im has no conjugate among the poles"
        }
        set unmatched [lreplace $unmatched $found $found]
    }
    if {[llength $unmatched]} {
        kearc::fail "kearc: the poles do not come in conjugate pairs"
    }
    foreach pole $pairs {
        lassign $pole re im
        set w0 [expr {hypot($re, $im)}]
        lappend sections [dict create kind bq w0 $w0 f0 [expr {$w0 / (2 * $pi)}] \
            q [expr {$w0 / (-2.0 * $re)}] re $re im $im]
    }
    set sections [order_sections $sections]

    # Name the sections
    set count 0
    set named {}
    foreach section $sections {
        if {[dict get $section kind] eq "bq"} {
            dict set section name bq[incr count]
        } else {
            dict set section name fos
        }
        lappend named $section
    }
    return $named
}

# Magnitude squared of the all-pole response at w, with unit gain at DC
proc kearc::cheby::gain2 {poles w} {
    set gain 1.0
    foreach pole $poles {
        lassign $pole re im
        set magnitude2 [expr {$re * $re + $im * $im}]
        set distance2 [expr {$re * $re + ($w - $im) * ($w - $im)}]
        set gain [expr {$gain * $magnitude2 / $distance2}]
    }
    return $gain
}

# Largest gain of the passband, relative to DC
# An odd order peaks at DC. An even order starts 'ripple' below its peak.
proc kearc::cheby::peak2 {order ripple} {
    return [expr {$order % 2 ? 1.0 : pow(10.0, $ripple / 10.0)}]
}

# Frequency in Hz where the response falls a given number of dB below its peak
# The -3 dB point is taken at half power, 10 log10(2) dB.
# The search starts at the bandedge, above which the response falls steadily.
proc kearc::cheby::crossing {poles order ripple bandedge drop_db} {
    variable pi
    set target [expr {[peak2 $order $ripple] * pow(10.0, -$drop_db / 10.0)}]
    set low [expr {2 * $pi * $bandedge}]
    if {[gain2 $poles $low] < $target} {
        kearc::fail "kearc: the response is already $drop_db dB down at the bandedge"
    }
    set high [expr {2 * $low}]
    set count 0
    while {[gain2 $poles $high] > $target} {
        set high [expr {2 * $high}]
        if {[incr count] > 60} {
            kearc::fail "kearc: no $drop_db dB crossing found above the bandedge"
        }
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[gain2 $poles $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high) / (2 * $pi)}]
}

# Print the poles
proc kearc::cli::command_poles {words} {
    set params [kearc::cheby::filter poles $words]
    foreach pole [kearc::cheby::poles [dict get $params order] [dict get $params ripple] [dict get $params bandedge]] {
        puts [format "%.10g %.10g" {*}$pole]
    }
}

# Print the sections
proc kearc::cli::command_sections {words} {
    set params [kearc::cheby::filter sections $words]
    dict with params {}
    set poles [kearc::cheby::poles $order $ripple $bandedge]
    puts [format "# kearc sections: order %d, %.4g dB, bandedge %.6g Hz, -3 dB at %.6g Hz" \
        $order $ripple $bandedge [kearc::cheby::crossing $poles $order $ripple $bandedge [expr {10 * log10(2)}]]]
    puts "# section f0_hz q"
    foreach section [kearc::cheby::sections $poles] {
        set q [expr {[dict get $section kind] eq "fos" ? "-" : [format %.6g [dict get $section q]]}]
        puts [format "%s %.8g %s" [dict get $section name] [dict get $section f0] $q]
    }
}
