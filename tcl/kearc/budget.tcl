# CI budget

namespace eval kearc::budget {
    # Proxy of the whole filter's size, in kit devices
    variable proxy {banks 10 transistors 1110 units 490}
    variable bank_cell kearc_bank_k1
    variable bank_netlist build/spice/kearc_bank_k1.spice
    variable bank_ports {VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS}
    variable stage_cell budget_stage
    variable unit_cell kearc_res_unit
    variable cells {cells/kearc_res_unit.spice cells/kearc_cap_unit.spice cells/kearc_cap_fixed.spice}
    variable string_units 10

    # Node whose operating point every run must hold, and its window in V
    # The first stage follows the 0.9 V input within its offset of a few mV.
    variable probe {node o1 low 0.85 high 0.95}

    # Timing runs
    # The transient runs a fixed count of maximum steps, the AC sweep a fixed
    # count of points.
    variable repeats 3
    variable tran {step 1.22e-9 points 1000}
    variable ac {start 1e4 stop 1e8 per_decade 2000}

    # CI limit in minutes and the cores of the small machine
    variable limit 60
    variable core_counts {8 2}

    # Corner sets
    variable corners {
        all    {tt ss_rc_low_cold ss_rc_low_hot ss_rc_high_cold ss_rc_high_hot
                ff_rc_low_cold ff_rc_low_hot ff_rc_high_cold ff_rc_high_hot}
        scaled {ss_rc_low_cold ss_rc_low_hot ss_rc_high_cold ss_rc_high_hot
                ff_rc_low_cold ff_rc_low_hot ff_rc_high_cold ff_rc_high_hot}
        ss     {ss_rc_low_cold ss_rc_low_hot ss_rc_high_cold ss_rc_high_hot}
        tt     {tt}
        lpf3   {tt ss_rc_high_cold ff_rc_low_hot}
        none   {}
    }

    # Analyses of one run
    # ac lists {sweeps start stop per-decade}, noise {start stop per-decade}
    # and tran {settle record maximum-step}, in Hz and s.
    variable analyses {
        search      {ac {{7 2e6 12.5e6 400}}}
        ac          {ac {{1 2e6 12.5e6 400} {1 1e4 5e6 400}}}
        noise       {noise {{1e3 1e7 100}}}
        imd         {tran {{3.6e-6 10e-6 1.22e-9}}}
        lpf3_search {ac {{7 0.8e6 5e6 400}}}
        lpf3_ac     {ac {{1 0.8e6 5e6 400} {1 1e4 2e6 400}}}
    }

    # Benches, {bench case corners samples analyses}, one ngspice run per
    # corner and sample
    variable benches {
        {ac       lpf5                                 all    1  {search ac}}
        {ac       "lpf5, temperature-scaled strings"   scaled 1  {search ac}}
        {noise    lpf5                                 all    1  {search noise}}
        {imd      lpf5                                 all    1  {search imd}}
        {imd      "lpf5, temperature-scaled strings"   scaled 1  {search imd}}
        {imdcmp   lpf5_noinj                           all    1  {search imd}}
        {imdcmp   "lpf5, the reference transient"      all    1  {search imd}}
        {supply   lpf5                                 all    1  {search}}
        {supply   "lpf5, temperature-scaled strings"   scaled 1  {search}}
        {gmtrack  lpf5                                 all    1  {}}
        {gmtrack  "lpf5, temperature-scaled strings"   scaled 1  {}}
        {gmtrack  "lpf5, mismatch samples"             tt     40 {}}
        {offset   "lpf5, mismatch samples"             tt     40 {}}
        {"fault mim-unit-dropped"  "ac bench"          all    1  {search ac}}
        {"fault q-resistor-halved" "ac bench"          all    1  {search ac}}
        {"fault msb-unconnected"   "ac bench"          ss     1  {search ac}}
        {"fault ring-removed"      "guard-ring check"  none   1  {}}
        {lpf3     "ac bench"                           lpf3   1  {lpf3_search lpf3_ac}}
    }

    # Rest of CI today in s, from one run of .ci/run on a clean clone of main
    # The gm/ID tables and the op-amp's page are taken at two workers, since
    # they run side by side and would take longer on the small machine. The
    # op-amp's unit tests were timed again after the measured noise joined
    # kearc opamp's report.
    variable rest_source ".ci/run on a clean clone of main at commit 9506924, with the gm/ID tables and the op-amp's page timed again at two workers and the op-amp's unit tests at 4d8621e"
    variable rest {
        {"package installs, unit tests and independent checks" 106}
        {"cell builds, make cells" 2}
        {"extraction and bank measurement, make extract and bank_measure.tcl" 11}
        {"gm/ID tables, bin/kearc gmid workers=2" 23}
        {"op-amp unit tests, tests/opamp.test, opbench.test, bq2bench.test, leg.test, noise.test and tones.test" 113}
        {"noise against supply study with the measured noise and the supply floor, benches/study.tcl" 55}
        {"op-amp page, 50 operating points, 180 bench and 72 section decks and the measured noise, benches/opamp.tcl workers=2" 183}
        {"DRC, LVS and extraction, signoff run signoff/lpf5.toml" 12}
    }
}

