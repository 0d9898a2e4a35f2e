# Op-amp benches

source [file join [file dirname [info script]] common.tcl]
configure -verbose {start pass skip error}

set cases [file join $::repository tests cases opbench]

# Return the message of a failing script, or say that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "passed with '$message'"
}

# Read a canned ngspice output of a bench
proc canned {bench} {
    kearc::slurp [file join $::cases ${bench}_bq1a_tt.out]
}

# Replace the value of one printed figure in an output
proc replaced {text name value} {
    regsub -line "^$name = .*\$" $text "$name = $value"
}

# Drop every line that starts with a word
proc dropped {text word} {
    join [lsearch -all -inline -not -regexp [split $text \n] "^[string map {. \\.} $word]"] \n
}

# Read a canned or changed output of a bench
proc read_bench {bench {text ""} {code 0}} {
    if {$text eq ""} {
        set text [canned $bench]
    }
    kearc::opbench::read $bench $text $code 0.9
}

# Readings of one figure as instance, case and value triples
proc readings {figure args} {
    set result [dict create]
    foreach {instance case value} $args {
        dict set result $instance $case [dict create $figure $value]
    }
    return $result
}

# Short form of a judgement
proc verdict {judgement} {
    list [dict get $judgement verdict] [dict get $judgement worst] [dict get $judgement instance] [dict get $judgement case]
}

# Plan of lpf5, sized once for the tests that need it
proc plan {} {
    if {![info exists ::plan]} {
        set ::plan [kearc::opamp::plan [file join $::repository specs lpf5.tcl]]
    }
    return $::plan
}

# Problems of the leg sources in a swing deck against the plan
# Sums the gm of the controlled sources and the current of the DC sinks at
# each folding node, for comparison with g_legs over r and the case's leg
# current. A source at a folding node that does not read is a problem.
proc leg_problems {text g_legs r leg} {
    set problems {}
    set gm [dict create foldp 0.0 foldn 0.0]
    set dc [dict create foldp 0.0 foldn 0.0]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words element node ground
        if {![regexp -nocase {^[GI]} $element] || $node ni {foldp foldn}} {
            continue
        }
        if {[regexp -nocase {^G} $element] && [llength $words] == 6 && $ground eq "0"
                && [lindex $words 3] in {netp netn drive} && [lindex $words 4] eq "drive"
                && [string is double -strict [lindex $words 5]]} {
            dict set gm $node [expr {[dict get $gm $node] + [lindex $words 5]}]
        } elseif {[regexp -nocase {^I} $element] && [llength $words] == 5 && $ground eq "0"
                && [string tolower [lindex $words 3]] eq "dc" && [string is double -strict [lindex $words 4]]} {
            dict set dc $node [expr {[dict get $dc $node] + [lindex $words 4]}]
        } else {
            lappend problems "unread source '$line'"
        }
    }
    foreach node {foldp foldn} {
        if {abs([dict get $gm $node] * $r / $g_legs - 1) > 1e-6} {
            lappend problems [format "%s has %.6g S of legs, not %.6g S" $node [dict get $gm $node] [expr {$g_legs / $r}]]
        }
        if {abs([dict get $dc $node] / $leg - 1) > 1e-6} {
            lappend problems [format "%s sinks %.6g A, not %.6g A" $node [dict get $dc $node] $leg]
        }
    }
    return $problems
}

# Prepared swing deck of one instance and case, with what the plan gives for its legs
proc swing_deck {name case} {
    set folder [kearc::run::folder opbench-test]
    set deck [kearc::opbench::prepare $folder [plan] swing $name $case]
    set text [kearc::slurp [file join $folder $deck]]
    file delete -force $folder
    set instance [dict get [plan] instances $name]
    list $text [dict get $instance g_legs] [dict get $instance corners $case r] [dict get $instance corners $case leg]
}

# Plan with the legs of one op-amp changed by a script on each leg
proc changed_legs {name script} {
    set plan [plan]
    set legs {}
    foreach leg [dict get $plan setting design legs] {
        if {[dict get $leg opamp] eq $name} {
            set leg [apply [list leg $script] $leg]
        }
        if {$leg ne ""} {
            lappend legs $leg
        }
    }
    dict set plan setting design legs $legs
    return $plan
}

# Parsers

test opbench-read-loop {the loop bench's figures come from its output} -body {
    set figures [read_bench loop]
    list [format %.3f [dict get $figures a0_db]] [format %.3f [dict get $figures ugf_mhz]] \
        [format %.2f [dict get $figures pm_deg]] [dict get $figures sign] [dict get $figures feedback]
} -result {16.750 252.960 133.98 -1 negative}

test opbench-read-cmloop {the common-mode bench's figures come from its output} -body {
    set figures [read_bench cmloop]
    list [format %.2f [dict get $figures t0_db]] [format %.3f [dict get $figures ugf_mhz]] \
        [format %.2f [dict get $figures pm_deg]] [format %.2f [dict get $figures error_mv]] [dict get $figures feedback]
} -result {26.06 22.349 26.64 -15.77 negative}

test opbench-read-swing {the swing bench gives the swing and the least margin with its device} -body {
    set figures [read_bench swing]
    list [format %.4f [dict get $figures swing_v]] [format %.4f [dict get $figures margin_v]] [dict get $figures device]
} -result {0.9744 0.0237 XNCN}

