# Bank measurements

namespace eval kearc::measure {
    variable ports {VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS}
    variable bits 7
    variable top 127

    # Codes the judges read
    # Every bit alone, both codes of every major carry, and every bit off alone.
    variable codes {0 1 2 3 4 7 8 15 16 31 32 63 64 95 111 119 123 125 126 127}

    # Capacitance is read at 1 MHz, the phase at the specification's bandedge
    variable frequency 1e6

    # Corners, read from the specification's limits file
    variable limits signoff/lpf5.limits.toml

    # Limits
    # cap_limit holds per code and per bit weight, in percent of the hand
    # value. load_limit is the extra load of one off unit in percent of C_u.
    # step_limit is the largest relative step that tests/check_quantization.py
    # shows to meet the ripple and bandedge rows. phase_limit is Re/Im of the
    # bank's admittance at the bandedge that costs 0.05 dB of ripple
    # (tests/check_bank_phase.py).
    variable cap_limit 2.0
    variable load_limit 5.0
    variable step_limit 1.5
    variable phase_limit 0.95e-3

    # The measured phase at code 127 against the switch resistance, in percent
    variable phase_agreement 20.0

    # Levels of the switch deck in V
    variable vg_level 0.65
    variable out_levels {0.5 0.9 1.3}
}

# Tell whether a value is a finite number
proc kearc::measure::number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        return 0
    }
    return 1
}

# Join SPICE continuation lines
proc kearc::measure::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Check that a netlist defines a cell with its ports
proc kearc::measure::check_header {text cell ports} {
    foreach line [logical_lines $text] {
        if {[string match -nocase .subckt* $line]} {
            set words [regexp -all -inline {\S+} $line]
            set name [lindex $words 1]
            set given {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend given $word
            }
            if {$name ne $cell} {
                continue
            }
            if {[string toupper $given] ne $ports} {
                kearc::fail "kearc measure: $cell has ports '$given', expected '$ports'"
            }
            return $name
        }
    }
    kearc::fail "kearc measure: the netlist defines no subcircuit $cell"
}

# Count the device lines of a netlist
proc kearc::measure::count_devices {text} {
    set kit 0
    set fet 0
    set res 0
    set mim 0
    set other 0
    foreach line [logical_lines $text] {
        if {![regexp {^[A-Za-z]} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            set model $word
        }
        if {[string match -nocase x* $line] && [string match -nocase sky130_* $model]} {
            incr kit
            if {[string match -nocase *fet_* $model]} {
                incr fet
            } elseif {[string match -nocase *res_* $model]} {
                incr res
            } elseif {[string match -nocase *cap_mim* $model]} {
                incr mim
            }
        } else {
            incr other
        }
    }
    return [dict create devices [expr {$kit + $other}] kit $kit fet $fet res $res mim $mim other $other]
}

# Collect "name = value" figures and error lines from ngspice's output
proc kearc::measure::parse {text {marker ""}} {
    set figures [dict create]
    set errors {}
    set seen 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^([a-z][a-z0-9_]*) = ?(.*)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                lappend errors "$name is printed twice"
            }
            dict set figures $name [string trim $value]
        } elseif {$marker ne "" && $line eq $marker} {
            set seen 1
        } elseif {[regexp -nocase {^(error|fatal)|simulation\(s\) aborted|singular matrix|timestep too small|no convergence} $line]} {
            lappend errors $line
        }
    }
    if {$marker ne "" && !$seen} {
        lappend errors "ngspice stopped before '$marker'"
    }
    dict set figures errors $errors
    return $figures
}

# Drop the singular-matrix warnings of gmin stepping from parsed figures
# A failed operating point still ends in an aborted simulation or a missing
# figure, so the warnings alone say nothing.
proc kearc::measure::past_gmin {figures} {
    dict set figures errors [lsearch -all -inline -not -regexp [dict get $figures errors] {^Warning: singular matrix}]
    return $figures
}

# Figures and problems of a finished deck's result, as {figures problems}
# Lines that begin with the deck's tag and a colon are its own complaints.
proc kearc::measure::finished {result what marker tag command} {
    foreach key {code output} {
        if {![dict exists $result $key]} {
            kearc::fail "$command: $what: the result has no $key"
        }
    }
    set figures [past_gmin [parse [dict get $result output] $marker]]
    set problems [carried $figures]
    foreach line [split [dict get $result output] \n] {
        if {[string match "$tag: *" $line]} {
            lappend problems "deck: [string range $line [string length "$tag: "] end]"
        }
    }
    if {[dict get $result code] ne "0"} {
        lappend problems "ngspice exited with [dict get $result code]"
    }
    return [list $figures $problems]
}