# Print a line of progress
proc kearc::budget::say {message} {
    puts "ci_budget: $message"
    flush stdout
}

# Middle value of a list of readings
proc kearc::budget::median {values} {
    if {![llength $values]} {
        kearc::fail "kearc budget: no readings to take the median of"
    }
    foreach value $values {
        if {![kearc::measure::number $value]} {
            kearc::fail "kearc budget: reading '$value' is not a number"
        }
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Count the machine's cores
proc kearc::budget::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        kearc::fail "kearc budget: cannot count the cores ($count)"
    }
    return $count
}

# Count kit devices and cell instances of a netlist through its hierarchy
# Returns fet, res, mim and other for the top level with every subcircuit
# expanded, and cells, the expanded instance count of each subcircuit.
proc kearc::budget::count {text} {
    set bodies [dict create "" {}]
    set current ""
    foreach line [kearc::measure::logical_lines $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$current ne ""} {
                kearc::fail "kearc budget: subcircuit $name opens inside $current"
            }
            set current [string tolower $name]
            if {[dict exists $bodies $current]} {
                kearc::fail "kearc budget: subcircuit $name is defined twice"
            }
            dict set bodies $current {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            if {$current eq ""} {
                kearc::fail "kearc budget: .ends without a subcircuit"
            }
            set current ""
        } elseif {[regexp {^[A-Za-z]} $line]} {
            dict lappend bodies $current $line
        }
    }
    if {$current ne ""} {
        kearc::fail "kearc budget: subcircuit $current has no .ends"
    }
    return [tally $bodies "" {}]
}

# Expanded counts of one subcircuit body, "" for the top level
proc kearc::budget::tally {bodies name path} {
    if {$name in $path} {
        kearc::fail "kearc budget: subcircuit $name instantiates itself"
    }
    set result [dict create fet 0 res 0 mim 0 other 0 cells {}]
    foreach line [dict get $bodies $name] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* $line]} {
            dict incr result other
            continue
        }
        set callee ""
        set named {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lappend named [string tolower [lindex [split $word =] 0]]
            } elseif {![llength $named]} {
                set callee [string tolower $word]
            }
        }
        if {[dict exists $bodies $callee] && $callee ne ""} {
            if {"m" in $named} {
                kearc::fail "kearc budget: '[lindex $words 0]' puts m= on subcircuit $callee, repeat the instance instead"
            }
            set inner [tally $bodies $callee [concat $path [list $name]]]
            foreach kind {fet res mim other} {
                dict incr result $kind [dict get $inner $kind]
            }
            set cells [dict get $result cells]
            dict incr cells $callee
            dict for {cell number} [dict get $inner cells] {
                dict incr cells $cell $number
            }
            dict set result cells $cells
        } elseif {[string match sky130_* $callee]} {
            if {[string match *fet_* $callee]} {
                dict incr result fet
            } elseif {[string match *res_* $callee]} {
                dict incr result res
            } elseif {[string match *cap_mim* $callee]} {
                dict incr result mim
            } else {
                dict incr result other
            }
        } else {
            kearc::fail "kearc budget: '[lindex $words 0]' calls '$callee', which is neither a subcircuit here nor a kit device"
        }
    }
    return $result
}

# Expanded instance count of one cell from a count
proc kearc::budget::cell_count {counted cell} {
    set cells [dict get $counted cells]
    set cell [string tolower $cell]
    return [expr {[dict exists $cells $cell] ? [dict get $cells $cell] : 0}]
}

# Check that a count asked for is a whole number of at least the given least
proc kearc::budget::whole {key value {least 0}} {
    if {![string is integer -strict $value] || $value < $least} {
        kearc::fail "kearc budget: $key must be a whole number of at least $least, got '$value'"
    }
    return $value
}

