# Exit status of the bench scripts

source [file join [file dirname [info script]] common.tcl]

# Run a bench script in its own tclsh and return {status output}
proc run_bench {script args} {
    set status [catch {exec tclsh [file join $::repository benches $script] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

# Source a bench script in a child interpreter whose proc fails unexpectedly
# The package is loaded and the proc replaced before the script runs, so that
# its own package require keeps the replacement, and exit only records the
# status that the script asks for. Its stderr is dropped, since tcltest
# counts any stderr of a test file as an error.
proc broken_bench {script proc args} {
    set child [interp create]
    try {
        $child eval [list set auto_path $::auto_path]
        $child eval {package require kearc}
        $child eval [list proc $proc args {error "deliberate fault in the test"}]
        $child eval {proc exit {status} {return -code error -errorcode [list EXIT $status] "exit $status"}}
        $child eval {
            rename puts kept_puts
            proc puts {args} {
                if {[lindex $args 0] ne "stderr"} {
                    kept_puts {*}$args
                }
            }
        }
        $child eval [list set argv $args]
        $child eval [list set argv0 $script]
        catch {$child eval [list source [file join $::repository benches $script]]} message options
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "EXIT"} {
            return "no exit: $message"
        }
        return [lindex $code 1]
    } finally {
        interp delete $child
    }
}

set missing [file join $::repository specs nothing.tcl]

# Missing specification
puts "benches: scripts given a missing specification"
foreach {script words} [list \
    study.tcl         [list spec=$missing] \
    opamp.tcl         [list spec=$missing] \
    opamp_benches.tcl [list $missing] \
    bq2_bench.tcl     [list $missing] \
    noise.tcl         [list $missing] \
    peaks.tcl         [list spec=$missing] \
    bank_measure.tcl  [list [file join $::repository tests cases bank_kit.spice] spec=$missing] \
] {
    test missing-spec-$script "$script refuses a missing specification with status 1" -body {
        lassign [run_bench $script {*}$words] status output
        list $status [regexp {specification '[^']*nothing\.tcl' cannot be read} $output]
    } -result {1 1}
}

# Bad arguments
puts "benches: scripts given a bad argument"
foreach {script words pattern} [list \
    study.tcl         {colour=red}                   {unknown parameter 'colour'} \
    opamp.tcl         {colour=red}                   {unknown parameter 'colour'} \
    opamp_benches.tcl {specs/lpf5.tcl colour=red}    {unknown parameter 'colour'} \
    opamp_benches.tcl {}                             {usage: tclsh benches/opamp_benches.tcl SPEC} \
    bq2_bench.tcl     {specs/lpf5.tcl workers=x}     {workers must be a whole number from 1 to 8, got 'x'} \
    bq2_bench.tcl     {}                             {usage: tclsh benches/bq2_bench.tcl SPEC} \
    noise.tcl         {specs/lpf5.tcl colour=red}    {unknown parameter 'colour'} \
    noise.tcl         {specs/lpf5.tcl workers=9 corner=tt} {workers must be a whole number from 1 to 8, got '9'} \
    noise.tcl         {}                             {usage: tclsh benches/noise.tcl SPEC} \
    peaks.tcl         {spec=specs/lpf5.tcl workers=9} {workers must be a whole number from 1 to 8, got '9'} \
    peaks.tcl         {spec=specs/lpf5.tcl colour=red} {unknown parameter 'colour'} \
    peaks.tcl         {}                             {usage: tclsh benches/peaks.tcl SPEC} \
    bank_measure.tcl  {}                             {usage: tclsh benches/bank_measure.tcl NETLIST} \
    ci_budget.tcl     {colour=red}                   {unknown parameter 'colour'} \
] {
    test bad-argument-$script-[llength $words] "$script refuses '$words' with status 1" -body {
        lassign [run_bench $script {*}$words] status output
        list $status [string match *$pattern* $output]
    } -result {1 1}
}

# Internal errors
puts "benches: scripts whose main step fails unexpectedly"
foreach {script proc words} {
    study.tcl         kearc::study::main       {spec=specs/lpf5.tcl}
    opamp.tcl         kearc::opamp_page::main  {spec=specs/lpf5.tcl}
    opamp_benches.tcl kearc::opamp::plan       {specs/lpf5.tcl}
    bq2_bench.tcl     kearc::opamp::plan       {specs/lpf5.tcl}
    noise.tcl         kearc::opamp::plan       {specs/lpf5.tcl}
    peaks.tcl         kearc::tones::plan       {spec=specs/lpf5.tcl}
    bank_measure.tcl  kearc::measure::bank     {build/nothing.spice}
    ci_budget.tcl     kearc::budget::main      {}
} {
    test internal-error-$script "$script exits with status 3 when $proc fails" -body {
        broken_bench $script $proc {*}$words
    } -result 3
}

# Corners of the noise script
puts "benches: noise.tcl given an unknown corner"
test noise-corner-unknown {noise.tcl refuses a corner that the limits file lacks with status 1, before sizing} -body {
    lassign [run_bench noise.tcl specs/lpf5.tcl corner=nokit_hot] status output
    list $status [string match "*corner 'nokit_hot' is not one of tt, ss_rc_low_cold,*" $output] \
        [string match *sizing* $output]
} -result {1 1 0}

# Every script covered
test every-script {every bench script under benches/ has its cases here} -body {
    lsort [lmap path [glob -directory [file join $::repository benches] *.tcl] {file tail $path}]
} -result {bank_measure.tcl bq2_bench.tcl ci_budget.tcl noise.tcl opamp.tcl opamp_benches.tcl peaks.tcl study.tcl}

cleanupTests