# List the problems a figures dict already carries
proc kearc::measure::carried {figures} {
    set problems {}
    if {[dict exists $figures errors]} {
        foreach error [dict get $figures errors] {
            lappend problems "ngspice: $error"
        }
    }
    return $problems
}

# Return a figure as a number, or record why it is not one
proc kearc::measure::figure {figures key problems_name} {
    upvar 1 $problems_name problems
    if {![dict exists $figures $key]} {
        lappend problems "$key is missing"
        return ""
    }
    set value [dict get $figures $key]
    if {![number $value]} {
        lappend problems "$key is not a number: '$value'"
        return ""
    }
    return $value
}

# Build a verdict dict
proc kearc::measure::verdict {worst at problems} {
    return [dict create verdict [expr {[llength $problems] ? "fail" : "pass"}] \
        worst $worst at $at problems $problems]
}

# Convert a SPICE capacitance, with or without a scale suffix, to fF
proc kearc::measure::femtofarads {word} {
    set scales {a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9 m 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]?)$} $word -> number suffix]} {
        kearc::fail "'$word' is not a SPICE value"
    }
    if {$suffix eq ""} {
        return [expr {$number * 1e15}]
    }
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        kearc::fail "'$word' has an unknown scale"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Sum the capacitance between TOP and BOT of an extracted unit beyond its MiM device, in fF
proc kearc::measure::plate_extra {text} {
    set devices 0
    set extra 0.0
    foreach line [logical_lines $text] {
        if {$line eq "" || [string index $line 0] eq "*" || [string index $line 0] eq "."} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            X* {
                if {![string match -nocase sky130_fd_pr__cap_mim_m3_1 [lindex $words 3]]} {
                    kearc::fail "unread line '$line'"
                }
                if {[lrange $words 1 2] ne {TOP BOT}} {
                    kearc::fail "the MiM device joins '[lrange $words 1 2]', not TOP and BOT"
                }
                incr devices
            }
            C* {
                if {[llength $words] != 4} {
                    kearc::fail "unread line '$line'"
                }
                set value [femtofarads [lindex $words 3]]
                if {[lsort [lrange $words 1 2]] eq {BOT TOP}} {
                    set extra [expr {$extra + $value}]
                }
            }
            R* {}
            default {
                kearc::fail "unread line '$line'"
            }
        }
    }
    if {$devices != 1} {
        kearc::fail "the netlist holds $devices MiM devices between TOP and BOT, not one"
    }
    return $extra
}

# Pick the reading of largest magnitude from code and value pairs
proc kearc::measure::largest {readings} {
    set worst ""
    set at ""
    foreach {code value} $readings {
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
            set at $code
        }
    }
    return [list $worst $at]
}

# Format a value, or name it missing when it is not a number
# Kept apart from expr, which would turn a formatted "+1.50" back into 1.5.
proc kearc::measure::shown {value pattern {missing none}} {
    if {![number $value]} {
        return $missing
    }
    return [format $pattern $value]
}

# Run one ngspice deck in batch mode and time it
proc kearc::measure::ngspice {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        kearc::fail "kearc measure: ngspice is not on PATH"
    }
    set stem [file rootname $deck]
    set here [pwd]
    cd $folder
    try {
        set start [clock milliseconds]
        set status [catch {exec ngspice -b $deck > $stem.out 2> $stem.err} message options]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    } finally {
        cd $here
    }

    # Read the exit code
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : "($message)"}]
    }
    set output [kearc::slurp [file join $folder $stem.out]]\n[kearc::slurp [file join $folder $stem.err]]
    return [dict create code $code seconds $seconds output $output]
}

# Write a deck from benches/ into the run folder
proc kearc::measure::deck {folder name {map {}}} {
    set text [kearc::slurp [file join $kearc::root benches $name]]
    kearc::run::write [file join $folder $name] [string map $map $text]
}

# Print a line of progress
proc kearc::measure::say {message} {
    puts "bank_measure: $message"
    flush stdout
}

# Name of the bank cell with k units per LSB
proc kearc::measure::cell_name {k} {
    return kearc_bank_k$k
}

# Codes of every major carry, {below above} from 0 to 1 up to 63 to 64
proc kearc::measure::carries {} {
    variable bits
    set pairs {{0 1}}
    for {set bit 1} {$bit < $bits} {incr bit} {
        lappend pairs [list [expr {(1 << $bit) - 1}] [expr {1 << $bit}]]
    }
    return $pairs
}