test opbench-read-noise {the noise bench gives uVrms and nV/rtHz} -body {
    set figures [read_bench noise]
    list [format %.2f [dict get $figures noise_uv]] [format %.2f [dict get $figures density_nv]] [format %.2f [dict get $figures top_nv]]
} -result {44.32 13.67 13.04}

# Build one test a bench and kind of damage
foreach bench {loop cmloop swing noise} first {loop_a0_db cm_t0_db swing_v noise_total_v} {
    test opbench-read-$bench-missing "a $bench output without $first fails" -body {
        failure {read_bench $bench [dropped [canned $bench] "$first ="]}
    } -match glob -result "*$first is missing*"

    test opbench-read-$bench-not-number "a $bench output with $first not a number fails" -body {
        failure {read_bench $bench [replaced [canned $bench] $first nan]}
    } -match glob -result "*$first is not a number*"

    test opbench-read-$bench-error-line "a $bench output with an ngspice error line fails" -body {
        failure {read_bench $bench "[canned $bench]\nError: no such vector xyz"}
    } -match glob -result "*ngspice: Error: no such vector xyz*"

    test opbench-read-$bench-no-marker "a $bench output without its done marker fails" -body {
        failure {read_bench $bench [dropped [canned $bench] opamp_${bench}_done]}
    } -match glob -result "*stopped before 'opamp_${bench}_done'*"

    test opbench-read-$bench-exit "a $bench output with a non-zero exit fails" -body {
        failure {read_bench $bench [canned $bench] 1}
    } -match glob -result "*ngspice exited with 1*"

    test opbench-read-$bench-empty "an empty $bench output fails" -body {
        failure {read_bench $bench " "}
    } -match glob -result "*stopped before*"
}

test opbench-read-loop-crossing-missing {a loop above unity without its crossing fails} -body {
    failure {read_bench loop [dropped [canned loop] loop_ugf_hz]}
} -match glob -result "*loop_ugf_hz is missing*"

test opbench-read-loop-below-unity {a loop that stays below unity has no crossing and no margin} -body {
    set text [replaced [dropped [dropped [canned loop] loop_ugf_hz] loop_pm_deg] loop_peak_db -0.5]
    set figures [read_bench loop $text]
    list [dict get $figures ugf_mhz] [dict get $figures pm_deg]
} -result {none none}

test opbench-read-loop-positive-feedback {a loop gain near 180 degrees at DC is positive feedback} -body {
    dict get [read_bench loop [replaced [canned loop] loop_t0_phase -180]] feedback
} -result positive

test opbench-feedback-phases {the feedback sign follows the phase at the lowest frequency} -body {
    lmap phase {0 90 -44 134 180 -180 -90 -46 136 270} {kearc::opbench::feedback $phase}
} -result {negative negative negative negative positive positive positive positive positive positive}

test opbench-read-loop-sign {an open-loop phase of 0 degrees is the interface's sign} -body {
    dict get [read_bench loop [replaced [canned loop] loop_a0_phase 0]] sign
} -result 1

test opbench-read-swing-held-apart {a swing output whose outputs were not held 0.8 V apart fails} -body {
    failure {read_bench swing [replaced [canned swing] headroom_output 0.7970]}
} -match glob -result "*held 0.7970 V apart*"

test opbench-read-swing-common {a swing output held away from vocm fails} -body {
    failure {read_bench swing [replaced [canned swing] headroom_common 0.8970]}
} -match glob -result "*common mode of 0.8970 V*"

test opbench-read-swing-pins {a swing output with unbalanced input pins fails} -body {
    failure {read_bench swing [replaced [canned swing] headroom_input 0.002]}
} -match glob -result "*input pins were left*"

test opbench-read-swing-pins-negative {a swing output whose input pins were left apart the other way fails} -body {
    failure {read_bench swing [replaced [canned swing] headroom_input -0.002]}
} -match glob -result "*input pins were left*"

test opbench-read-swing-against-ramp {a swing whose output ran against the ramp fails} -body {
    failure {read_bench swing [replaced [canned swing] swing_v -0.35]}
} -match glob -result "*ran against the input ramp*"

test opbench-read-swing-negative-margin {a negative margin is kept and named} -body {
    set figures [read_bench swing [replaced [canned swing] headroom_xpcp -0.002]]
    list [dict get $figures margin_v] [dict get $figures device]
} -result {-0.002 XPCP}

test opbench-read-noise-frequency {a density read away from 1 MHz fails} -body {
    failure {read_bench noise [replaced [canned noise] noise_density_hz 1.1e6]}
} -match glob -result "*read at 1.1e6 Hz, not*"

test opbench-read-noise-frequency-below {a density read below 1 MHz fails} -body {
    failure {read_bench noise [replaced [canned noise] noise_density_hz 0.9e6]}
} -match glob -result "*read at 0.9e6 Hz, not*"

test opbench-read-noise-top-frequency-above {a top density read at 11 MHz fails} -body {
    failure {read_bench noise [replaced [canned noise] noise_top_hz 1.1e7]}
} -result {kearc opbench: noise: the top density was read at 1.1e7 Hz, not 1e7 Hz}

test opbench-read-noise-top-frequency {a top density read at 9 MHz fails} -body {
    failure {read_bench noise [replaced [canned noise] noise_top_hz 9e6]}
} -result {kearc opbench: noise: the top density was read at 9e6 Hz, not 1e7 Hz}

