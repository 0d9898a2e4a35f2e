# gm/ID tables

source [file join [file dirname [info script]] common.tcl]
configure -verbose {start pass skip error}

set cases [file join $::repository tests cases gmid]

# Return the message of a failing script, or say that it passed
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "passed with '$message'"
}

# Round a figure for comparison
proc rounded {value {digits 4}} {
    format %.${digits}g $value
}

# Snapshot only what kearc gmid writes
proc gmid_outputs {} {
    lmap entry [build_snapshot] {
        set path [lindex $entry 0]
        if {![regexp {/build/(gmid/|run/gmid[-.])} $path]} continue
        set entry
    }
}

# Run a bad command and check its message and that nothing was written
proc refused {pattern args} {
    set before [gmid_outputs]
    lassign [run_kearc gmid {*}$args] status output
    set after [gmid_outputs]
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

# Write a saturation sweep file as ngspice's wrdata writes it
# Changes is a dict of row index to a replacement line, or to "drop".
proc sweep_file {folder {changes {}} {header ""}} {
    set inner msky130_fd_pr__pfet_01v8
    if {$header eq ""} {
        set header " v-sweep [join [lmap quantity {id gm gds gmbs vdsat vgs vds vbs} {string cat @m.xdut.$inner\[$quantity\]}]]"
    }
    set lines [list $header]
    set index 0
    foreach level [kearc::gmid::levels $kearc::gmid::saturation_sweep] {
        set line [format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e " \
            $level [expr {1e-6 * $level}] [expr {1.5e-5 * $level}] 1e-6 2e-6 0.05 $level 0.9 0]
        if {[dict exists $changes $index]} {
            set line [dict get $changes $index]
        }
        if {$line ne "drop"} {
            lappend lines $line
        }
        incr index
    }
    kearc::run::write [file join $folder saturation.dat] [join $lines \n]\n
}

# Tables

test gmid-load-rows {a saturation table loads with its columns} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    set first [lindex $rows 0]
    list [llength $rows] [dict get $first table] [dict get $first corner] [dict get $first vgs] [dict get $first vdsat]
} -result {16 pfet_01v8_l150 tt 0.200 0.04}

test gmid-load-long-name {the kit's full device name finds the same table} -body {
    llength [kearc::gmid::load sky130_fd_pr__pfet_01v8 0.15 $cases]
} -result 16

test gmid-load-triode-rows {a triode table loads with its columns} -body {
    set rows [kearc::gmid::load_triode nfet_03v3_nvt 0.9 $cases]
    set last [lindex $rows end]
    list [llength $rows] [dict get $last corner] [dict get $last vds] [dict get $last id_gm] [dict get $last vdsat]
} -result {9 ff_rc_low_hot 0.150 1.6 0.45}

test gmid-load-triode-old-columns {a triode table without vdsat fails naming the columns it needs} -body {
    failure {kearc::gmid::load_triode nfet_03v3_nvt 0.9 [file join $cases old]}
} -result {kearc gmid: nfet_03v3_nvt_l900_triode.tab names the columns '# corner temp vgs vds id_w gm_w id_gm', expected '# corner temp vgs vds id_w gm_w id_gm vdsat'}

test gmid-load-missing {a missing table fails naming it} -body {
    failure {kearc::gmid::load nfet_01v8 0.5 $cases}
} -match glob -result {kearc gmid: table */tests/cases/gmid/nfet_01v8_l500.tab is missing*}

test gmid-load-missing-triode {a missing triode table fails naming it} -body {
    failure {kearc::gmid::load_triode nfet_01v8 0.9 $cases}
} -match glob -result {kearc gmid: table */nfet_01v8_l900_triode.tab is missing*}

test gmid-load-short-row {a short row fails naming its line} -body {
    failure {kearc::gmid::load pfet_01v8 0.15 [file join $cases short]}
} -result {kearc gmid: line 4 of pfet_01v8_l150.tab has 7 fields, expected 8}

test gmid-load-not-a-number {a value that is not a number fails naming it} -body {
    failure {kearc::gmid::load pfet_01v8 0.15 [file join $cases text]}
} -result {kearc gmid: line 4 of pfet_01v8_l150.tab has gm_id 'nan', not a number}

test gmid-load-wrong-columns {a header that lacks a column fails} -body {
    failure {kearc::gmid::load pfet_01v8 0.15 [file join $cases header]}
} -match glob -result {kearc gmid: pfet_01v8_l150.tab names the columns *, expected '# corner temp vgs vds id_w gm_id gds_id vdsat'}

test gmid-load-triode-as-saturation {a triode table read as a saturation table fails} -body {
    failure {kearc::gmid::read_table [file join $cases nfet_03v3_nvt_l900_triode.tab] saturation}
} -match glob -result {kearc gmid: nfet_03v3_nvt_l900_triode.tab names the columns*}

test gmid-load-unknown-device {an unknown device fails listing the known ones} -body {
    failure {kearc::gmid::load nokit 0.15 $cases}
} -result {kearc gmid: unknown device 'nokit' (known: pfet_01v8, nfet_01v8, nfet_01v8_lvt, nfet_03v3_nvt)}

# Interpolation

test gmid-interpolate-inside {a point between two rows interpolates linearly} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    list [rounded [kearc::gmid::interpolate $rows tt vgs 0.25 gm_id]] \
        [rounded [kearc::gmid::interpolate $rows tt gm_id 16 vgs]] \
        [rounded [kearc::gmid::interpolate $rows ss_rc_high_cold gm_id 16 vgs]]
} -result {19 0.35 0.5}