# Hand value of the bank capacitance per code in fF
proc kearc::measure::hand_cap {fixed_ff step_ff codes} {
    set expected [dict create]
    foreach code $codes {
        dict set expected $code [expr {$fixed_ff + $code * $step_ff}]
    }
    return $expected
}

# Fixed part of a bank in fF, from its large capacitors and remainder units
proc kearc::measure::fixed_part {k n_fix large_ff unit_ff} {
    set plan [kearc::bank::plan [dict create k $k n_fix $n_fix bits 7 name bank]]
    set counts [dict merge {fixed 0 remainder 0} [dict get $plan counts]]
    return [expr {[dict get $counts fixed] * $large_ff + [dict get $counts remainder] * $unit_ff}]
}

# Area of a MiM cell's metal4 pad in um2, from its .mag text
# The pad is the metal4 ring and the mimcapcontact inside it. Magic's sky130A
# technology stores 5 nm units at magscale 1 2.
proc kearc::measure::pad_area {text} {
    if {![regexp -line {^tech sky130A$} $text] || ![regexp -line {^magscale 1 2$} $text]} {
        kearc::fail "the layout is not a sky130A .mag at magscale 1 2"
    }
    set layer ""
    set area 0
    set rects 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer ni {metal4 mimcapcontact} || ![string match "rect *" $line]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1] || $x1 <= $x0 || $y1 <= $y0} {
            kearc::fail "unread line '$line'"
        }
        incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
        incr rects
    }
    if {!$rects} {
        kearc::fail "the layout has no metal4 pad"
    }
    return [expr {$area * 0.005 * 0.005}]
}

# Area capacitance of metal4 over metal3 in aF/um2, from Magic's technology file
# The extract section gives one value per group of style variants. The
# default style, which takes the variant (), is the one that extraction uses.
proc kearc::measure::overlap_coefficient {text} {
    set section 0
    set variants {()}
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "extract"} {
            set section 1
        } elseif {$section && $line eq "end"} {
            break
        } elseif {$section && [regexp {^variants\s+(\S+)$} $line -> list]} {
            set variants [split $list ,]
        } elseif {$section && [regexp {^defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)$} $line -> value]} {
            if {"()" in $variants || "*" in $variants} {
                lappend found $value
            }
        }
    }
    if {[llength $found] != 1} {
        kearc::fail "the technology file gives [llength $found] metal4 over metal3 overlaps for the default style, not one"
    }
    set value [lindex $found 0]
    if {![number $value] || $value <= 0} {
        kearc::fail "the metal4 over metal3 overlap '$value' is not a positive number"
    }
    return $value
}

# Part of a MiM cell's extracted plate coupling that is certainly spurious, in fF
# Magic's sky130A technology orders the capm planes after every metal, so it
# counts the pad's area over the metal3 plate as plain metal4 over metal3.
# The capm screens that area term in silicon. The edge fringe is left in,
# since part of it lies beyond the capm and the kit's model may count it.
proc kearc::measure::credit {mag tech} {
    return [expr {[pad_area $mag] * [overlap_coefficient $tech] / 1000.0}]
}

# Stop when a credit exceeds what the lone cell's extraction adds
proc kearc::measure::check_credit {name credited extracted} {
    if {![number $credited] || ![number $extracted] || $credited < 0 || $credited > $extracted} {
        kearc::fail [format "kearc measure: the credit of %s fF for %s exceeds the %s fF that its extraction adds" \
            $credited $name $extracted]
    }
    return $credited
}

# Read one figure per code, recording what is missing
proc kearc::measure::per_code {figures name codes problems_name} {
    upvar 1 $problems_name problems
    set values [dict create]
    foreach code $codes {
        set value [figure $figures ${name}_code_$code problems]
        if {$value ne ""} {
            dict set values $code $value
        }
    }
    return $values
}

# Judge the reading of largest magnitude from code and value pairs
# The message pattern takes the code, the reading and the limit.
proc kearc::measure::judge_largest {readings limit problems nothing pattern} {
    lassign [largest $readings] worst code
    if {$worst eq ""} {
        lappend problems $nothing
    } elseif {abs($worst) > $limit} {
        lappend problems [format $pattern $code $worst $limit]
    }
    return [verdict $worst [expr {$code eq "" ? "" : "code $code"}] $problems]
}