# Write the proxy deck into a run folder and return its counted make-up
# counts holds banks, transistors and units, the whole filter's by default.
proc kearc::budget::proxy {folder bank_path {counts ""}} {
    variable proxy
    variable bank_cell
    variable bank_ports
    variable stage_cell
    variable unit_cell
    variable cells
    variable string_units
    if {$counts eq ""} {
        set counts $proxy
    }
    foreach key {banks transistors units} {
        if {![dict exists $counts $key]} {
            kearc::fail "kearc budget: the proxy needs a count of $key"
        }
    }
    set banks [whole banks [dict get $counts banks]]
    set transistors [whole transistors [dict get $counts transistors]]
    set units [whole units [dict get $counts units]]

    # Gather the cells
    set sources {}
    foreach path $cells {
        lappend sources $path [kearc::slurp [file join $kearc::root $path]]
    }
    if {![file exists $bank_path]} {
        kearc::fail "kearc budget: the bank schematic $bank_path is missing, run make bank"
    }
    set bank_text [kearc::slurp $bank_path]
    kearc::measure::check_header $bank_text $bank_cell $bank_ports
    lappend sources $bank_path $bank_text
    set stage_path benches/budget_stage.spice
    set stage_text [kearc::slurp [file join $kearc::root $stage_path]]
    kearc::measure::check_header $stage_text $stage_cell {IN OUT VDD VSS}
    lappend sources $stage_path $stage_text
    set library [join [dict values $sources] \n]

    # Split the transistors between the banks and the stages
    set one_bank [count "$library\nXbank [string tolower $bank_ports] $bank_cell\n"]
    set per_bank [dict get $one_bank fet]
    set per_stage [dict get [count "$library\nXstage in out vdd vss $stage_cell\n"] fet]
    if {$per_stage < 1} {
        kearc::fail "kearc budget: $stage_cell holds no transistors"
    }
    set left [expr {$transistors - $banks * $per_bank}]
    if {$left < 0 || $left % $per_stage} {
        kearc::fail "kearc budget: $transistors transistors leave $left beside $banks banks of $per_bank, not a whole number of stages of $per_stage"
    }
    set stages [expr {$left / $per_stage}]
    if {$stages < 1} {
        kearc::fail "kearc budget: the proxy needs at least one stage to drive its banks and strings"
    }
    if {$units % $string_units} {
        kearc::fail "kearc budget: $units resistor units do not fill strings of $string_units"
    }
    set strings [expr {$units / $string_units}]

    # Header and kit
    set lines [list "* CI budget proxy, written by kearc::budget::proxy" \
        "* $banks banks, $stages stages and $units resistor units in $strings strings of $string_units" ""]
    lappend lines ".lib [file join [kearc::kit::models] sky130.lib.spice] tt" ""
    dict for {path text} $sources {
        lappend lines "* $path" [string trim $text] ""
    }

    # Supplies, virtual ground and common mode
    lappend lines "* Supplies, virtual ground and common mode"
    lappend lines "Vdd vdd 0 dc 1.8" "Vss vss 0 dc 0" "Vvg vg 0 dc 0.65" "Vcm cm 0 dc 0.9" ""

    # Two 1 mV tones at the IMD bench's frequencies, on 0.9 V
    lappend lines "* Input, two 1 mV tones on 0.9 V"
    lappend lines "Vtone1 in tone dc 0 sin(0 1m 4.5meg) ac 1" "Vtone2 tone 0 dc 0.9 sin(0.9 1m 4.6meg)" ""

    # Code 85 on every bank
    lappend lines "* Code 85 on every bank"
    foreach bit {0 1 2 3 4 5 6} {
        set on [expr {(85 >> $bit) & 1}]
        lappend lines "Vb$bit b$bit 0 dc [expr {$on ? 1.8 : 0}]" "Vbn$bit bn$bit 0 dc [expr {$on ? 0 : 1.8}]"
    }
    lappend lines ""

    # Stages, all on the input
    lappend lines "* Stages"
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend lines "Xstage$stage in o$stage vdd vss $stage_cell"
    }
    lappend lines ""

    # Banks from the virtual ground to stage outputs, as integrating capacitors
    lappend lines "* Banks"
    for {set bank 1} {$bank <= $banks} {incr bank} {
        set out o[expr {($bank - 1) % $stages + 1}]
        lappend lines "Xbank$bank vg $out b0 b1 b2 b3 b4 b5 b6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 vdd vss $bank_cell"
    }
    lappend lines ""

    # Strings from stage outputs to the common mode
    lappend lines "* Resistor strings"
    for {set string 1} {$string <= $strings} {incr string} {
        set out o[expr {($string - 1) % $stages + 1}]
        for {set unit 1} {$unit <= $string_units} {incr unit} {
            set from [expr {$unit == 1 ? $out : "r${string}_[expr {$unit - 1}]"}]
            set to [expr {$unit == $string_units ? "cm" : "r${string}_$unit"}]
            lappend lines "Xr${string}_$unit $from $to vss $unit_cell"
        }
    }
    lappend lines ""

    # Write and count what was written
    set text [join $lines \n]
    kearc::run::write [file join $folder proxy.spice] $text
    file copy -force [file join $kearc::root benches spiceinit] [file join $folder .spiceinit]
    set counted [count $text]
    set makeup [dict create banks [cell_count $counted $bank_cell] stages [cell_count $counted $stage_cell] \
        units [cell_count $counted $unit_cell] strings $strings string_units $string_units \
        fet [dict get $counted fet] res [dict get $counted res] mim [dict get $counted mim] \
        bank_fet $per_bank bank_mim [dict get $one_bank mim] stage_fet $per_stage]
    foreach {key asked} [list banks $banks fet $transistors units $units res $units] {
        if {[dict get $makeup $key] != $asked} {
            kearc::fail "kearc budget: the proxy holds [dict get $makeup $key] $key, not $asked"
        }
    }
    return $makeup
}