test gmid-interpolate-ends {the first and last rows are inside the table} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    list [kearc::gmid::interpolate $rows tt vgs 0.2 gm_id] [kearc::gmid::interpolate $rows tt vgs 0.5 gm_id]
} -result {20.0 10.0}

test gmid-interpolate-below {just below the lowest value fails} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    failure {kearc::gmid::interpolate $rows tt vgs 0.1999 gm_id}
} -result {kearc gmid: vgs = 0.1999 lies outside pfet_01v8_l150 at tt, which spans 0.200 to 0.500}

test gmid-interpolate-above {just above the highest value fails} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    failure {kearc::gmid::interpolate $rows tt gm_id 20.001 vgs}
} -result {kearc gmid: gm_id = 20.001 lies outside pfet_01v8_l150 at tt, which spans 10 to 20}

test gmid-interpolate-fold-up {a column that rises and falls fails where it crosses twice} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    failure {kearc::gmid::interpolate $rows fold_up gm_id 15 vgs}
} -result {kearc gmid: gm_id is not monotonic around 15 in pfet_01v8_l150 at fold_up, it crosses 2 times}

test gmid-interpolate-fold-down {a column that falls and rises fails where it crosses twice} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    failure {kearc::gmid::interpolate $rows fold_down gm_id 13 vgs}
} -result {kearc gmid: gm_id is not monotonic around 13 in pfet_01v8_l150 at fold_down, it crosses 2 times}

test gmid-interpolate-fold-once {a folded column interpolates where it crosses once} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    list [rounded [kearc::gmid::interpolate $rows fold_up gm_id 10 vgs]] \
        [rounded [kearc::gmid::interpolate $rows fold_down gm_id 17 vgs]]
} -result {0.4667 0.475}

test gmid-interpolate-range {a range filter picks one side of a fold} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    list [rounded [kearc::gmid::interpolate $rows fold_up gm_id 15 vgs {vgs {0.3 0.5}}]] \
        [rounded [kearc::gmid::interpolate $rows fold_up gm_id 15 vgs {vgs {0.2 0.3}}]]
} -result {0.35 0.275}

test gmid-interpolate-missing-corner {a corner the table lacks fails naming it} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    failure {kearc::gmid::interpolate $rows ff_rc_low_hot gm_id 15 vgs}
} -result {kearc gmid: pfet_01v8_l150 at ff_rc_low_hot has 0 rows, too few to interpolate}

test gmid-interpolate-missing-column {a column the table lacks fails naming it} -body {
    set rows [kearc::gmid::load pfet_01v8 0.15 $cases]
    failure {kearc::gmid::interpolate $rows tt vgs 0.3 id_gm}
} -result {kearc gmid: pfet_01v8_l150 has no column id_gm}

test gmid-interpolate-triode {a triode figure at one drain level} -body {
    set rows [kearc::gmid::load_triode nfet_03v3_nvt 0.9 $cases]
    list [rounded [kearc::gmid::interpolate $rows tt vgs 0.85 id_gm {vds 0.15}]] \
        [rounded [kearc::gmid::interpolate $rows tt vgs 0.85 id_gm {vds 0.1}]] \
        [rounded [kearc::gmid::interpolate $rows ff_rc_low_hot vgs 0.95 id_gm {vds 0.15}]]
} -result {1.05 1.1 1.45}

