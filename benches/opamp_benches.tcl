# Op-amp bench runner

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require kearc

proc benches {argv} {
    lassign [kearc::params::spec_workers opamp_benches $argv] path workers

    # Size the op-amp
    set start [clock milliseconds]
    kearc::opbench::say "sizing the op-amp for $path"
    set plan [kearc::opamp::plan $path]
    kearc::opbench::say [format "sized in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Run every bench and judge it
    set start [clock milliseconds]
    set results [kearc::opbench::run_all $plan $workers]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    kearc::opbench::say [format "%d decks in %.1f s on %d workers, %d failed" $kearc::opbench::deck_count $seconds \
        $workers $kearc::opbench::failed_count]
    kearc::opbench::table $results
    set failed [kearc::opbench::report $results]
    kearc::opbench::say "finished, $failed figures failed"
    return [expr {$failed ? 1 : 0}]
}

proc run {argv} {
    return [kearc::guard opamp_benches [list benches $argv]]
}
exit [run $argv]