# Read one figure that ngspice's rusage printed
proc kearc::budget::rusage {output label} {
    set values {}
    foreach line [split $output \n] {
        if {[string match "$label =*" [string trim $line]]} {
            lappend values [string trim [string range [string trim $line] [string length "$label ="] end]]
        }
    }
    if {![llength $values]} {
        kearc::fail "kearc budget: ngspice printed no '$label'"
    }
    if {[llength $values] > 1} {
        kearc::fail "kearc budget: ngspice printed '$label' [llength $values] times"
    }
    set value [lindex $values 0]
    if {![kearc::measure::number $value] || $value < 0} {
        kearc::fail "kearc budget: ngspice's '$label' is not a number: '$value'"
    }
    return $value
}

# Run one control deck on the proxy and check that it ended cleanly
proc kearc::budget::run {folder deck marker {map {}}} {
    variable probe
    set node [dict get $probe node]
    kearc::measure::deck $folder $deck [concat [list @PROBE@ $node] $map]
    set run [kearc::measure::ngspice $folder $deck]
    set figures [kearc::measure::parse [dict get $run output] $marker]
    set problems {}
    if {[dict get $run code] ne "0"} {
        lappend problems "ngspice exited with [dict get $run code]"
    }
    foreach error [dict get $figures errors] {
        lappend problems "ngspice: $error"
    }
    set value [kearc::measure::figure $figures budget_probe problems]
    if {$value ne "" && ($value < [dict get $probe low] || $value > [dict get $probe high])} {
        lappend problems [format "the operating point puts %s at %.4f V, outside %g V to %g V" \
            $node $value [dict get $probe low] [dict get $probe high]]
    }
    if {[llength $problems]} {
        kearc::fail "kearc budget: $deck in $folder failed: [join $problems {; }]"
    }
    dict set run figures $figures
    return $run
}

# Whole count of points that a run printed, checked against a second reading
proc kearc::budget::points {run label least} {
    set printed [rusage [dict get $run output] $label]
    set problems {}
    set rows [kearc::measure::figure [dict get $run figures] budget_rows problems]
    if {$rows eq "" || $printed != $rows || $printed != int($printed)} {
        kearc::fail "kearc budget: ngspice's '$label' reads '$printed' against $rows rows of data"
    }
    if {$printed < $least} {
        kearc::fail "kearc budget: the run stopped after [expr {int($printed)}] points, short of $least"
    }
    return [expr {int($printed)}]
}

# Points of an AC sweep by decade, as ngspice counts them
proc kearc::budget::sweep_points {start stop per_decade} {
    foreach value [list $start $stop $per_decade] {
        if {![kearc::measure::number $value] || $value <= 0} {
            kearc::fail "kearc budget: sweep '$start $stop $per_decade' is not three positive numbers"
        }
    }
    if {$stop <= $start} {
        kearc::fail "kearc budget: sweep from $start Hz must end above its start, not at $stop Hz"
    }
    return [expr {int(floor(log10(double($stop) / $start) * $per_decade + 1e-6)) + 1}]
}

# Points of a transient at its maximum step
proc kearc::budget::tran_points {length step} {
    foreach value [list $length $step] {
        if {![kearc::measure::number $value] || $value <= 0} {
            kearc::fail "kearc budget: transient '$length $step' is not two positive numbers"
        }
    }
    return [expr {int(ceil($length / $step - 1e-9))}]
}