test gmid-interpolate-triode-absent-level {a drain level the table lacks fails} -body {
    set rows [kearc::gmid::load_triode nfet_03v3_nvt 0.9 $cases]
    failure {kearc::gmid::interpolate $rows ff_rc_low_hot vgs 0.9 id_gm {vds 0.1}}
} -result {kearc gmid: nfet_03v3_nvt_l900_triode at ff_rc_low_hot, vds 0.1 has 0 rows, too few to interpolate}

test gmid-interpolate-triode-vdsat {vdsat interpolates at one drain level} -body {
    set rows [kearc::gmid::load_triode nfet_03v3_nvt 0.9 $cases]
    list [rounded [kearc::gmid::interpolate $rows tt vgs 0.85 vdsat {vds 0.1}]] \
        [rounded [kearc::gmid::interpolate $rows ff_rc_low_hot vgs 0.95 vdsat {vds 0.15}]]
} -result {0.325 0.425}

test gmid-interpolate-bad-filter {a filter of three values fails} -body {
    set rows [kearc::gmid::load_triode nfet_03v3_nvt 0.9 $cases]
    failure {kearc::gmid::interpolate $rows tt vgs 0.9 id_gm {vds {0.1 0.15 0.2}}}
} -result {kearc gmid: the filter on vds holds '0.1 0.15 0.2', not one or two numbers}

# Sweep files

test gmid-sweep-reads {a whole sweep file gives one line a level} -body {
    set folder [kearc::run::folder gmid-test]
    sweep_file $folder
    set lines [kearc::gmid::saturation_lines $folder pfet_01v8 tt 27]
    file delete -force $folder
    list [llength $lines] [lindex $lines 40]
} -result {161 {tt 27 0.600 0.900 1.200000e-07 15 1.66667 0.05}}

test gmid-sweep-short {a sweep file that lacks a point fails} -body {
    set folder [kearc::run::folder gmid-test]
    sweep_file $folder {160 drop}
    set message [failure {kearc::gmid::saturation_lines $folder pfet_01v8 tt 27}]
    file delete -force $folder
    set message
} -result {saturation.dat holds 160 points, expected 161}

test gmid-sweep-not-a-number {a sweep file with a value that is not a number fails} -body {
    set folder [kearc::run::folder gmid-test]
    sweep_file $folder {3 " 2.30000000e-01  nan  1e-7  1e-6  2e-6  0.05  0.23  0.9  0 "}
    set message [failure {kearc::gmid::saturation_lines $folder pfet_01v8 tt 27}]
    file delete -force $folder
    set message
} -match glob -result {saturation.dat has 'nan', not a number*}

test gmid-sweep-wrong-level {a sweep file that steps off the grid fails} -body {
    set folder [kearc::run::folder gmid-test]
    sweep_file $folder {3 " 2.35000000e-01  1e-7  1e-6  1e-6  2e-6  0.05  0.235  0.9  0 "}
    set message [failure {kearc::gmid::saturation_lines $folder pfet_01v8 tt 27}]
    file delete -force $folder
    set message
} -result {saturation.dat steps to 2.35000000e-01 V where 0.23 V was due}

test gmid-sweep-missing-vector {a sweep file without vdsat fails} -body {
    set folder [kearc::run::folder gmid-test]
    set names [lmap quantity {id gm gds gmbs vgs vds vbs} {string cat @m.xdut.msky130_fd_pr__pfet_01v8\[$quantity\]}]
    sweep_file $folder {} " v-sweep [join $names]"
    set message [failure {kearc::gmid::saturation_lines $folder pfet_01v8 tt 27}]
    file delete -force $folder
    string match "saturation.dat holds 'v-sweep *', expected *vdsat*" $message
} -result 1

test gmid-sweep-negative-gm {a negative gm fails} -body {
    set folder [kearc::run::folder gmid-test]
    sweep_file $folder {5 " 2.50000000e-01  1e-7  -1e-6  1e-6  2e-6  0.05  0.25  0.9  0 "}
    set message [failure {kearc::gmid::saturation_lines $folder pfet_01v8 tt 27}]
    file delete -force $folder
    set message
} -result {at |Vgs| 0.25 V the model gives id 1e-7, gm -1e-6 and gds 1e-6, not all positive}