# Judge the capacitance per code against its hand value
proc kearc::measure::judge_cap {figures expected {limit ""}} {
    variable cap_limit
    if {$limit eq ""} {
        set limit $cap_limit
    }
    set problems [carried $figures]
    set readings {}
    dict for {code hand} $expected {
        if {![number $hand] || $hand <= 0} {
            lappend problems "hand value of code $code is not a positive number: '$hand'"
            continue
        }
        set value [figure $figures cap_ff_code_$code problems]
        if {$value eq ""} {
            continue
        }
        lappend readings $code [expr {100.0 * ($value - $hand) / $hand}]
    }
    return [judge_largest $readings $limit $problems "no capacitance was measured" \
        "code %d reads %+.2f %% from the hand value, beyond %.1f %%"]
}

# Judge one bit's weight, C(2^j) - C(0), against 2^j of the bank's mean step
# The mean step, (C(127) - C(0)) / 127, takes out the scale that the
# capacitance judges hold against the kit, so a bit is judged against the
# others and a dead or doubled bit stands out.
proc kearc::measure::judge_weight {figures bit {limit ""}} {
    variable cap_limit
    variable top
    if {$limit eq ""} {
        set limit $cap_limit
    }
    set problems [carried $figures]
    set worst ""
    set code [expr {1 << $bit}]
    set caps [per_code $figures cap_ff [list 0 $code $top] problems]
    if {[dict size $caps] == 3} {
        set mean [expr {double([dict get $caps $top] - [dict get $caps 0]) / $top}]
        set weight [expr {[dict get $caps $code] - [dict get $caps 0]}]
        if {$mean <= 0} {
            lappend problems [format "the mean step %.3f fF is not positive" $mean]
        } else {
            set worst [expr {100.0 * (double($weight) / ($code * $mean) - 1)}]
            if {abs($worst) > $limit} {
                lappend problems [format "bit %d weighs %.2f fF, %+.2f %% from %d mean steps of %.3f fF, beyond %.1f %%" \
                    $bit $weight $worst $code $mean $limit]
            }
        }
    }
    return [verdict $worst "bit $bit" $problems]
}

# Read the step of every major carry as {below step capacitance-below}
proc kearc::measure::carry_steps {figures problems_name} {
    upvar 1 $problems_name problems
    set steps {}
    foreach pair [carries] {
        lassign $pair below above
        set caps [per_code $figures cap_ff $pair problems]
        if {[dict size $caps] == 2} {
            lappend steps [list $below [expr {double([dict get $caps $above] - [dict get $caps $below])}] \
                [dict get $caps $below]]
        }
    }
    return $steps
}

# Judge every major carry for a rising step
proc kearc::measure::judge_monotonic {figures} {
    set problems [carried $figures]
    set worst ""
    set at ""
    foreach carry [carry_steps $figures problems] {
        lassign $carry below step
        if {$worst eq "" || $step < $worst} {
            set worst $step
            set at "code $below"
        }
    }
    if {$worst eq ""} {
        lappend problems "no step was measured"
    } elseif {$worst <= 0} {
        lappend problems [format "the step from %s falls by %.2f fF" $at [expr {-$worst}]]
    }
    return [verdict $worst $at $problems]
}

# Judge the largest step over the capacitance below it, in percent
# Steps between other codes repeat a major carry's, and the carry's lower
# code is the smallest capacitance with that step, so the carries bound all.
proc kearc::measure::judge_step {figures {limit ""}} {
    variable step_limit
    if {$limit eq ""} {
        set limit $step_limit
    }
    set problems [carried $figures]
    set worst ""
    set at ""
    foreach carry [carry_steps $figures problems] {
        lassign $carry below step capacitance
        if {$capacitance <= 0} {
            lappend problems "code $below reads no positive capacitance"
            continue
        }
        set share [expr {100.0 * $step / $capacitance}]
        if {$worst eq "" || $share > $worst} {
            set worst $share
            set at "code $below"
        }
    }
    if {$worst eq ""} {
        lappend problems "no step was measured"
    } elseif {$worst > $limit} {
        lappend problems [format "the step from %s is %.2f %% of its capacitance, beyond %.2f %%" $at $worst $limit]
    }
    return [verdict $worst $at $problems]
}