# Time one start, one transient point and one AC point of the proxy
proc kearc::budget::measure {folder} {
    variable repeats
    variable tran
    variable ac

    # Starts
    set readings {}
    set ops {}
    set stepping 0
    for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
        set run [run $folder budget_op.spice budget_op_done]
        lappend readings [dict get $run seconds]
        if {[regexp -nocase {gmin stepping} [dict get $run output]]} {
            set stepping 1
        }
        lappend ops [rusage [dict get $run output] "Total analysis time (seconds)"]
        say [format "start %d of %d: %.2f s, operating point %.2f s, %s = %s V" $repeat $repeats \
            [dict get $run seconds] [lindex $ops end] [dict get $kearc::budget::probe node] [dict get $run figures budget_probe]]
    }
    set start [median $readings]
    set op [median $ops]

    # Transient
    set step [dict get $tran step]
    set asked [dict get $tran points]
    set stop [expr {$asked * $step}]
    say [format "transient of %d points at a %g ns maximum step" $asked [expr {$step * 1e9}]]
    set run [run $folder budget_tran.spice budget_tran_done [list @STEP@ $step @STOP@ $stop]]
    set tran_points [points $run "Transient timepoints" $asked]
    set tran_seconds [rusage [dict get $run output] "Transient analysis time"]
    set tran_wall [dict get $run seconds]
    say [format "transient: %d points in %.2f s by rusage, run %.2f s" $tran_points $tran_seconds $tran_wall]

    # AC sweep
    set asked [sweep_points [dict get $ac start] [dict get $ac stop] [dict get $ac per_decade]]
    say [format "AC sweep of %d points, %d a decade from %s to %s" $asked [dict get $ac per_decade] \
        [hertz [dict get $ac start]] [hertz [dict get $ac stop]]]
    set run [run $folder budget_ac.spice budget_ac_done [list @START@ [dict get $ac start] \
        @STOP@ [dict get $ac stop] @PER_DECADE@ [dict get $ac per_decade]]]
    set problems {}
    set ac_points [kearc::measure::figure [dict get $run figures] budget_rows problems]
    if {[llength $problems] || $ac_points != $asked} {
        kearc::fail "kearc budget: the AC sweep gave '$ac_points' points, not $asked"
    }
    set ac_points [expr {int($ac_points)}]
    set ac_seconds [rusage [dict get $run output] "AC analysis time"]
    set ac_wall [dict get $run seconds]
    say [format "AC: %d points in %.2f s by rusage, run %.2f s" $ac_points $ac_seconds $ac_wall]

    return [dict create start $start readings $readings op $op ops $ops stepping $stepping \
        tran_points $tran_points tran_seconds $tran_seconds tran_wall $tran_wall \
        tran_point [expr {$tran_seconds / $tran_points}] \
        tran_point_wall [expr {($tran_wall - $start) / $tran_points}] \
        ac_points $ac_points ac_seconds $ac_seconds ac_wall $ac_wall \
        ac_point [expr {$ac_seconds / $ac_points}] \
        ac_point_wall [expr {($ac_wall - $start - $op) / $ac_points}]]
}

# Analysis points and operating points of one run
proc kearc::budget::run_load {names} {
    variable analyses
    set load [dict create ac 0 noise 0 tran 0 ops 0]
    foreach name $names {
        if {![dict exists $analyses $name]} {
            kearc::fail "kearc budget: no analysis '$name' (known: [join [dict keys $analyses] {, }])"
        }
        dict for {kind items} [dict get $analyses $name] {
            foreach item $items {
                switch -- $kind {
                    ac {
                        if {[llength $item] != 4} {
                            kearc::fail "kearc budget: AC sweeps '$item' of $name are not {sweeps start stop per-decade}"
                        }
                        lassign $item sweeps start stop per_decade
                        whole "sweeps of $name" $sweeps 1
                        dict incr load ac [expr {$sweeps * [sweep_points $start $stop $per_decade]}]
                        dict incr load ops $sweeps
                    }
                    noise {
                        if {[llength $item] != 3} {
                            kearc::fail "kearc budget: noise sweep '$item' of $name is not {start stop per-decade}"
                        }
                        dict incr load noise [sweep_points {*}$item]
                        dict incr load ops
                    }
                    tran {
                        if {[llength $item] != 3} {
                            kearc::fail "kearc budget: transient '$item' of $name is not {settle record maximum-step}"
                        }
                        lassign $item settle record step
                        if {![kearc::measure::number $settle] || $settle < 0} {
                            kearc::fail "kearc budget: settling time '$settle' of $name is not a number of at least 0"
                        }
                        if {![kearc::measure::number $record]} {
                            kearc::fail "kearc budget: record '$record' of $name is not a number"
                        }
                        dict incr load tran [tran_points [expr {$settle + $record}] $step]
                        dict incr load ops
                    }
                    default {
                        kearc::fail "kearc budget: analysis $name has an unknown kind '$kind'"
                    }
                }
            }
        }
    }
    return $load
}

# Seconds of one run from its load and the measured costs
# A noise point is counted at the cost of an AC point.
proc kearc::budget::run_seconds {load timing} {
    foreach key {start op ac_point tran_point} {
        if {![dict exists $timing $key] || ![kearc::measure::number [dict get $timing $key]] || [dict get $timing $key] < 0} {
            kearc::fail "kearc budget: the measured '$key' is missing or not a number"
        }
    }
    dict with timing {
        return [expr {$start + [dict get $load ops] * $op \
            + ([dict get $load ac] + [dict get $load noise]) * $ac_point + [dict get $load tran] * $tran_point}]
    }
}

# Budget rows of the benches, each with its runs, run time and CPU time
proc kearc::budget::rows {timing {benches ""}} {
    variable corners
    if {$benches eq ""} {
        set benches $kearc::budget::benches
    }
    set rows {}
    foreach entry $benches {
        if {[llength $entry] != 5} {
            kearc::fail "kearc budget: bench row '$entry' is not {bench case corners samples analyses}"
        }
        lassign $entry bench case set samples names
        if {![dict exists $corners $set]} {
            kearc::fail "kearc budget: bench $bench names no known corner set '$set' (known: [join [dict keys $corners] {, }])"
        }
        whole "samples of $bench" $samples 1
        set count [llength [dict get $corners $set]]
        set load [run_load $names]
        set seconds [run_seconds $load $timing]
        set runs [expr {$count * $samples}]
        lappend rows [dict create bench $bench case $case set $set corners $count samples $samples \
            runs $runs load $load seconds $seconds cpu [expr {$runs * $seconds}]]
    }
    return $rows
}

