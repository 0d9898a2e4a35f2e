# Measured output noise of the filter

source [file join [file dirname [info script]] common.tcl]
configure -verbose {start pass skip error}

set corner ss_rc_high_hot

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# Plan of lpf5, sized once
proc plan {} {
    if {![info exists ::plan]} {
        set ::plan [kearc::opamp::plan [file join $::repository specs lpf5.tcl]]
    }
    return $::plan
}

# Measured noise at the corner, run once
proc measured {} {
    if {![info exists ::measured]} {
        puts "noise: measuring lpf5 at $::corner"
        set start [clock milliseconds]
        set ::measured [kearc::study::measured_noise [plan] $::corner 2]
        puts [format "noise: measured in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
        foreach line [kearc::study::measured_lines $::measured] {
            puts "noise: $line"
        }
    }
    return $::measured
}

# Op-amp with the largest op-amp part
proc noisiest {parts} {
    set best ""
    dict for {name part} $parts {
        if {$best eq "" || [dict get $part opamp] > [dict get $parts $best opamp]} {
            set best $name
        }
    }
    return $best
}

# Whole-filter run of the noisiest op-amp, run once a legs setting
proc whole {legs} {
    if {![info exists ::whole($legs)]} {
        set name [noisiest [dict get [measured] parts]]
        puts "noise: running the whole filter with $name at transistor level, legs as $legs"
        set ::whole($legs) [kearc::study::whole_opamp_noise [plan] $::corner $name $legs]
    }
    return $::whole($legs)
}

test noise-noisiest-order {the largest op-amp part is picked in both orders} -body {
    list [noisiest {a {opamp 2e-5} b {opamp 3e-5}}] [noisiest {b {opamp 3e-5} a {opamp 2e-5}}]
} -result {b b}

test noise-measured-sum {the measured parts at ss_rc_high_hot add in root-sum-square} -body {
    set result [measured]
    set parts [dict get $result parts]
    set opamps [kearc::study::rss {*}[lmap name [dict keys $parts] {dict get $parts $name opamp}]]
    set legs [kearc::study::rss {*}[lmap name [dict keys $parts] {dict get $parts $name legs}]]
    list [near [dict get $result total] [kearc::study::rss [dict get $result resistors] $opamps $legs] 1e-9] \
        [near [dict get $result opamps] $opamps 1e-9] [near [dict get $result legs] $legs 1e-9] \
        [lsort [dict keys $parts]] [expr {[dict get $result resistors] > 0}]
} -result {ok ok ok {bq1a bq1b bq2a bq2b fos} 1}

# 4kT at 85 C from the Boltzmann constant, the factor from the triode table
# at the spec's leg bias, the conductance from the values, gm from the
# bench and the noise gain from the study's own deck and integration
test noise-measured-legs-hand {each op-amp's legs part is 2 x 4kT x factor x G_legs / gm^2 x its integrated noise gain} -body {
    set result [measured]
    set plan [plan]
    set design [dict get $plan setting design]
    set r [dict get $result r]
    set temp [dict get $result temp]
    set id_gm [dict get $plan instances fos corners $::corner/sim id_gm]
    set factor [kearc::study::leg_gamma $id_gm [dict get $plan setting spec leg_vds]]
    set numeric [kearc::study::measured_noise $plan $::corner 2 $factor]
    set folder [kearc::run::folder noise-test]
    set opamps [kearc::study::noise_deck $folder $design $r [expr {1.0 / $r}] $temp]
    set run [lindex [kearc::run::decks [list [list $folder study_noise.spice]] 1] 0]
    set gains [dict get [kearc::study::noise_result $folder $run $opamps] gains]
    file delete -force $folder
    set four_kt [expr {4 * 1.380649e-23 * (85 + 273.15)}]
    set checks [list [near [dict get $numeric factor] $factor 1e-12]]
    dict for {name conductance} [kearc::study::leg_conductance $design] {
        set part [dict get $numeric parts $name]
        set gm [dict get $part gm]
        set hand [expr {sqrt(2 * $four_kt * $factor * $conductance / $r / ($gm * $gm) * [dict get $gains $name])}]
        puts [format "noise: %s legs %.3f uVrms by hand, %.3f measured" $name [expr {1e6 * $hand}] [expr {1e6 * [dict get $part legs]}]]
        lappend checks [near [dict get $part legs] $hand 1e-6]
    }
    lsort -unique $checks
} -result ok

test noise-measured-factor {a legs' factor twice another doubles the legs' power and leaves the rest} -body {
    set result [kearc::study::measured_noise [plan] $::corner 2 3.0]
    set twice [kearc::study::measured_noise [plan] $::corner 2 [expr {2 * [dict get $result factor]}]]
    puts [format "noise: legs %.2f uVrms at factor %.3f, %.2f at %.3f" [expr {1e6 * [dict get $result legs]}] \
        [dict get $result factor] [expr {1e6 * [dict get $twice legs]}] [dict get $twice factor]]
    list [near [dict get $twice legs] [expr {sqrt(2) * [dict get $result legs]}] 1e-6] \
        [near [dict get $twice opamps] [dict get $result opamps] 1e-9] [near [dict get $twice resistors] [dict get $result resistors] 1e-9]
} -result {ok ok ok}

test noise-measured-kit-spectrum {by default the legs take the kit's spectrum, flicker noise and all, above its white floor} -body {
    set result [measured]
    set white [kearc::study::measured_noise [plan] $::corner 2 [dict get $result factor]]
    puts [format "noise: legs %.2f uVrms with the kit's spectrum, %.2f at its white factor %.3f" \
        [expr {1e6 * [dict get $result legs]}] [expr {1e6 * [dict get $white legs]}] [dict get $result factor]]
    list [dict get $result flicker] [expr {[dict get $result legs] > [dict get $white legs]}]
} -result {1 1}

test noise-parts-flat-spectrum {a flat legs' spectrum gives the legs' power of its one factor} -body {
    set entry [dict create spectrum {{1e3 1e-8} {1e7 1e-8}} gain {{1e3 2.0} {1e6 2.0} {1e7 2.0}} gm 2e-3 g_legs 4e-4]
    set flat [kearc::study::measured_parts 1e-4 [dict create a $entry] 85 {{1e3 4.0} {1e5 4.0} {1e7 4.0}}]
    set number [kearc::study::measured_parts 1e-4 [dict create a $entry] 85 4.0]
    near [dict get $flat legs] [dict get $number legs] 1e-9
} -result ok

test noise-parts-garbled-spectrum {a legs' spectrum with a garbled point fails} -body {
    set entry [dict create spectrum {{1e3 1e-8} {1e7 1e-8}} gain {{1e3 2.0} {1e7 2.0}} gm 2e-3 g_legs 4e-4]
    kearc::study::measured_parts 1e-4 [dict create a $entry] 85 {{1e3 4.0} {1e7 x}}
} -returnCodes error -result {kearc study: the legs' noise spectrum holds '1e7 x', not a frequency and a positive factor}

test noise-measured-bad-corner {an unknown corner fails naming the corners} -body {
    kearc::study::measured_noise [plan] nokit_hot 2
} -returnCodes error -match glob -result {kearc study: corner 'nokit_hot' is not one of tt, ss_rc_low_cold, *}

test noise-measured-bad-factor {a legs' factor that is no positive number fails} -body {
    list [catch {kearc::study::measured_noise [plan] $::corner 2 -1} first] $first \
        [catch {kearc::study::measured_noise [plan] $::corner 2 x} second] $second
} -result {1 {kearc study: the legs' noise factor must be a positive number, got '-1'} 1 {kearc study: the legs' noise factor must be a positive number, got 'x'}}

test noise-whole-bad-legs {a whole-filter run with unknown legs fails} -body {
    kearc::study::whole_opamp_noise [plan] $::corner bq1a nokit
} -returnCodes error -result {kearc study: legs must be sinks or injection, got 'nokit'}

test noise-whole-bad-name {a whole-filter run of an unknown op-amp fails} -body {
    kearc::study::whole_opamp_noise [plan] $::corner bq3a
} -returnCodes error -result {kearc study: op-amp 'bq3a' is not one of fos, bq1a, bq1b, bq2a, bq2b}

# Second check of the method
test noise-whole-opamp {the noisiest op-amp's part from the method is within 10 % of a whole-filter run with it at transistor level} -body {
    set parts [dict get [measured] parts]
    set name [noisiest $parts]
    set method [dict get $parts $name opamp]
    set run [dict get [whole sinks] noise]
    puts [format "noise: %s at %s, %.2f uVrms by the method, %.2f uVrms in the whole filter, ratio %.3f" \
        $name $::corner [expr {1e6 * $method}] [expr {1e6 * $run}] [expr {$run / $method}]]
    expr {abs($run / $method - 1) < 0.1}
} -result 1

test noise-whole-opamp-injection {with its legs injecting, the noisiest op-amp's part from the method is within 10 % of the whole-filter run} -body {
    set parts [dict get [measured] parts]
    set name [noisiest $parts]
    set method [dict get $parts $name opamp]
    set run [dict get [whole injection] noise]
    puts [format "noise: %s at %s with its legs injecting, %.2f uVrms by the method, %.2f uVrms in the whole filter, ratio %.3f" \
        $name $::corner [expr {1e6 * $method}] [expr {1e6 * $run}] [expr {$run / $method}]]
    expr {abs($run / $method - 1) < 0.1}
} -result 1

test noise-whole-opamp-own-gain {the whole-filter run is the bench's spectrum through that deck's own noise gain, within 2 %, at the bench's gm} -body {
    set parts [dict get [measured] parts]
    set name [noisiest $parts]
    set spectrum [dict get [kearc::opbench::run_all [plan] 1 noise $name $::corner/sim] noise $name $::corner/sim spectrum]
    set result {}
    foreach legs {sinks injection} {
        set run [whole $legs]
        set own [expr {sqrt([kearc::study::weighted $spectrum [dict get $run gain]])}]
        puts [format "noise: %s, legs as %s, %.2f uVrms in the whole filter, %.2f through its own noise gain, %.2f through the ideal op-amps' gain, gm %.6g S" \
            $name $legs [expr {1e6 * [dict get $run noise]}] [expr {1e6 * $own}] [expr {1e6 * [dict get $parts $name opamp]}] [dict get $run gm]]
        lappend result [expr {abs($own / [dict get $run noise] - 1) < 0.02}] \
            [expr {abs([dict get $run gm] / [dict get $parts $name gm] - 1) < 1e-3}]
    }
    set result
} -result {1 1 1 1}

cleanupTests