# Judge the extra load on OUT of one bit's off units, as a share of a unit
proc kearc::measure::judge_load {figures bit unit_ff {limit ""}} {
    variable load_limit
    variable top
    if {$limit eq ""} {
        set limit $load_limit
    }
    set problems [carried $figures]
    set worst ""
    if {![number $unit_ff] || $unit_ff <= 0} {
        lappend problems "unit capacitance is not a positive number: '$unit_ff'"
        return [verdict $worst "bit $bit" $problems]
    }
    set units [expr {1 << $bit}]
    set code [expr {$top - $units}]
    set loads [per_code $figures load_ff [list $code $top] problems]
    if {[dict size $loads] == 2} {
        set worst [expr {100.0 * ([dict get $loads $code] - [dict get $loads $top]) / $units / $unit_ff}]
        if {abs($worst) > $limit} {
            lappend problems [format "an off unit of bit %d draws %+.2f %% of a unit, beyond %.1f %%" $bit $worst $limit]
        }
    }
    return [verdict $worst "bit $bit" $problems]
}

# Judge the bank's phase at the bandedge, Re/Im of its admittance, at every code
proc kearc::measure::judge_phase {figures codes {limit ""}} {
    variable phase_limit
    if {$limit eq ""} {
        set limit $phase_limit
    }
    set problems [carried $figures]
    set readings {}
    dict for {code value} [per_code $figures phase $codes problems] {
        lappend readings $code $value
    }
    return [judge_largest $readings $limit $problems "no phase was measured" \
        "code %d leads by %.3g rad at the bandedge, beyond %.3g rad"]
}

# Phase at code 127 from the VG switch resistance of one unit
# Every on unit's switch scales with its units, so each unit carries the
# same series resistance in front of its share of the switched capacitance,
# wiring included, and the phase is omega R c (C(127) - C(0)) / C(127).
proc kearc::measure::hand_phase {figures r_unit_ohm k frequency} {
    variable top
    set problems [carried $figures]
    set caps [per_code $figures cap_ff [list 0 $top] problems]
    if {[llength $problems] || ![number $r_unit_ohm] || $r_unit_ohm <= 0} {
        return ""
    }
    set switched [expr {double([dict get $caps $top] - [dict get $caps 0])}]
    set unit [expr {$switched / ($top * $k)}]
    return [expr {2 * acos(-1) * $frequency * $r_unit_ohm * $unit * 1e-15 * $switched / [dict get $caps $top]}]
}

# Judge the measured phase at code 127 against the hand phase
proc kearc::measure::judge_agreement {figures hand {limit ""}} {
    variable phase_agreement
    variable top
    if {$limit eq ""} {
        set limit $phase_agreement
    }
    set problems [carried $figures]
    set worst ""
    set value [figure $figures phase_code_$top problems]
    if {![number $hand] || $hand <= 0} {
        lappend problems "hand phase is not a positive number: '$hand'"
    } elseif {$value ne ""} {
        set worst [expr {100.0 * ($value / $hand - 1)}]
        if {abs($worst) > $limit} {
            lappend problems [format "code %d reads %.3g rad against %.3g rad from the switch, %+.1f %%, beyond %.0f %%" \
                $top $value $hand $worst $limit]
        }
    }
    return [verdict $worst "code $top" $problems]
}

# Keep the worst of one judge's verdicts at several corners
# The verdicts are {corner verdict} pairs. A problem names its corner.
proc kearc::measure::over_corners {results} {
    set readings {}
    set problems {}
    set index 0
    foreach {corner result} $results {
        foreach problem [dict get $result problems] {
            lappend problems "$corner: $problem"
        }
        if {[number [dict get $result worst]]} {
            lappend readings $index [dict get $result worst]
        }
        incr index
    }
    lassign [largest $readings] worst index
    set at ""
    if {$index ne ""} {
        set corner [lindex $results [expr {2 * $index}]]
        set at "[dict get [lindex $results [expr {2 * $index + 1}]] at] at $corner"
    }
    return [verdict $worst $at $problems]
}

# Read the corners of a limits file as {name {process passives temp}}
proc kearc::measure::corners {text} {
    set corners [dict create]
    set inside 0
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                foreach key {name process temp} {
                    if {![dict exists $entry $key]} {
                        kearc::fail "kearc measure: a corner of the limits file has no $key"
                    }
                }
                set name [dict get $entry name]
                set res [expr {[dict exists $entry res] ? [dict get $entry res] : "nom"}]
                set cap [expr {[dict exists $entry cap] ? [dict get $entry cap] : "nom"}]
                if {$res ne $cap || $res ni {low nom high}} {
                    kearc::fail "kearc measure: corner $name moves res to $res and cap to $cap, not both to low or high"
                }
                if {![number [dict get $entry temp]]} {
                    kearc::fail "kearc measure: corner $name has temperature '[dict get $entry temp]'"
                }
                dict set corners $name [dict create process [dict get $entry process] passives $res temp [dict get $entry temp]]
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set entry [dict create]
        } elseif {$inside && $line ne ""} {
            if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
                kearc::fail "kearc measure: cannot read line '$line' of a corner"
            }
            dict set entry $key $value
        }
    }
    if {![dict size $corners]} {
        kearc::fail "kearc measure: the limits file names no corner"
    }
    return $corners
}