# CPU time of all rows and their longest single run, in s
proc kearc::budget::totals {rows} {
    set cpu 0.0
    set longest 0.0
    set at ""
    foreach row $rows {
        set cpu [expr {$cpu + [dict get $row cpu]}]
        if {[dict get $row runs] > 0 && [dict get $row seconds] > $longest} {
            set longest [dict get $row seconds]
            set at "[dict get $row bench], [dict get $row case]"
        }
    }
    return [dict create cpu $cpu longest $longest at $at]
}

# Wall time of the runs shared over some cores, never below the longest run
proc kearc::budget::wall {total longest cores} {
    foreach {name value} [list total $total longest $longest] {
        if {![kearc::measure::number $value] || $value < 0} {
            kearc::fail "kearc budget: the $name time '$value' is not a number of at least 0"
        }
    }
    whole cores $cores 1
    return [expr {max(double($total) / $cores, double($longest))}]
}

# Rest of CI in s
proc kearc::budget::rest_seconds {rest} {
    set seconds 0.0
    foreach entry $rest {
        if {[llength $entry] != 2 || ![kearc::measure::number [lindex $entry 1]] || [lindex $entry 1] < 0} {
            kearc::fail "kearc budget: rest of CI '$entry' is not {step seconds}"
        }
        set seconds [expr {$seconds + [lindex $entry 1]}]
    }
    return $seconds
}

# Analysis points of one run, as words for the page
proc kearc::budget::load_words {load} {
    set words {}
    foreach {key name} {ac AC noise noise tran transient} {
        if {[dict get $load $key]} {
            lappend words "[dict get $load $key] $name"
        }
    }
    if {![llength $words]} {
        return "the start's operating point only"
    }
    return "[join $words {, }], [dict get $load ops] operating points"
}

# Minutes as the page shows them
proc kearc::budget::minutes {seconds} {
    return [format %.1f [expr {$seconds / 60.0}]]
}