test gmid-sweep-internal-above {an internal bias above the terminal bias fails} -body {
    set folder [kearc::run::folder gmid-test]
    sweep_file $folder {5 " 2.50000000e-01  1e-7  1e-6  1e-6  2e-6  0.05  0.26  0.9  0 "}
    set message [failure {kearc::gmid::saturation_lines $folder pfet_01v8 tt 27}]
    file delete -force $folder
    set message
} -result {at Vgs 0.25 V and Vds 0.9 V the model's internal vgs 0.26 V or vds 0.9 V lies above the terminal bias}

test gmid-terminal-hand {the diffusion resistances fold into gm and gds as by hand} -body {
    # Rs 10 Ohm and Rd 10 Ohm at 1 mA give drops of 10 mV and 20 mV, and a
    # factor of 1 + gm Rs + gds (Rs + Rd) + gmbs Rs = 1.14.
    lmap value [kearc::gmid::terminal n 1e-3 1e-2 1e-3 2e-3 1.0 0.5 0.99 0.48 -0.01] {rounded $value 5}
} -result {0.0087719 0.00087719}

test gmid-terminal-pfet-magnitudes {a pfet's internal biases count as magnitudes} -body {
    lmap value [kearc::gmid::terminal p 1e-3 1e-2 1e-3 2e-3 1.0 0.5 -0.99 -0.48 0.01] {rounded $value 5}
} -result {0.0087719 0.00087719}

test gmid-terminal-nfet-below-zero {an nfet's gate below 0 V keeps its sign} -body {
    # At Vgs -0.3 V the internal vgs lies 10 mV further below, as Rs 10 Ohm at
    # 1 mA gives, so the factor is again 1.14.
    lmap value [kearc::gmid::terminal n 1e-3 1e-2 1e-3 2e-3 -0.3 0.5 -0.31 0.48 -0.01] {rounded $value 5}
} -result {0.0087719 0.00087719}

test gmid-terminal-nfet-internal-above {an nfet's internal vgs above a gate below 0 V fails} -body {
    failure {kearc::gmid::terminal n 1e-3 1e-2 1e-3 2e-3 -0.3 0.5 -0.29 0.48 -0.01}
} -result {at Vgs -0.3 V and Vds 0.5 V the model's internal vgs -0.29 V or vds 0.48 V lies above the terminal bias}

test gmid-sweep-missing-file {a sweep file that was not written fails} -body {
    set folder [kearc::run::folder gmid-test]
    set message [failure {kearc::gmid::triode_lines $folder nfet_01v8 tt 27}]
    file delete -force $folder
    set message
} -result {triode_50.dat was not written}

# Command line

test gmid-unknown-device {an unknown device is refused} -body {
    refused {kearc gmid: unknown device 'nokit' \(known: pfet_01v8, nfet_01v8, nfet_01v8_lvt, nfet_03v3_nvt\)} devices=nokit
} -result refused

test gmid-unknown-device-in-list {an unknown device after a good one is refused} -body {
    refused {unknown device 'nokit'} devices=pfet_01v8,nokit
} -result refused

test gmid-device-twice {a device named twice is refused} -body {
    refused {devices names pfet_01v8 twice} devices=pfet_01v8,sky130_fd_pr__pfet_01v8
} -result refused

test gmid-devices-empty {an empty device list is refused} -body {
    refused {devices must be all or a comma list} devices=
} -result refused

test gmid-workers-zero {workers=0 is refused} -body {
    refused {workers must be a whole number from 1 to 256, got '0'} workers=0
} -result refused

test gmid-workers-text {workers that is not a number is refused} -body {
    refused {workers must be a whole number from 1 to 256, got 'two'} workers=two
} -result refused

test gmid-unknown-parameter {an unknown parameter is refused} -body {
    refused {unknown parameter 'lengths'} lengths=0.15
} -result refused

test gmid-specification {a specification file is refused} -body {
    refused {takes no specification} specs/lpf5.tcl
} -result refused

test gmid-no-ngspice {a machine without ngspice is refused before anything is written} -body {
    set saved $::env(PATH)
    set kept {}
    foreach folder [split $saved :] {
        if {![file executable [file join $folder ngspice]]} {
            lappend kept $folder
        }
    }
    set ::env(PATH) [join $kept :]
    try {
        refused {kearc gmid: ngspice is not on PATH} devices=pfet_01v8 workers=1
    } finally {
        set ::env(PATH) $saved
    }
} -result refused

# Failing runs

# Tasks of one table at tt, with its target in a scratch folder
proc one_table {scratch device length corner_entry} {
    set target [kearc::gmid::table_path $device $length saturation $scratch]
    set table [file tail $target]
    set tables [dict create $table [dict create device $device length $length kind saturation path $target]]
    set tasks [list [dict create device $device length $length kind saturation corner tt \
        entry $corner_entry table $table]]
    list $tasks $tables $target
}

test gmid-failed-run {a failing ngspice run stops kearc naming the run and writes no table} -body {
    puts "  running ngspice on pfet_01v8 at L 0.01 um, which the kit has no model for"
    set scratch [kearc::run::folder gmid-test]
    lassign [one_table $scratch pfet_01v8 0.01 {process tt passives nom temp 27}] tasks tables target
    set message [failure {kearc::gmid::sweep $tasks $tables tt 1}]
    set written [file exists $target]
    set folder [file join $::repository build run gmid.[pid] pfet_01v8_l10_tt]
    set kept [file exists [file join $folder gmid_saturation.out]]
    file delete -force $scratch
    file delete -force [file join $::repository build run gmid.[pid]]
    list [string match "kearc gmid: pfet_01v8 L 0.01 um at tt, saturation: * (run folder $folder)" $message] $written $kept
} -result {1 0 1}

test gmid-missing-corner {a corner the kit lacks stops kearc naming the run} -body {
    set scratch [kearc::run::folder gmid-test]
    lassign [one_table $scratch pfet_01v8 0.15 {process nokit passives nom temp 27}] tasks tables target
    set message [failure {kearc::gmid::sweep $tasks $tables tt 1}]
    set written [file exists $target]
    file delete -force $scratch
    file delete -force [file join $::repository build run gmid.[pid]]
    list $message $written
} -result {{kearc gmid: pfet_01v8 L 0.15 um at tt: kearc: process corner 'nokit' is not one of tt, ss, ff, sf, fs} 0}

# Tables against a second simulation

# Run kearc gmid once for the devices the comparisons read
proc sweep_once {} {
    if {![info exists ::swept]} {
        puts "  running bin/kearc gmid devices=pfet_01v8,nfet_03v3_nvt workers=2"
        set start [clock milliseconds]
        set ::swept [run_kearc gmid devices=pfet_01v8,nfet_03v3_nvt workers=2]
        puts [format "  %.1f s, exit %s" [expr {([clock milliseconds] - $start) / 1000.0}] [lindex $::swept 0]]
    }
    return $::swept
}

# Run the operating-point deck for one device at one bias and corner
proc operating_point {device length corner vgs vds step} {
    set corners [kearc::measure::corners [kearc::slurp [file join $::repository signoff lpf5.limits.toml]]]
    set folder [kearc::run::folder gmid-op]
    file copy -force [file join $::repository benches spiceinit] [file join $folder .spiceinit]
    kearc::measure::prepare_kit $folder [dict get $corners $corner]
    set figures [kearc::measure::run_deck $folder gmid_op.spice gmid_op_done \
        [list {*}[kearc::gmid::deck_map $device $length] @VGS@ $vgs @VDS@ $vds @STEP@ $step]]
    file delete -force $folder
    if {[llength [dict get $figures errors]]} {
        error "the operating-point deck failed: [dict get $figures errors]"
    }
    foreach key {points_gate points_drain} {
        if {![dict exists $figures $key] || [dict get $figures $key] != 2} {
            error "the operating-point deck stepped over [dict get $figures $key] points for $key, not 2"
        }
    }
    return $figures
}

# Find the row of a corner at one gate level, and drain level if given
proc find_row {rows corner vgs {vds ""}} {
    foreach row $rows {
        if {[dict get $row corner] eq $corner && abs([dict get $row vgs] - $vgs) < 1e-9
            && ($vds eq "" || abs([dict get $row vds] - $vds) < 1e-9)} {
            return $row
        }
    }
    error "no row at $corner, vgs $vgs, vds $vds"
}

# Compare a table figure with its second reading, printing both
proc agree {name table other limit} {
    set error [expr {100.0 * ($table - $other) / $other}]
    puts [format "  %-28s table %-12.5g second %-12.5g %+.3f %%" $name $table $other $error]
    return [expr {abs($error) <= $limit ? "agree" : "$name differs by [format %.3f $error] %"}]
}

test gmid-command-writes-tables {kearc gmid writes whole tables and removes its run folders} -body {
    lassign [sweep_once] status output
    if {$status != 0} {
        return "exit $status: $output"
    }
    set result {}
    foreach {device length kind} {pfet_01v8 0.15 saturation pfet_01v8 1.0 saturation
        nfet_03v3_nvt 0.5 triode nfet_03v3_nvt 0.9 saturation pfet_01v8 0.15 pair} {
        set loaded [dict get {triode load_triode saturation load pair load_pair} $kind]
        set loaded [kearc::gmid::$loaded $device $length]
        set corners [lsort -unique [lmap row $loaded {dict get $row corner}]]
        lappend result [list [llength $loaded] [llength $corners]]
    }
    lappend result [llength [glob -nocomplain -directory [file join $::repository build run] gmid.*]]
} -result {{1449 9} {1449 9} {8694 9} {1989 9} {1449 9} 0}

test gmid-pair-drain {the pair tables hold the input device at 0.3 V of drain, where its Vsg at a density lies above the 0.9 V table's} -body {
    lassign [sweep_once] status output
    if {$status != 0} {
        return "exit $status: $output"
    }
    set pair [kearc::gmid::load_pair pfet_01v8 0.15]
    set plain [kearc::gmid::load pfet_01v8 0.15]
    set levels [lsort -unique [lmap row $pair {dict get $row vds}]]
    set id_w 5e-7
    set low [kearc::gmid::interpolate $pair tt id_w $id_w vgs]
    set high [kearc::gmid::interpolate $plain tt id_w $id_w vgs]
    puts [format "gmid: pfet_01v8 L 0.15 um at 0.5 uA/um and tt, Vsg %.3f V at 0.3 V of drain, %.3f V at 0.9 V" $low $high]
    list $levels [expr {$low - $high > 0.03 && $low - $high < 0.12}]
} -result {0.300 1}

test gmid-native-reaches-1ua {the native device's saturation sweep starts at -0.4 V and holds 1 uA/um at every corner} -body {
    lassign [sweep_once] status output
    if {$status != 0} {
        return "exit $status: $output"
    }
    set result {}
    foreach length {0.5 0.9} {
        set rows [kearc::gmid::load nfet_03v3_nvt $length]
        set corners [lsort -unique [lmap row $rows {dict get $row corner}]]
        set reached 0
        foreach corner $corners {
            set gm_id [kearc::gmid::interpolate $rows $corner id_w 1e-6 gm_id]
            set vgs [kearc::gmid::interpolate $rows $corner id_w 1e-6 vgs]
            if {$corner eq "tt"} {
                puts [format "  nfet_03v3_nvt L %s um at tt, 1 uA/um: gm/ID %.2f at Vgs %.3f V" $length $gm_id $vgs]
            }
            incr reached
        }
        lappend result [dict get [lindex $rows 0] vgs] $reached
    }
    set result
} -result {-0.400 9 -0.400 9}

test gmid-native-triode-start {the native device's triode sweep starts at 0.2 V at every drain level} -body {
    lassign [sweep_once] status output
    if {$status != 0} {
        return "exit $status: $output"
    }
    set rows [kearc::gmid::load_triode nfet_03v3_nvt 0.9]
    set starts [dict create]
    foreach row $rows {
        set key [list [dict get $row corner] [dict get $row vds]]
        if {![dict exists $starts $key]} {
            dict set starts $key [dict get $row vgs]
        }
    }
    list [dict size $starts] [lsort -unique [dict values $starts]]
} -result {54 0.200}

test gmid-saturation-against-op {two saturation rows agree with operating points} -body {
    lassign [sweep_once] status output
    if {$status != 0} {
        return "exit $status: $output"
    }
    set rows [kearc::gmid::load pfet_01v8 0.15]
    set verdicts {}
    foreach vgs {0.6 1.5} {
        set row [find_row $rows tt $vgs]
        puts "  pfet_01v8 L 0.15 um at tt, |Vgs| $vgs V, |Vds| 0.9 V, W 5 um, steps of 2 mV"
        set op [operating_point pfet_01v8 0.15 tt $vgs 0.9 2e-3]
        set id [dict get $op id_terminal]
        puts [format "  the model's own gm and gds, behind its diffusion resistances: %.5g S and %.5g S" \
            [dict get $op gm_model] [dict get $op gds_model]]
        lappend verdicts [agree "id_w against terminal" [dict get $row id_w] [expr {$id / 5.0}] 1.0]
        lappend verdicts [agree "gm_id against gate step" [dict get $row gm_id] [expr {[dict get $op gm_step] / $id}] 1.0]
        lappend verdicts [agree "gds_id against drain step" [dict get $row gds_id] [expr {[dict get $op gds_step] / $id}] 1.0]
        lappend verdicts [agree "vdsat against model" [dict get $row vdsat] [dict get $op vdsat_model] 1.0]
    }
    lsort -unique $verdicts
} -result agree

test gmid-native-against-op {a native row below 0 V agrees with an operating point} -body {
    lassign [sweep_once] status output
    if {$status != 0} {
        return "exit $status: $output"
    }
    set rows [kearc::gmid::load nfet_03v3_nvt 0.5]
    set row [find_row $rows tt -0.2]
    puts "  nfet_03v3_nvt L 0.5 um at tt, Vgs -0.2 V, Vds 0.9 V, W 5 um, steps of 2 mV"
    set op [operating_point nfet_03v3_nvt 0.5 tt -0.2 0.9 2e-3]
    set id [dict get $op id_terminal]
    set verdicts {}
    lappend verdicts [agree "id_w against terminal" [dict get $row id_w] [expr {$id / 5.0}] 1.0]
    lappend verdicts [agree "gm_id against gate step" [dict get $row gm_id] [expr {[dict get $op gm_step] / $id}] 1.0]
    lappend verdicts [agree "gds_id against drain step" [dict get $row gds_id] [expr {[dict get $op gds_step] / $id}] 1.0]
    lappend verdicts [agree "vdsat against model" [dict get $row vdsat] [dict get $op vdsat_model] 1.0]
    lsort -unique $verdicts
} -result agree

test gmid-triode-against-steps {one triode Id/gm agrees with two DC points, and vdsat with the model's operating point} -body {
    lassign [sweep_once] status output
    if {$status != 0} {
        return "exit $status: $output"
    }
    set rows [kearc::gmid::load_triode nfet_03v3_nvt 0.9]
    set row [find_row $rows tt 0.9 0.15]
    puts "  nfet_03v3_nvt L 0.9 um at tt, Vgs 0.9 V, Vds 0.15 V, W 5 um, gate stepped by 10 mV"
    set op [operating_point nfet_03v3_nvt 0.9 tt 0.9 0.15 10e-3]
    set id [dict get $op id_terminal]
    set hand [expr {$id / [dict get $op gm_step]}]
    set verdicts {}
    lappend verdicts [agree "id_gm against two points" [dict get $row id_gm] $hand 1.0]
    lappend verdicts [agree "gm_w against two points" [dict get $row gm_w] [expr {[dict get $op gm_step] / 5.0}] 1.0]
    lappend verdicts [agree "id_w against terminal" [dict get $row id_w] [expr {$id / 5.0}] 1.0]
    lappend verdicts [agree "vdsat against model" [dict get $row vdsat] [dict get $op vdsat_model] 1.0]
    lsort -unique $verdicts
} -result agree

test gmid-triode-vdsat-bottom {a triode vdsat at the bottom of the native sweep agrees with the model's operating point} -body {
    lassign [sweep_once] status output
    if {$status != 0} {
        return "exit $status: $output"
    }
    set rows [kearc::gmid::load_triode nfet_03v3_nvt 0.9]
    set row [find_row $rows ss_rc_high_cold 0.5 0.3]
    puts "  nfet_03v3_nvt L 0.9 um at ss_rc_high_cold, Vgs 0.5 V, Vds 0.3 V, W 5 um"
    set op [operating_point nfet_03v3_nvt 0.9 ss_rc_high_cold 0.5 0.3 10e-3]
    agree "vdsat against model" [dict get $row vdsat] [dict get $op vdsat_model] 1.0
} -result agree

cleanupTests