# Write the models of a corner into a run folder
proc kearc::measure::prepare_kit {folder entry {kit 1}} {
    foreach key {process passives temp} {
        if {[llength $entry] % 2 || ![dict exists $entry $key]} {
            kearc::fail "kearc measure: the corner '$entry' has no $key"
        }
    }
    set corner [dict get $entry process]/[dict get $entry passives]
    set lines [list "* $corner"]
    if {$kit} {
        lappend lines {*}[kearc::kit::corner_lines [dict get $entry process] [dict get $entry passives]]
    }
    lappend lines ".temp [dict get $entry temp]"
    kearc::run::write [file join $folder kit.spice] [join $lines \n]\n
}

# Fill a run folder with the bank and the start-up file
proc kearc::measure::prepare {folder netlist cell} {
    variable ports
    set text [kearc::slurp $netlist]
    check_header $text $cell $ports
    kearc::run::write [file join $folder bank.spice] $text
    file copy -force [file join $kearc::root benches spiceinit] [file join $folder .spiceinit]
    return [count_devices $text]
}

# Run one deck and collect its figures, failing them on a bad exit
proc kearc::measure::run_deck {folder name marker map} {
    deck $folder $name $map
    set run [ngspice $folder $name]
    set figures [parse [dict get $run output] $marker]
    if {[dict get $run code] ne "0"} {
        dict lappend figures errors "ngspice exited with [dict get $run code]"
    }
    return $figures
}

# Run the AC deck on a prepared folder
proc kearc::measure::run_ac {folder cell codes bandedge} {
    variable frequency
    run_deck $folder bank_ac.spice bank_ac_done [list @CELL@ $cell @CODES@ $codes \
        @FREQUENCY@ $frequency @BANDEDGE@ $bandedge]
}

# Run the switch deck on a prepared folder
# The VG switch is one finger of the top bit, whose units dominate the
# bank's phase, and r_vg_ohm is given for one unit's share of its width.
proc kearc::measure::run_switches {folder k n_fix} {
    variable vg_level
    variable out_levels
    variable bits
    set plan [kearc::bank::plan [dict create k $k n_fix $n_fix bits $bits name bank]]
    set top_bit [dict get $plan switches [expr {$bits - 1}]]
    set finger [expr {double([dict get $top_bit w_vg]) / [dict get $top_bit n_vg]}]
    set levels [lmap level $out_levels {expr {round($level * 1000)}}]
    run_deck $folder bank_switches.spice bank_switches_done [list \
        @VG_WIDTH@ $finger @VG_SHARE@ [expr {$finger / $kearc::bank::vg_width}] @PAIR_WIDTH@ $kearc::bank::out_width \
        @LENGTH@ $kearc::bank::length @VG_LEVEL@ $vg_level @OUT_LEVELS@ $levels]
}

# Print a verdict line and return 1 when it failed
proc kearc::measure::verdict_line {name result unit limit} {
    set verdict [expr {[dict get $result verdict] eq "pass" ? "PASS" : "FAIL"}]
    set at [dict get $result at]
    set line "$verdict $name: worst [shown [dict get $result worst] %+.4g] $unit at [expr {$at eq "" ? "none" : $at}], $limit"
    puts $line
    foreach problem [dict get $result problems] {
        say "  $problem"
    }
    flush stdout
    return [expr {$verdict eq "FAIL"}]
}

# Codes asked for beside the judged ones: all, or a comma list
proc kearc::measure::extra_codes {word} {
    variable top
    if {$word eq ""} {
        return {}
    }
    if {$word eq "all"} {
        set codes {}
        for {set code 0} {$code <= $top} {incr code} {
            lappend codes $code
        }
        return $codes
    }
    set codes {}
    foreach part [split $word ,] {
        if {![regexp {^[0-9]+$} $part] || [scan $part %d] > $top} {
            kearc::fail "kearc bank_measure: codes must be all or a comma list of codes from 0 to $top, got '$word'"
        }
        lappend codes [scan $part %d]
    }
    return $codes
}