# Write the budget page
proc kearc::budget::write_page {path command makeup timing rows cores rest measurement} {
    variable limit
    variable core_counts
    variable rest_source
    variable repeats
    variable tran
    variable ac
    variable analyses
    variable corners
    set totals [totals $rows]
    set cpu [dict get $totals cpu]
    set longest [dict get $totals longest]
    set rest_total [rest_seconds $rest]
    set search [run_load search]
    set imd [run_load imd]
    set noise [run_load noise]

    set lines [list "<!-- Written by $command, which rewrites it on every run. -->"]
    lappend lines "# CI budget" ""
    lappend lines "CI must end within $limit minutes on this machine. This page tells you how long the sign-off benches of the whole filter will take there, from the measured cost of one ngspice start, one transient point and one AC point on a proxy deck of the filter's size. The whole filter is not built yet, so the proxy stands in until the filter's own runs replace it. The times are readings on this machine, taken while other jobs may have shared it, and nothing gates on them." ""

    # Proxy
    lappend lines "## Proxy deck" ""
    lappend lines [format "The proxy holds as many kit devices of each kind as the planned filter, %d transistors and %d resistor units, beside the %d MiM devices of its %d schematic banks. It includes the kit's combined models at tt and runs with one thread and a fixed seed. Every stage follows a 0.9 V input that carries two 1 mV tones at 4.5 MHz and 4.6 MHz, so that all of it sits at its operating point and carries a small signal. The measurement writes the proxy afresh into a folder under build/run/ from the bank schematic, the cells and benches/budget_stage.spice." \
        [dict get $makeup fet] [dict get $makeup units] [dict get $makeup mim] [dict get $makeup banks]]
    lappend lines ""
    lappend lines "| Part | Count | Made of | Transistors | Resistor units | MiM devices |"
    lappend lines "|---|---|---|---|---|---|"
    lappend lines [format "| banks | %d | kearc_bank_k1 schematic at code 85, between a 0.65 V virtual ground and a stage output | %d | 0 | %d |" \
        [dict get $makeup banks] [expr {[dict get $makeup banks] * [dict get $makeup bank_fet]}] [dict get $makeup mim]]
    lappend lines [format "| stages | %d | budget_stage, a five-transistor follower with its bias chain and a leg of a current source, a gate on the output and a triode device | %d | 0 | 0 |" \
        [dict get $makeup stages] [expr {[dict get $makeup stages] * [dict get $makeup stage_fet]}]]
    lappend lines [format "| resistor strings | %d | %d kearc_res_unit each, from a stage output to the 0.9 V common mode | 0 | %d | 0 |" \
        [dict get $makeup strings] [dict get $makeup string_units] [dict get $makeup units]]
    lappend lines [format "| proxy | | | %d | %d | %d |" [dict get $makeup fet] [dict get $makeup units] [dict get $makeup mim]]
    lappend lines ""

    # Measured costs
    lappend lines "## Measured costs" ""
    lappend lines "Every figure below comes from one run of" "" "    $command" ""
    lappend lines "on this machine, which has $cores cores. Each ngspice run ends cleanly or stops the measurement, with exit status 0, no error line, its end marker and the first stage's output at its operating point. The transient and the AC sweep each run a fixed number of points, and ngspice's own rusage figures give their time per point. The run's wall time above a start gives a second reading of each." ""
    set listed [join [lmap value [dict get $timing readings] {format %.2f $value}] {, }]
    lappend lines "| Figure | Value | How it was read |"
    lappend lines "|---|---|---|"
    lappend lines [format "| one start | %.2f s | wall time of ngspice from launch to the end of the operating point, median of %d runs (%s s) |" \
        [dict get $timing start] [llength [dict get $timing readings]] $listed]
    set how "ngspice's analysis time of the operating point within the start"
    if {[dict exists $timing stepping] && [dict get $timing stepping]} {
        append how ", which needs gmin stepping on the proxy"
    }
    lappend lines [format "| one operating point | %.2f s | %s |" [dict get $timing op] $how]
    lappend lines [format "| one transient point | %.1f ms | %.2f s over %d time points at a %.2f ns maximum step by rusage, %.1f ms from the wall time |" \
        [expr {1e3 * [dict get $timing tran_point]}] [dict get $timing tran_seconds] [dict get $timing tran_points] \
        [expr {1e9 * [dict get $tran step]}] [expr {1e3 * [dict get $timing tran_point_wall]}]]
    lappend lines [format "| one AC point | %.2f ms | %.2f s over %d points, %d a decade from %s to %s, by rusage, %.2f ms from the wall time less an operating point |" \
        [expr {1e3 * [dict get $timing ac_point]}] [dict get $timing ac_seconds] [dict get $timing ac_points] \
        [dict get $ac per_decade] [hertz [dict get $ac start]] [hertz [dict get $ac stop]] [expr {1e3 * [dict get $timing ac_point_wall]}]]
    lappend lines ""

    # Budget rows
    lappend lines "## Budget" ""
    lappend lines "A run's time is one start, an operating point for each analysis and its analysis points at the measured cost per point. The plan leaves the following open, and the table assumes:" ""
    set sweep [sweep_points 2e6 12.5e6 400]
    foreach sentence [list \
        "Each row makes one ngspice run per corner and sample, and each run makes one start, whose operating point also serves the supply, gmtrack and offset readings." \
        "The code search runs inside the bench's own run and alters the code bits between its [dict get $search ops] AC sweeps of $sweep points each, 0.4 to 2.5 times the bandedge at 400 points a decade." \
        [format "Every AC sweep, noise sweep and transient begins with an operating point of its own, since ngspice solves it afresh for every analysis, and each costs the measured %.2f s." [dict get $timing op]] \
        "The noise sweep has 100 points a decade, [dict get $noise noise] points from 1 kHz to 10 MHz, and a noise point costs as an AC point." \
        "The transient keeps to its maximum step throughout, [dict get $imd tran] points for 13.6 us at 1.22 ns, and the FFT adds nothing beside it." \
        "The imdcmp figure is a gain over lpf5, so each corner also runs a transient of lpf5 with its own code search, as a second run beside the one of lpf5_noinj." \
        "gmtrack reads the monitor and every distinct leg from one operating point and needs no code search. Each mismatch sample of gmtrack and offset costs a start of its own, since the kit draws its mismatch parameters when ngspice reads the netlist." \
        "The runs with temperature-scaled strings are runs of their own at the [llength [dict get $corners scaled]] corners not at 27 C." \
        "lpf3 runs at the cost per point of lpf5's proxy, which errs on the slow side, since lpf3 is the smaller filter." \
        "The crossing runs are made once outside CI, and the ring-removed fault runs only the guard-ring check, so neither is counted."] {
        lappend lines "- $sentence"
    }
    lappend lines ""
    lappend lines "| Bench | Case | Corners | Samples | Runs | Analysis points per run | Run (s) | CPU (min) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        if {[dict get $row runs]} {
            set points [load_words [dict get $row load]]
            set seconds [format %.0f [dict get $row seconds]]
        } else {
            set points "no simulation"
            set seconds ""
        }
        lappend lines [format "| %s | %s | %d | %d | %d | %s | %s | %s |" [dict get $row bench] [dict get $row case] \
            [dict get $row corners] [dict get $row samples] [dict get $row runs] $points $seconds [minutes [dict get $row cpu]]]
    }
    lappend lines ""

    # Totals
    set transient 0.0
    foreach row $rows {
        if {[dict get $row load tran]} {
            set transient [expr {$transient + [dict get $row cpu]}]
        }
    }
    lappend lines "## Totals" ""
    lappend lines [format "The benches take %s minutes of CPU time in all, %s of them in the runs with a transient. The longest single run, %s, takes %s minutes." \
        [minutes $cpu] [minutes $transient] [dict get $totals at] [minutes $longest]] ""
    lappend lines [format "The rest of CI comes from one run of %s, which took %s minutes beside this measurement. This measurement took %s minutes here and is listed apart. Both run one step at a time before the benches." \
        $rest_source [minutes $rest_total] [minutes $measurement]] ""
    set header "| Part |"
    set rule "|---|"
    foreach count $core_counts {
        append header " $count cores (min) |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach entry $rest {
        lassign $entry step seconds
        set line "| $step |"
        foreach count $core_counts {
            append line " [minutes $seconds] |"
        }
        lappend lines $line
    }
    set line "| this measurement |"
    foreach count $core_counts {
        append line " [minutes $measurement] |"
    }
    lappend lines $line
    set line "| benches, shared over the cores |"
    set sum "| CI in all |"
    set verdicts {}
    foreach count $core_counts {
        set benches [wall $cpu $longest $count]
        set whole [expr {$benches + $rest_total + $measurement}]
        append line " [minutes $benches] |"
        append sum " [minutes $whole] |"
        set within [expr {$whole <= 60.0 * $limit ? "within" : "over"}]
        lappend verdicts "On $count cores CI would take [minutes $whole] minutes, $within the $limit-minute limit."
    }
    lappend lines $line $sum ""
    set room [expr {60.0 * $limit - $rest_total - $measurement}]
    lappend lines "[join $verdicts { }] The benches shared over the cores never take less than the longest single run. To end within the limit on [lindex $core_counts end] cores, the benches may take at most [minutes [expr {max(0.0, $room) * [lindex $core_counts end]}]] minutes of CPU time."
    lappend lines ""

    file mkdir [file dirname $path]
    kearc::run::write $path.part [join $lines \n]\n
    file rename -force $path.part $path
}