test opbench-read-unknown-bench {an unknown bench fails naming the benches} -body {
    failure {kearc::opbench::read gain [canned loop] 0 0.9}
} -match glob -result "*bench 'gain' is not one of loop, cmloop, swing, noise*"

# Judges

test opbench-judge-phase-limit {a phase margin just under 60 degrees fails and 60 passes} -body {
    list [dict get [kearc::opbench::judge [readings pm_deg fos tt/sim 59.99] pm_deg least 60.0] verdict] \
        [dict get [kearc::opbench::judge [readings pm_deg fos tt/sim 60.0] pm_deg least 60.0] verdict]
} -result {fail pass}

test opbench-judge-swing-limit {a swing just under 0.8 V fails and 0.8 V passes} -body {
    list [dict get [kearc::opbench::judge [readings swing_v bq1a tt/sim 0.7999] swing_v least 0.8] verdict] \
        [dict get [kearc::opbench::judge [readings swing_v bq1a tt/sim 0.8] swing_v least 0.8] verdict]
} -result {fail pass}

test opbench-judge-margin-limit {a margin just under zero fails and zero passes} -body {
    list [dict get [kearc::opbench::judge [readings margin_v bq2b tt/sim -0.0001] margin_v least 0.0] verdict] \
        [dict get [kearc::opbench::judge [readings margin_v bq2b tt/sim 0.0] margin_v least 0.0] verdict]
} -result {fail pass}

test opbench-judge-least-corners {the least reading over corners is picked in both orders} -body {
    list [verdict [kearc::opbench::judge [readings pm_deg fos tt/sim 70 fos ss_rc_high_cold/sim 65] pm_deg least 60]] \
        [verdict [kearc::opbench::judge [readings pm_deg fos tt/sim 65 fos ss_rc_high_cold/sim 70] pm_deg least 60]]
} -result {{pass 65 fos ss_rc_high_cold/sim} {pass 65 fos tt/sim}}

test opbench-judge-least-instances {the least reading over instances is picked in both orders} -body {
    list [verdict [kearc::opbench::judge [readings swing_v fos tt/sim 0.9 bq2b tt/sim 0.85] swing_v least 0.8]] \
        [verdict [kearc::opbench::judge [readings swing_v fos tt/sim 0.85 bq2b tt/sim 0.9] swing_v least 0.8]]
} -result {{pass 0.85 bq2b tt/sim} {pass 0.85 fos tt/sim}}

test opbench-judge-greatest-corners {the greatest reading over corners is picked in both orders} -body {
    list [verdict [kearc::opbench::judge [readings noise_uv bq1b tt/sim 90 bq1b ff_rc_high_hot/sim 100] noise_uv greatest {}]] \
        [verdict [kearc::opbench::judge [readings noise_uv bq1b tt/sim 100 bq1b ff_rc_high_hot/sim 90] noise_uv greatest {}]]
} -result {{report 100 bq1b ff_rc_high_hot/sim} {report 100 bq1b tt/sim}}

test opbench-judge-greatest-instances {the greatest reading over instances is picked in both orders} -body {
    list [verdict [kearc::opbench::judge [readings density_nv fos tt/sim 20 bq1b tt/sim 30] density_nv greatest {}]] \
        [verdict [kearc::opbench::judge [readings density_nv fos tt/sim 30 bq1b tt/sim 20] density_nv greatest {}]]
} -result {{report 30 bq1b tt/sim} {report 30 fos tt/sim}}

test opbench-judge-largest {the reading of largest magnitude is picked in both orders, whatever its sign} -body {
    list [verdict [kearc::opbench::judge [readings error_mv fos tt/sim 10 bq1a tt/sim -20] error_mv largest {}]] \
        [verdict [kearc::opbench::judge [readings error_mv fos tt/sim -20 bq1a tt/sim 10] error_mv largest {}]]
} -result {{report -20 bq1a tt/sim} {report -20 fos tt/sim}}

test opbench-judge-worst-misses {a limit missed at one corner of one instance fails naming it} -body {
    set judgement [kearc::opbench::judge [readings pm_deg fos tt/sim 70 bq1a tt/sim 75 bq1a ss_rc_high_hot/sim 55] pm_deg least 60]
    list {*}[verdict $judgement] [dict get $judgement problems]
} -result {fail 55 bq1a ss_rc_high_hot/sim {{bq1a at ss_rc_high_hot/sim reads 55 against 60}}}

test opbench-judge-no-crossing {a phase margin of none fails} -body {
    set judgement [kearc::opbench::judge [readings pm_deg fos tt/sim none bq1a tt/sim 90] pm_deg least 60]
    list {*}[verdict $judgement] [dict get $judgement problems]
} -result {fail 90 bq1a tt/sim {{fos at tt/sim reads 'none'}}}

test opbench-judge-failed-deck {a failed deck fails every figure judged on it} -body {
    set results [readings pm_deg fos tt/sim 90]
    dict set results bq1a tt/sim [dict create failed "ngspice exited with 1"]
    set judgement [kearc::opbench::judge $results pm_deg least 60]
    list [dict get $judgement verdict] [dict get $judgement problems]
} -result {fail {{bq1a at tt/sim failed: ngspice exited with 1}}}

test opbench-judge-missing-figure {a reading without the figure fails} -body {
    set judgement [kearc::opbench::judge [readings a0_db fos tt/sim 12] pm_deg least 60]
    list [dict get $judgement verdict] [dict get $judgement problems]
} -result {fail {{fos at tt/sim has no pm_deg} {no reading of pm_deg}}}