# Smallest and largest step between neighbouring measured codes
proc kearc::measure::step_extremes {figures} {
    set caps [dict create]
    dict for {key value} $figures {
        if {[regexp {^cap_ff_code_(\d+)$} $key -> code] && [number $value]} {
            dict set caps $code $value
        }
    }
    set smallest ""
    set largest ""
    dict for {code value} $caps {
        set next [expr {$code + 1}]
        if {![dict exists $caps $next]} {
            continue
        }
        set step [expr {[dict get $caps $next] - $value}]
        if {$smallest eq "" || $step < [lindex $smallest 0]} {
            set smallest [list $step $code]
        }
        if {$largest eq "" || $step > [lindex $largest 0]} {
            set largest [list $step $code]
        }
    }
    return [list $smallest $largest]
}

# Measure a bank netlist and return the exit status
proc kearc::measure::bank {argv} {
    variable codes
    variable limits
    variable frequency
    variable bits
    variable cap_limit
    variable load_limit
    variable step_limit
    variable phase_limit
    variable phase_agreement
    set netlist [lindex $argv 0]
    if {$netlist eq "" || [string first = $netlist] >= 0} {
        kearc::fail "usage: tclsh benches/bank_measure.tcl NETLIST \[spec=PATH\] \[k=N\] \[n_fix=N\] \[unit=PATH\] \[fixed=PATH\] \[codes=all|A,B,...\]"
    }
    set params [kearc::params::check bank_measure [kearc::params::parse bank_measure [lrange $argv 1 end]] {
        {spec  path {} {} specs/lpf5.tcl}
        {k     int  1  16 1}
        {n_fix int  0  1000 {}}
        {unit  path {} {} build/extracted/kearc_cap_unit.spice}
        {fixed path {} {} build/extracted/kearc_cap_fixed.spice}
        {codes path {} {} {}}
    }]
    set root $kearc::root
    set k [dict get $params k]
    set cell [cell_name $k]
    set extra [extra_codes [expr {[dict exists $params codes] ? [dict get $params codes] : ""}]]
    set measured [lsort -integer -unique [concat $codes $extra]]

    # Take n_fix and the bandedge from the specification
    set spec [kearc::spec::read [file join $root [dict get $params spec]]]
    if {[dict exists $params n_fix]} {
        set n_fix [dict get $params n_fix]
    } else {
        set n_fix [dict get [kearc::range::compute $spec] n_fix]
    }
    set bandedge [dict get $spec bandedge_hz]
    say [format "netlist %s, cell %s, k = %d, n_fix = %d, phase read at %g Hz" $netlist $cell $k $n_fix $bandedge]

    # Credit the certainly spurious pad coupling
    set tech [kearc::slurp [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    set credit_unit [credit [kearc::slurp [file join $root cells kearc_cap_unit.mag]] $tech]
    set credit_large [credit [kearc::slurp [file join $root cells kearc_cap_fixed.mag]] $tech]
    set extra_unit [plate_extra [kearc::slurp [file join $root [dict get $params unit]]]]
    set extra_large [plate_extra [kearc::slurp [file join $root [dict get $params fixed]]]]
    foreach {name credited extracted} [list kearc_cap_unit $credit_unit $extra_unit kearc_cap_fixed $credit_large $extra_large] {
        say [format "%s: %.3f fF between its plates beyond the MiM device, of which %.3f fF is the pad's area term" \
            $name $extracted $credited]
        check_credit $name $credited $extracted
    }
    puts [format "unit_extra_ff = %.4f" $extra_unit]
    puts [format "unit_credit_ff = %.4f" $credit_unit]
    puts [format "fixed_extra_ff = %.4f" $extra_large]
    puts [format "fixed_credit_ff = %.4f" $credit_large]

    # Measure at each corner
    set corners [corners [kearc::slurp [file join $root $limits]]]
    set kit [kearc::kit::parameters]
    set side [kearc::tracks::device kearc_cap_unit side]
    set large_side [kearc::tracks::device kearc_cap_fixed side]
    set results [dict create]
    dict for {corner entry} $corners {
        set passives [dict get $entry passives]
        set unit_ff [kearc::range::capacitor $kit $passives $side]
        set large_ff [kearc::range::capacitor $kit $passives $large_side]
        set folder [kearc::run::folder bank_measure_$corner]
        set count [prepare $folder [file normalize $netlist] $cell]
        prepare_kit $folder $entry
        say "$corner: run folder $folder, [dict get $count kit] kit devices and [dict get $count other] other elements"
        say "$corner: AC at [format %g $frequency] Hz and [format %g $bandedge] Hz, [llength $measured] codes"
        set figures [run_ac $folder $cell $measured $bandedge]
        say "$corner: switch resistances"
        set switches [run_switches $folder $k $n_fix]

        # Print the table of this corner
        set expected [hand_cap [fixed_part $k $n_fix $large_ff $unit_ff] [expr {$k * $unit_ff}] $measured]
        set credited [hand_cap [fixed_part $k $n_fix [expr {$large_ff + $credit_large}] [expr {$unit_ff + $credit_unit}]] \
            [expr {$k * ($unit_ff + $credit_unit)}] $measured]
        say [format "%s: C_u = %.3f fF, the large capacitor %.3f fF" $corner $unit_ff $large_ff]
        say "$corner: code, C (fF), kit hand (fF), credited hand (fF), load on OUT (fF), phase (mrad)"
        foreach code $measured {
            set values {}
            foreach key [list cap_ff_code_$code load_ff_code_$code phase_code_$code] scale {1 1 1e3} {
                set value [expr {[dict exists $figures $key] ? [dict get $figures $key] : ""}]
                lappend values [expr {[number $value] ? [format %.3f [expr {$value * $scale}]] : "missing"}]
            }
            lassign $values cap load phase
            say [format "%s: %3d %10s %10.3f %10.3f %8s %8s" $corner $code $cap \
                [dict get $expected $code] [dict get $credited $code] $load $phase]
        }
        set switch_problems [carried $switches]
        set r_unit [figure $switches r_vg_ohm switch_problems]
        foreach level $kearc::measure::out_levels {
            figure $switches r_pair_ohm_mv_[expr {round($level * 1000)}] switch_problems
        }
        foreach key [lsort [dict keys $switches r_*]] {
            puts "${key}_$corner = [dict get $switches $key]"
        }
        if {[dict exists $figures cap_ff_code_0] && [number [dict get $figures cap_ff_code_0]]} {
            puts [format "wiring_ff_code_0_%s = %.3f" $corner [expr {[dict get $figures cap_ff_code_0] - [dict get $credited 0]}]]
        }
        lassign [step_extremes $figures] smallest largest
        if {$smallest ne ""} {
            say [format "%s: smallest step %.3f fF from code %d, largest %.3f fF from code %d" $corner \
                {*}$smallest {*}$largest]
        }
        set hand [hand_phase $figures $r_unit $k $bandedge]
        puts "phase_hand_code_127_$corner = [shown $hand %.4g missing]"

        dict set results $corner cap [judge_cap $figures $expected]
        dict set results $corner credited [judge_cap $figures $credited]
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict set results $corner weight$bit [judge_weight $figures $bit]
            dict set results $corner load$bit [judge_load $figures $bit [expr {$k * $unit_ff}]]
        }
        dict set results $corner monotonic [judge_monotonic $figures]
        dict set results $corner step [judge_step $figures]
        dict set results $corner phase [judge_phase $figures $measured]
        dict set results $corner agreement [judge_agreement \
            [dict replace $figures errors [concat [dict get $figures errors] $switch_problems]] $hand]
    }

    # Print one verdict line a check, each the worst over the corners
    set checks [list \
        cap bank-capacitance-kit-unit % "within $cap_limit % of the kit's fixed part plus k code C_u" \
        credited bank-capacitance-credited % "within $cap_limit % with the pads' area term added to each MiM device" \
        monotonic bank-monotonic fF "every major-carry step rises" \
        step bank-largest-step % "largest step at most $step_limit % of the capacitance below it" \
        phase bank-phase rad "Re/Im at the bandedge at most $phase_limit rad" \
        agreement bank-phase-against-switch % "code 127 within $phase_agreement % of the phase from the switch resistance"]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend checks weight$bit bank-bit-weight-bit$bit % "within $cap_limit % of 2^$bit mean steps"
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend checks load$bit bank-off-load-bit$bit % "an off unit of bit $bit draws at most $load_limit % of C_u"
    }
    set failed 0
    foreach {key name unit limit} $checks {
        set pairs {}
        dict for {corner result} $results {
            lappend pairs $corner [dict get $result $key]
        }
        incr failed [verdict_line $name [over_corners $pairs] $unit $limit]
    }
    say "finished, [expr {[llength $checks] / 4}] checks, $failed failed"
    return [expr {$failed ? 1 : 0}]
}