# Frequency as the page shows it
proc kearc::budget::hertz {value} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz} {
        if {$value >= $scale} {
            return "[format %g [expr {$value / $scale}]] $unit"
        }
    }
    return "[format %g $value] Hz"
}

# Measure the proxy, print its figures and write the page
proc kearc::budget::main {argv} {
    variable bank_netlist
    variable core_counts
    variable rest
    set params [kearc::params::check ci_budget [kearc::params::parse ci_budget $argv] {
        {page path {} {} build/ci_budget.md}
    }]
    set began [clock milliseconds]

    # Write the proxy
    set folder [kearc::run::folder ci_budget]
    say "run folder $folder"
    set makeup [proxy $folder [file join $kearc::root $bank_netlist]]
    say [format "proxy: %d banks, %d stages, %d resistor units in %d strings, %d transistors, %d MiM devices" \
        [dict get $makeup banks] [dict get $makeup stages] [dict get $makeup units] [dict get $makeup strings] \
        [dict get $makeup fet] [dict get $makeup mim]]

    # Time it and budget the benches
    set timing [measure $folder]
    set cores [cores]
    set rows [rows $timing]
    set totals [totals $rows]
    foreach row $rows {
        if {[dict get $row runs]} {
            say [format "%s, %s: %d runs of %.0f s" [dict get $row bench] [dict get $row case] [dict get $row runs] [dict get $row seconds]]
        } else {
            say "[dict get $row bench], [dict get $row case]: no simulation"
        }
    }

    # Print the figures
    puts [format "start_s = %.3f" [dict get $timing start]]
    puts [format "op_s = %.3f" [dict get $timing op]]
    puts [format "tran_point_s = %.5f" [dict get $timing tran_point]]
    puts [format "tran_point_wall_s = %.5f" [dict get $timing tran_point_wall]]
    puts "tran_points = [dict get $timing tran_points]"
    puts [format "ac_point_s = %.6f" [dict get $timing ac_point]]
    puts [format "ac_point_wall_s = %.6f" [dict get $timing ac_point_wall]]
    puts "ac_points = [dict get $timing ac_points]"
    puts "cores = $cores"
    puts [format "cpu_minutes = %.1f" [expr {[dict get $totals cpu] / 60.0}]]
    puts [format "longest_run_minutes = %.1f" [expr {[dict get $totals longest] / 60.0}]]
    set measurement [expr {([clock milliseconds] - $began) / 1000.0}]
    foreach count $core_counts {
        set benches [wall [dict get $totals cpu] [dict get $totals longest] $count]
        puts [format "wall_minutes_%d = %.1f" $count [expr {$benches / 60.0}]]
        puts [format "ci_minutes_%d = %.1f" $count [expr {($benches + [rest_seconds $rest] + $measurement) / 60.0}]]
    }

    # Write the page
    set command [join [concat [list tclsh benches/ci_budget.tcl] $argv]]
    set page [file join $kearc::root [dict get $params page]]
    write_page $page $command $makeup $timing $rows $cores $rest $measurement
    say "wrote $page"
    return 0
}