test opbench-judge-empty {no reading at all fails} -body {
    dict get [kearc::opbench::judge {} pm_deg least 60] verdict
} -result fail

test opbench-judge-equal {a figure that must equal a value fails at the first reading off} -body {
    list [verdict [kearc::opbench::judge [readings sign fos tt/sim 1 bq1a tt/sim 1] sign equal 1]] \
        [verdict [kearc::opbench::judge [readings sign fos tt/sim 1 bq1a tt/sim -1 bq2a tt/sim -1] sign equal 1]]
} -result {{pass 1 {} {}} {fail -1 bq1a tt/sim}}

test opbench-judge-all-missing-bench {a bench that did not run fails its figures} -body {
    set lines [kearc::opbench::judge_all [dict create loop [readings pm_deg fos tt/sim 90]]]
    set swing [lsearch -inline -index 1 $lines swing_v]
    dict get [lindex $swing 6] problems
} -result {{bench swing did not run}}

test opbench-report-lines {the report prints one line a bench and figure and counts failures} -body {
    set results [dict create]
    foreach bench {loop cmloop swing noise} {
        dict set results $bench bq1a tt/sim [read_bench $bench]
    }
    set failed [kearc::opbench::report $results]
    list $failed [llength [kearc::opbench::figures]]
} -match glob -output {*FAIL opamp-loop-sign: -1 at bq1a tt, off at 1 of 1 readings, must be 1*
*PASS opamp-loop-pm_deg: least 134 deg at bq1a tt, limit at least 60.0 deg*
*FAIL opamp-cmloop-pm_deg: least 26.64 deg at bq1a tt, limit at least 60.0 deg*
*PASS opamp-swing-swing_v: least 0.9744 V at bq1a tt, limit at least 0.8 V*
*PASS opamp-swing-margin_v: least 0.02372 V at bq1a tt in XNCN*
*INFO opamp-noise-noise_uv: greatest 44.32 uVrms at bq1a tt*} -result {2 90}

# Deck preparation

test opbench-network-bq1a {bq1a's network holds its inputs, outputs, shift and capacitors, scaled at a corner} -body {
    set lines [kearc::opbench::network [plan] bq1a ss_rc_high_cold/sim]
    set r [dict get [plan] instances bq1a corners ss_rc_high_cold/sim r]
    set counts {}
    foreach prefix {Rin Rout Rshift Cint} {
        lappend counts [llength [lsearch -all -regexp $lines "^$prefix"]]
    }
    set feedback [lsearch -inline -regexp $lines {^Rin\d+n netp sumn}]
    set capacitor [lsearch -inline -regexp $lines {^Cintp }]
    list $counts [expr {abs([lindex $feedback 3] / (16049.954 * $r) - 1) < 1e-6}] \
        [expr {abs([lindex $capacitor 3] * $r / [dict get [plan] instances bq1a capacitance] - 1) < 1e-6}] [lrange $capacitor 1 2]
} -result {{8 4 4 2} 1 1 {sumn netp}}

test opbench-network-local-mismatch {a local resistor that the outputs drive 1 % off its input counterpart fails, either way} -body {
    set result {}
    foreach factor {1.01 0.99} {
        set changed [plan]
        set driven [lmap part [dict get $changed instances fos driven] {
            if {[dict get $part local]} {
                dict set part ohms [expr {[dict get $part ohms] * $factor}]
            }
            set part
        }]
        dict set changed instances fos driven $driven
        lappend result [failure {kearc::opbench::network $changed fos tt/sim}]
    }
    set result
} -match glob -result {{*fos drives * S into its own summing nodes but takes * S from its outputs} {*fos drives * S into its own summing nodes*}}

test opbench-network-noiseless {the noise bench's resistors are noiseless} -body {
    set lines [kearc::opbench::network [plan] fos tt/sim 0]
    list [llength [lsearch -all -regexp $lines {^R.* noisy=0$}]] [llength [lsearch -all -regexp $lines {^R}]]
} -result {14 14}

test opbench-cut-netlist {the cut netlist moves the load gates off CMC onto a port} -body {
    set text [kearc::opbench::cut_netlist [dict get [plan] sized] CMC]
    set header [lsearch -inline -regexp [split $text \n] {^\.subckt}]
    list [lrange $header end-1 end] [llength [regexp -all -inline -line {^XL[PN] \S+ CMC_GATE } $text]] \
        [llength [regexp -all -inline -line {^XDR CMC CMC } $text]]
} -result {{CMC CMC_GATE} 2 1}

test opbench-cut-netlist-missing {a cut at a node that gates nothing fails} -body {
    failure {kearc::opbench::cut_netlist [dict get [plan] sized] NOWHERE}
} -match glob -result "*no device of kearc_opamp has its gate alone on NOWHERE*"

test opbench-prepare-inputs {INP joins the xp node as kearc values wires it} -body {
    set folder [kearc::run::folder opbench-test]
    kearc::opbench::prepare $folder [plan] loop fos tt/sim
    set result [lsearch -inline -regexp [split [kearc::slurp [file join $folder opamp_loop.spice]] \n] {^Vprobep}]
    file delete -force $folder
    set result
} -result {Vprobep inp sump dc 0 ac 0}

