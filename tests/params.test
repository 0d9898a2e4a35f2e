# Bad input to kearc

source [file join [file dirname [info script]] common.tcl]

# Snapshot only what the generators write
proc outputs {} {
    lmap entry [build_snapshot] {
        set path [lindex $entry 0]
        if {![regexp {/build/(mag|spice|run/(bank|string)-[^/]*)/} $path]} continue
        set entry
    }
}

# Run a bad command and check the message and that nothing was written
proc refused {pattern args} {
    set before [outputs]
    lassign [run_kearc {*}$args] status output
    set after [outputs]
    if {$status == 0} {
        return "accepted: $output"
    }
    if {$status != 1} {
        return "status $status: $output"
    }
    if {![regexp -- $pattern $output]} {
        return "message does not match: $output"
    }
    if {$before ne $after} {
        return "build/ changed"
    }
    return refused
}

test bank-k-zero {k of 0} -body {
    refused {k must be a whole number from 1 to 16, got '0'} bank k=0 n_fix=74
} -result refused

test bank-bits-six {a bit count other than 7} -body {
    refused {bits must be one of: 7, got '6'} bank k=1 n_fix=74 bits=6
} -result refused

test bank-bits-eight {a bit count above 7} -body {
    refused {bits must be one of: 7, got '8'} bank k=1 n_fix=74 bits=8
} -result refused

test bank-n-fix-negative {negative n_fix} -body {
    refused {n_fix must be a whole number from 0 to 1000, got '-1'} bank k=1 n_fix=-1
} -result refused

test bank-k-negative {negative k} -body {
    refused {k must be a whole number from 1 to 16, got '-2'} bank k=-2 n_fix=74
} -result refused

test bank-k-missing {missing k} -body {
    refused {parameter 'k' is missing} bank n_fix=74
} -result refused

test bank-n-fix-missing {missing n_fix and no specification} -body {
    refused {parameter 'n_fix' is missing} bank k=1
} -result refused

test bank-unknown-key {an unknown key} -body {
    refused {unknown parameter 'units'} bank k=1 n_fix=74 units=3
} -result refused

test bank-k-garbled {a garbled count} -body {
    refused {k must be a whole number from 1 to 16, got '1x'} bank k=1x n_fix=74
} -result refused

test bank-twice {a key given twice} -body {
    refused {parameter 'k' is given twice} bank k=1 k=2 n_fix=74
} -result refused

test bank-bad-name {a cell name with a slash} -body {
    refused {name must be a cell name} bank k=1 n_fix=74 name=../x
} -result refused

test string-p-five {more than four parallel chains} -body {
    refused {p must be a whole number from 1 to 4, got '5'} string n=5 p=5
} -result refused

test string-n-zero {no series unit} -body {
    refused {n must be a whole number from 1 to 64, got '0'} string n=0 p=2
} -result refused

test string-n-missing {missing n} -body {
    refused {parameter 'n' is missing} string p=2
} -result refused

test string-not-key-value {a bare word} -body {
    refused {takes no specification} string n=5 p=2 five
} -result refused

test range-no-spec {range without a specification} -body {
    refused {a specification file is required} range
} -result refused

test range-missing-file {a specification that does not exist} -body {
    refused {cannot be read} range specs/nokit.tcl
} -result refused

test command-unknown {an unknown command} -body {
    lindex [run_kearc synthesize] 0
} -result 2

# Write a specification with one line changed
proc spec_with {key value} {
    set folder [makeDirectory spec_cases]
    set source [open [file join $::repository specs lpf5.tcl]]
    set lines {}
    foreach line [split [read $source] \n] {
        if {[lindex $line 0] eq $key} {
            if {$value eq "-"} continue
            set line "$key $value"
        }
        lappend lines $line
    }
    close $source
    set path [file join $folder lpf5_$key.tcl]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

test spec-unknown-key {an unknown key in a specification} -body {
    set path [makeFile "order 5\nwidth 3\n" unknown_key.tcl]
    refused {unknown key 'width'} range $path
} -result refused

test spec-missing-key {a specification without bank_bits} -body {
    refused {parameter 'bank_bits' is missing} range [spec_with bank_bits -]
} -result refused

test spec-bits-six {a specification with a 6-bit bank} -body {
    refused {bank_bits must be one of: 7, got '6'} range [spec_with bank_bits 6]
} -result refused

test spec-shift-negative {a negative op-amp shift} -body {
    refused {opamp_shift must be a number from 0.0 to 0.2, got '-0.01'} range [spec_with opamp_shift -0.01]
} -result refused

test spec-garbled {a garbled number} -body {
    refused {temp_min must be a number} range [spec_with temp_min cold]
} -result refused

test spec-no-tcl {a specification that runs a command} -body {
    set path [makeFile "name lpf5\nexec touch [file join $::repository build pwned]\n" exec_key.tcl]
    list [refused {unknown key 'exec'} range $path] [file exists [file join $::repository build pwned]]
} -result {refused 0}

# A bench script's specification and workers
test spec-workers-default {two workers unless given} -body {
    kearc::params::spec_workers bench {specs/lpf5.tcl}
} -result {specs/lpf5.tcl 2}

test spec-workers-edge {eight workers at most} -body {
    kearc::params::spec_workers bench {specs/lpf5.tcl workers=8}
} -result {specs/lpf5.tcl 8}

test spec-workers-past {nine workers are refused} -body {
    kearc::params::spec_workers bench {specs/lpf5.tcl workers=9}
} -returnCodes error -result {kearc bench: workers must be a whole number from 1 to 8, got '9'}

test spec-workers-spec-key {the specification may come as spec=SPEC} -body {
    kearc::params::spec_workers bench {spec=specs/lpf5.tcl workers=3}
} -result {specs/lpf5.tcl 3}

test spec-workers-empty-spec {an empty spec= is refused} -body {
    kearc::params::spec_workers bench {spec= workers=3}
} -returnCodes error -result {usage: tclsh benches/bench.tcl SPEC [workers=N]}

test spec-workers-spec-twice {a second spec= is an unknown parameter} -body {
    kearc::params::spec_workers bench {spec=specs/lpf5.tcl spec=specs/lpf3.tcl}
} -returnCodes error -result {kearc bench: unknown parameter 'spec' (known: workers)}

test spec-workers-no-spec {a key first in place of the specification} -body {
    kearc::params::spec_workers bench {workers=2}
} -returnCodes error -result {usage: tclsh benches/bench.tcl SPEC [workers=N]}

test spec-workers-extra {a further key follows workers, with its default} -body {
    list [kearc::params::spec_workers bench {specs/lpf5.tcl} {{corner name {} {} tt}}] \
        [kearc::params::spec_workers bench {specs/lpf5.tcl corner=ss_rc_high_hot workers=3} {{corner name {} {} tt}}]
} -result {{specs/lpf5.tcl 2 tt} {specs/lpf5.tcl 3 ss_rc_high_hot}}

test spec-workers-extra-usage {the usage names a further key} -body {
    kearc::params::spec_workers bench {corner=tt} {{corner name {} {} tt}}
} -returnCodes error -result {usage: tclsh benches/bench.tcl SPEC [workers=N] [corner=CORNER]}

test spec-workers-extra-bad {a further key of the wrong kind is refused} -body {
    kearc::params::spec_workers bench {specs/lpf5.tcl corner=tt/sim} {{corner name {} {} tt}}
} -returnCodes error -result {kearc bench: corner must be a cell name of letters, digits and underscores, got 'tt/sim'}

cleanupTests
