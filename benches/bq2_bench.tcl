# Last biquad of lpf5 with transistor-level op-amps

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require kearc

proc bench {argv} {
    lassign [kearc::params::spec_workers bq2_bench $argv] path workers

    # Size the op-amp
    kearc::bq2bench::say "sizing the op-amp for $path"
    set plan [kearc::opamp::plan $path]

    # Run every corner and setting
    set run [kearc::bq2bench::run_all $plan $workers]
    puts [join [kearc::bq2bench::report_lines $run] \n]
    puts ""
    puts [format "run_all: %d decks in %.1f s on %d workers" [dict get $run decks] [dict get $run seconds] $workers]

    # Scale the tail at tt and the corners at both ends of the Q spread
    # IBFOLD rises by the added half tail, so that the cascodes keep their
    # current, since IBTAIL alone starves them.
    set summary [dict get $run summary]
    set corners [list tt]
    foreach name {inputs/+0 both/+0} {
        foreach end {high_at low_at} {
            set corner [dict get $summary setting $name q_shift spread $end]
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    set studies [list x1 [kearc::bq2bench::only [dict get $run figures] $corners]]
    set decks 0
    set seconds 0.0
    foreach follow {1} {
        set tail [kearc::bq2bench::run_tail $plan $workers $corners {2 4} $follow]
        dict for {scale entry} $tail {
            lappend studies x$scale[expr {$follow ? "+fold" : ""}] [dict get $entry figures]
            incr decks [dict get $entry decks]
            set seconds [expr {$seconds + [dict get $entry seconds]}]
        }
    }
    puts ""
    puts [join [kearc::bq2bench::tail_lines $studies $corners [kearc::bq2bench::integrators [dict get $plan setting design]]] \n]
    puts ""
    puts [format "run_tail: %d decks in %.1f s on %d workers" $decks $seconds $workers]
    puts "bq2_bench_done"
    return 0
}

proc run {argv} {
    return [kearc::guard bq2_bench [list bench $argv]]
}
exit [run $argv]