test opbench-prepare-filled {every placeholder of every bench is filled} -body {
    set folder [kearc::run::folder opbench-test]
    set left {}
    foreach bench $kearc::opbench::benches {
        set deck [kearc::opbench::prepare $folder [plan] $bench bq2b ff_rc_low_hot/sim]
        set text [kearc::slurp [file join $folder $deck]]
        lappend left [regexp -all -inline {@[A-Z_]+@} $text] [regexp -all {set num_threads=1} $text] \
            [regexp -all {set rndseed=1} $text] [regexp -all "echo \"opamp_${bench}_done\"" $text]
    }
    file delete -force $folder
    set left
} -result {{} 1 1 1 {} 1 1 1 {} 1 1 1 {} 1 1 1}

test opbench-prepare-swing-legs {the swing deck of bq1b at a corner holds the plan's legs, gated as they serve} -body {
    set case ss_rc_high_cold/sim
    lassign [swing_deck bq1b $case] text g_legs r leg
    puts [format "opbench: bq1b at %s, g_legs %.6g S, r %.5f, leg %.6g A" $case $g_legs $r $leg]
    set lines [split $text \n]
    list [leg_problems $text $g_legs $r $leg] [expr {abs($r - 1) > 0.01}] \
        [llength [lsearch -all -regexp $lines {^Gleg\d+p foldp 0 netn drive }]] \
        [llength [lsearch -all -regexp $lines {^Gleg\d+n foldn 0 netp drive }]] \
        [llength [lsearch -all -regexp $lines {^Gleg\d+[pn] fold[pn] 0 drive drive }]] \
        [llength [lsearch -all -regexp $lines {^Gleg\d+[pn] fold[pn] 0 net[pn] }]] \
        [llength [lsearch -all -regexp $lines {^I\S* fold[pn] }]]
} -result {{} 1 2 2 4 4 8}

test opbench-prepare-swing-legs-dropped {a swing deck without its leg sources is caught} -body {
    lassign [swing_deck bq1b ss_rc_high_cold/sim] text g_legs r leg
    leg_problems [dropped [dropped $text Gleg] Ileg] $g_legs $r $leg
} -match glob -result {{foldp has 0 S of legs, not 0.000361* S} {foldp sinks 0 A, not 0.000274* A} {foldn has 0 S of legs, not 0.000361* S} {foldn sinks 0 A, not 0.000274* A}}

test opbench-prepare-swing-legs-dc-only {a swing deck with the legs as DC sinks alone is caught} -body {
    lassign [swing_deck bq1b ss_rc_high_cold/sim] text g_legs r leg
    leg_problems [dropped $text Gleg] $g_legs $r $leg
} -match glob -result {{foldp has 0 S of legs, not *} {foldn has 0 S of legs, not *}}

test opbench-prepare-swing-legs-past {a leg's gm 10 ppm high is caught} -body {
    lassign [swing_deck bq1b ss_rc_high_cold/sim] text g_legs r leg
    regexp -line {^(Gleg1p foldp 0 \S+ drive )(\S+)$} $text line head value
    set text [string map [list $line $head[expr {$value + 1e-5 * $g_legs / $r}]] $text]
    leg_problems $text $g_legs $r $leg
} -match glob -result {{foldp has 0.000* S of legs, not 0.000* S}}

test opbench-prepare-swing-legs-garbled {a garbled leg source is caught} -body {
    lassign [swing_deck bq1b ss_rc_high_cold/sim] text g_legs r leg
    regsub -line {^(Gleg1p foldp 0 \S+ drive )\S+$} $text {\1gm} text
    leg_problems $text $g_legs $r $leg
} -match glob -result {{unread source 'Gleg1p foldp 0 netn drive gm'} {foldp has * S of legs, not *}}

test opbench-legs-served-elsewhere {a leg that serves another op-amp's output fails naming it} -body {
    set changed [changed_legs bq1b {if {[dict get $leg resistor] eq "bq2_rin"} {dict set leg serves bq2a_op}; set leg}]
    failure {kearc::opbench::legs $changed bq1b tt/sim}
} -match glob -result "*a leg of bq1b serves bq2a_op, which is no output of bq1b*"

test opbench-legs-unknown-gate {a leg gated by an unknown net fails naming it} -body {
    set changed [changed_legs bq1b {if {[dict get $leg resistor] eq "bq1_rint"} {dict set leg gate nowhere}; set leg}]
    failure {kearc::opbench::legs $changed bq1b tt/sim}
} -match glob -result "*gate on nowhere, which is no output*"

test opbench-legs-none {an op-amp without legs fails} -body {
    failure {kearc::opbench::legs [changed_legs bq2b {return ""}] bq2b tt/sim}
} -match glob -result "*the design has no legs for bq2b*"

test opbench-legs-sum {legs that miss the plan's g_legs by 10 ppb on either side fail} -body {
    set result {}
    foreach factor {1.00000001 0.99999999} {
        set changed [plan]
        dict set changed instances bq1a g_legs [expr {[dict get $changed instances bq1a g_legs] * $factor}]
        lappend result [failure {kearc::opbench::legs $changed bq1a tt/sim}]
    }
    set result
} -match glob -result {{*legs of bq1a at foldp sum to * S, not the plan's * S*} {*legs of bq1a at foldp sum to*}}

test opbench-legs-held-gates {legs gated by another op-amp or the filter input sit on drive, and only those} -body {
    set result {}
    foreach name {fos bq1a bq1b bq2a bq2b} {
        set lines [kearc::opbench::legs [plan] $name tt/sim]
        lappend result [llength [lsearch -all -regexp $lines {^Gleg.* drive drive }]] \
            [llength [lsearch -all -regexp $lines {^Gleg.* net[pn] drive }]]
    }
    set result
} -result {4 2 4 4 4 4 6 2 2 4}

test opbench-prepare-bad-names {a bad bench, instance or case fails naming it} -body {
    set folder [kearc::run::folder opbench-test]
    set result [list [failure {kearc::opbench::prepare $folder [plan] gain fos tt/sim}] \
        [failure {kearc::opbench::prepare $folder [plan] loop bq3a tt/sim}] \
        [failure {kearc::opbench::prepare $folder [plan] loop fos nokit/sim}]]
    file delete -force $folder
    set result
} -match glob -result {*bench 'gain'* *instance 'bq3a'* *case 'nokit/sim'*}

# Live runs at tt

# Read @m values of devices and nodes from an op deck of the loop bench
# The deck is the loop bench's circuit with a control block of its own.
proc op_values {plan name case values} {
    set folder [kearc::run::folder opbench-op]
    kearc::opbench::prepare $folder $plan loop $name $case
    set text [kearc::slurp [file join $folder opamp_loop.spice]]
    set circuit [string range $text 0 [expr {[string first .control $text] - 1}]]
    set lines [list .control "set num_threads=1" "set rndseed=1" op]
    foreach {key expression} $values {
        lappend lines "let $key = $expression" "print $key"
    }
    lappend lines {echo "opbench_op_done"} "quit 0" .endc .end
    kearc::run::write [file join $folder opbench_op.spice] $circuit[join $lines \n]\n
    set result [lindex [kearc::run::decks [list [list $folder opbench_op.spice]] 1] 0]
    file delete -force $folder
    set figures [kearc::measure::parse [dict get $result output] opbench_op_done]
    if {[dict get $result code] ne "0" || [llength [dict get $figures errors]]} {
        error "the op deck failed: [dict get $figures errors]"
    }
    return $figures
}

# @m expression of a device parameter
proc device {device key} {
    set role [dict get {XINP input XINN input XICP input_cascode XNCP ncascode XPCP pcascode XFP fold XLP load} $device]
    set model [kearc::opamp::role_device $role]
    return "@m.xop.[string tolower $device].m$kearc::opamp::prefix$model\[$key\]"
}

# Hand model of the differential loop gain of one half at a frequency
# The op-amp is gm into its output conductance and capacitance, the sense
# capacitor included, and the
# input cascode's source node adds a pole at its gm over that node's
# capacitance. The output
# drives the resistors to other summing nodes and, through the local resistor
# and the integrating capacitor, its summing node, which holds the input
# resistors, the shift and the input pair's gate.
proc hand_loop {model frequency} {
    dict with model {}
    set w [expr {2 * acos(-1) * $frequency}]
    # complex numbers as {re im}
    set ysum [list $g_sum [expr {$w * $c_in}]]
    set ycouple [list $g_local [expr {$w * $c_int}]]
    set series [cdiv [cmul $ycouple $ysum] [cadd $ycouple $ysum]]
    set yout [cadd [list [expr {$g_out + $g_driven}] [expr {$w * $c_out}]] $series]
    set beta [cdiv $ycouple [cadd $ycouple $ysum]]
    set shield [cdiv [list 1.0 0.0] [list 1.0 [expr {$w * $c_x / $gm_x}]]]
    set current [cmul [list [expr {$gm * [lindex $beta 0]}] [expr {$gm * [lindex $beta 1]}]] $shield]
    return [cdiv $current $yout]
}
proc cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cabs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}

# Highest frequency at which the hand loop gain falls through unity
proc hand_unity {model} {
    set high 1e11
    while {[cabs [hand_loop $model $high]] < 1 && $high > 1e3} {
        set low $high
        set high [expr {$high / 1.1}]
    }
    if {![info exists low]} {
        error "the hand loop gain is above unity at 100 GHz"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[cabs [hand_loop $model $middle]] >= 1} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

test opbench-live-loop-hand {the loop bench's A0, unity-gain frequency and phase margin of fos at tt follow the operating point} -body {
    set plan [plan]
    set name fos
    set case tt/sim
    puts "opbench: reading the operating point of $name at $case"
    set values {}
    foreach device {XINP XICP XNCP XPCP XFP XLP} {
        foreach key {gm gmbs gds capbd capbs cgdo cgg} {
            lappend values [string tolower $device]_$key [device $device $key]
        }
    }
    set op [op_values $plan $name $case $values]
    foreach {key expression} $values {
        set $key [dict get $op $key]
    }

    # Sum the conductances and capacitances at the output node
    set r_unit [dict get $plan setting range unit_ohm]
    set g_sense [expr {1.0 / ([dict get $plan sized sense_units] * $r_unit)}]
    set g_fold [expr {$xinp_gds + $xfp_gds}]
    set g_out [expr {$xncp_gds * $g_fold / ($xncp_gm + $xncp_gmbs) + $xpcp_gds * $xlp_gds / ($xpcp_gm + $xpcp_gmbs) + $g_sense}]
    set c_out [expr {$xncp_capbd + $xncp_cgdo + $xpcp_capbd + $xpcp_cgdo + [kearc::opamp::sense_farads $plan]}]
    set gm [expr {$xinp_gm * ($xncp_gm + $xncp_gmbs) / ($xncp_gm + $xncp_gmbs + $g_fold)}]
    puts [format "opbench: XINP gm %.4g S gds %.4g S, XNCP gm %.4g S gmbs %.4g S, XFP gds %.4g S" \
        $xinp_gm $xinp_gds $xncp_gm $xncp_gmbs $xfp_gds]

    # Sum the network from the plan
    set instance [dict get $plan instances $name]
    set g_driven [kearc::opamp::conductance [dict get $instance driven] {local 0}]
    set g_local [kearc::opamp::conductance [dict get $instance driven] {local 1}]
    set g_shift 0.0
    foreach shift [dict get $plan setting design shifts] {
        if {[dict get $shift name] eq "${name}_rshift"} {
            set g_shift [kearc::opamp::conductance [dict get $shift strings]]
        }
    }
    set g_sum [expr {[dict get $instance g_inputs] - $g_local + $g_shift}]
    set model [dict create gm $gm g_out $g_out c_out $c_out g_driven $g_driven g_local $g_local \
        g_sum $g_sum c_in $xinp_cgg c_int [dict get $instance capacitance] \
        gm_x [expr {$xicp_gm + $xicp_gmbs}] c_x [expr {abs($xicp_cgg) + $xicp_capbs + $xinp_capbd + $xinp_cgdo}]]

    # Predict A0 and the unity-gain frequency
    set g_load [expr {$g_driven + $g_local * $g_sum / ($g_local + $g_sum)}]
    set a0_hand [expr {20 * log10($gm / ($g_out + $g_load))}]
    set ugf_hand [expr {[hand_unity $model] / 1e6}]
    set ugf_simple [expr {$gm / (2 * acos(-1) * $c_out) / 1e6}]
    set crossing [hand_loop $model [expr {$ugf_hand * 1e6}]]
    set pm_hand [expr {180 + atan2([lindex $crossing 1], [lindex $crossing 0]) * 180 / acos(-1)}]
    puts [format "opbench: hand gm %.4g S, output %.4g S and %.4g F, load %.4g S" $gm $g_out $c_out $g_load]
    puts [format "opbench: hand A0 %.3f dB, unity-gain frequency %.1f MHz (gm over C_out alone %.1f MHz), phase margin %.1f deg" \
        $a0_hand $ugf_hand $ugf_simple $pm_hand]

    # Run the loop bench
    puts "opbench: running the loop bench of $name at $case"
    set figures [dict get [kearc::opbench::run_all $plan 1 loop $name $case] loop $name $case]
    if {[dict exists $figures failed]} {
        error [dict get $figures failed]
    }
    set a0 [dict get $figures a0_db]
    set ugf [dict get $figures ugf_mhz]
    set pm [dict get $figures pm_deg]
    puts [format "opbench: bench A0 %.3f dB, unity-gain frequency %.1f MHz, phase margin %.1f deg" $a0 $ugf $pm]
    list [expr {abs($a0 - $a0_hand) < 1.6}] [expr {abs($ugf / $ugf_hand - 1) < 0.25}] [expr {abs($pm - $pm_hand) < 25}]
} -result {1 1 1}

test opbench-live-sign {the op-amp's differential gain at tt has the sign its interface gives} -body {
    puts "opbench: running the loop bench of bq1a at tt"
    set figures [dict get [kearc::opbench::run_all [plan] 1 loop bq1a tt/sim] loop bq1a tt/sim]
    puts "opbench: (OUTP - OUTN) over (INP - INN) has the sign [dict get $figures sign], the feedback is [dict get $figures feedback]"
    list [dict get $figures sign] [dict get $figures feedback]
} -result {1 negative}

test opbench-live-noise-open {the input-referred noise of bq1b at tt holds with the feedback network removed} -body {
    set plan [plan]
    puts "opbench: running the noise bench of bq1b at tt"
    set closed [dict get [kearc::opbench::run_all $plan 1 noise bq1b tt/sim] noise bq1b tt/sim]

    # Drop the integrating capacitors and every resistor from the outputs to the summing nodes
    set folder [kearc::run::folder opbench-noise]
    set deck [kearc::opbench::prepare $folder $plan noise bq1b tt/sim]
    set lines [lsearch -all -inline -not -regexp [split [kearc::slurp [file join $folder $deck]] \n] \
        {^(Cint|Rin\d+[pn] net[pn] sum)}]
    kearc::run::write [file join $folder $deck] [join $lines \n]
    puts "opbench: running it open loop"
    set result [lindex [kearc::run::decks [list [list $folder $deck]] 1] 0]
    file delete -force $folder
    set open [kearc::opbench::read noise [dict get $result output] [dict get $result code] 0.9]
    foreach key {noise_uv density_nv top_nv} {
        puts [format "opbench: %s %.4g in the integrator, %.4g open loop" $key [dict get $closed $key] [dict get $open $key]]
    }
    list [expr {abs([dict get $open noise_uv] / [dict get $closed noise_uv] - 1) < 0.1}] \
        [expr {abs([dict get $open density_nv] / [dict get $closed density_nv] - 1) < 0.1}]
} -result {1 1}

test opbench-live-swing-gain {the swing bench's gain at zero output matches the A0 of a loop deck with the same legs} -body {
    set plan [plan]
    set name bq2a
    set case tt/sim
    puts "opbench: running the loop and swing benches of $name at tt"
    set plain [dict get [kearc::opbench::run_all $plan 1 loop $name $case] loop $name $case]
    set swing [dict get [kearc::opbench::run_all $plan 1 swing $name $case] swing $name $case]

    # Swap the loop deck's DC sinks for the swing bench's legs
    set folder [kearc::run::folder opbench-loop-legs]
    set deck [kearc::opbench::prepare $folder $plan loop $name $case]
    set lines [split [kearc::slurp [file join $folder $deck]] \n]
    set sinks [lsearch -all -regexp $lines {^Ileg[pn] fold[pn] 0 }]
    if {[llength $sinks] != 2} {
        error "the loop deck has [llength $sinks] leg sinks, not 2"
    }
    set lines [lreplace $lines [lindex $sinks 0] [lindex $sinks 1] {*}[kearc::opbench::legs $plan $name $case]]
    kearc::run::write [file join $folder $deck] [join $lines \n]\n
    puts "opbench: running the loop deck of $name with the legs"
    set result [lindex [kearc::run::decks [list [list $folder $deck]] 1] 0]
    file delete -force $folder
    set legs [kearc::opbench::read loop [dict get $result output] [dict get $result code] 0.9]
    puts [format "opbench: A0 %.4f dB from AC with DC legs, %.4f dB from AC with the legs, %.4f dB from the ramp" \
        [dict get $plain a0_db] [dict get $legs a0_db] [dict get $swing zero_db]]
    list [expr {abs([dict get $legs a0_db] - [dict get $swing zero_db]) < 0.05}] \
        [expr {[dict get $legs a0_db] > [dict get $plain a0_db] + 1}]
} -result {1 1}

# Common-mode step of one cmloop deck, with the gates held at a level or not
# A common-mode current of 1 uA into both outputs moves their mean by the
# returned step. Held gates open the loop, so the two steps give its DC gain.
proc common_mode_step {plan name case held} {
    set folder [kearc::run::folder opbench-cmstep]
    try {
        kearc::opbench::prepare $folder $plan cmloop $name $case
        set text [kearc::slurp [file join $folder opamp_cmloop.spice]]
        set circuit [string range $text 0 [expr {[string first .control $text] - 1}]]
        if {$held ne ""} {
            set circuit [string map [list "Vcmbreak cutgate cut dc 0 ac 1" "Vcmbreak cutgate 0 dc $held"] $circuit]
        }
        append circuit "Istepp 0 outp dc 0\nIstepn 0 outn dc 0\n"
        set lines [list .control "set num_threads=1" "set rndseed=1" op "let before = (v(outp) + v(outn))/2" \
            "print before" "let gate = v(cutgate)" "print gate" "alter istepp dc = 1e-6" "alter istepn dc = 1e-6" op \
            "let after = (v(outp) + v(outn))/2" "print after" {echo "opbench_step_done"} "quit 0" .endc .end]
        kearc::run::write [file join $folder step.spice] $circuit[join $lines \n]\n
        set result [lindex [kearc::run::decks [list [list $folder step.spice]] 1] 0]
    } finally {
        file delete -force $folder
    }
    set figures [kearc::measure::parse [dict get $result output] opbench_step_done]
    if {[llength [dict get $figures errors]] || ![dict exists $figures after]} {
        error "the step deck failed: [dict get $result output]"
    }
    return [list [expr {[dict get $figures after] - [dict get $figures before]}] [dict get $figures gate]]
}

test opbench-live-cmloop-step {the common-mode loop's DC gain follows a closed and an open common-mode step} -body {
    set plan [plan]
    puts "opbench: stepping the common mode of bq1b at tt with the loop closed and open"
    lassign [common_mode_step $plan bq1b tt/sim ""] closed gate
    lassign [common_mode_step $plan bq1b tt/sim $gate] open
    set hand [expr {20 * log10($open / $closed - 1)}]
    set figures [dict get [kearc::opbench::run_all $plan 1 cmloop bq1b tt/sim] cmloop bq1b tt/sim]
    puts [format "opbench: steps %.4g V closed and %.4g V open give %.2f dB, the cmloop bench reads %.2f dB" \
        $closed $open $hand [dict get $figures t0_db]]
    expr {abs($hand - [dict get $figures t0_db]) < 1.0}
} -result 1

test opbench-live-cmloop-cut {the common-mode loop reads the same cut at CMC and at CMS} -body {
    set plan [plan]
    set readings {}
    foreach node {CMC CMS} {
        set kearc::opbench::cut_node $node
        puts "opbench: running the common-mode bench of bq1b at tt cut at $node"
        lappend readings [dict get [kearc::opbench::run_all $plan 1 cmloop bq1b tt/sim] cmloop bq1b tt/sim]
    }
    set kearc::opbench::cut_node CMC
    lassign $readings at_cmc at_cms
    set result {}
    foreach key {t0_db ugf_mhz pm_deg} {
        puts [format "opbench: %s %.5g at CMC, %.5g at CMS" $key [dict get $at_cmc $key] [dict get $at_cms $key]]
    }
    lappend result [expr {abs([dict get $at_cmc t0_db] - [dict get $at_cms t0_db]) < 0.1}] \
        [expr {abs([dict get $at_cmc ugf_mhz] / [dict get $at_cms ugf_mhz] - 1) < 0.02}] \
        [expr {abs([dict get $at_cmc pm_deg] - [dict get $at_cms pm_deg]) < 0.5}]
    set result
} -cleanup {
    set kearc::opbench::cut_node CMC
} -result {1 1 1}

cleanupTests
