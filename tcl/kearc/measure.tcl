# Bank measurements

namespace eval kearc::measure {
    variable cell kearc_bank_k1
    variable ports {VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS}
    variable codes {0 1 63 64 127}
    variable top 127
    variable frequency 1e6

    # Limits in percent
    variable cap_limit 2.0
    variable load_limit 5.0
    variable tau_limit 0.1

    # Start timing
    variable repeats 3
    variable banks 10
    variable starts 120

    # Start decks: the cell repeated, the kit devices (fet, res or mim) that
    # its added time is fitted in, the copies of each deck and, beside the
    # bank, the cell's ports. Every start reads the kit's models for about
    # 6 s, so each deck costs make measure about 20 s over its three repeats.
    variable decks {
        switched {cell kearc_cap_switched kind fet copies {100 400}
                  ports {VG OUT B BN VDD VSS}}
        resistor {cell kearc_res_unit kind res copies {1000 4000}
                  ports {A B VSS}}
        bank     {cell kearc_bank_k1 kind mim copies {1 2 4}}
    }
    variable kinds {fet transistors res "resistor units" mim "MiM units"}

    # Resistor units per series string of a resistor deck
    variable string_units 10

    # Node of each deck that the operating point must hold, and its voltage
    variable probes {
        bank     {node out value 0.9}
        switched {node xs1.x value 0.65}
        resistor {node r1_5 value 0.9}
    }

    # Estimate the rest of the filter in kit devices by kind,
    # {part transistors resistor-units MiM-units basis}
    variable rest {
        {"op-amps" 500 0 0
         "five folded-cascode op-amps of about 24 transistors each with the common-mode amplifier and bias, drawn as about 100 gate fingers each"}
        {"common-mode sensing strings" 0 160 0
         "two strings per op-amp, each at least 20 times the smallest load resistor of about 6 kOhm, so about 16 units"}
        {"signal resistor strings" 0 200 0
         "ten strings per half (two in the first-order section, four in each biquad) of 0.8 to 4.3 unit values with up to four in parallel, about 10 units each"}
        {"level-shift strings" 0 100 0
         "one string from each of the ten virtual-ground nodes to VSS, about 10 units each"}
        {"legs" 280 0 0
         "seven legs per half on the integrators' input resistors, each about 10 triode units with a cascode over every triode unit, so that a leg of series units tracks its resistor"}
        {"bias, replica, monitor and code drivers" 100 30 0
         "about 100 transistors in the constant-gm bias with its start-up, two replica legs, the two replica loop amplifiers, the monitor leg and seven code inverters, and about 30 resistor units in the bias resistor, the replica's reference string and the monitor string"}
    }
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

# Check that a netlist defines a cell, the bank unless named, with its ports
proc kearc::measure::check_header {text {cell ""} {ports ""}} {
    if {$cell eq ""} {
        set cell $kearc::measure::cell
        set ports $kearc::measure::ports
    }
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

# Hand value of the bank capacitance per code in fF
proc kearc::measure::hand_cap {k n_fix unit_ff codes} {
    set expected [dict create]
    foreach code $codes {
        dict set expected $code [expr {$k * ($n_fix + $code) * $unit_ff}]
    }
    return $expected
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
    lassign [largest $readings] worst at
    if {$worst eq ""} {
        lappend problems "no capacitance was measured"
    } elseif {abs($worst) > $limit} {
        lappend problems [format "code %d reads %+.2f %% from the hand value, beyond %.1f %%" $at $worst $limit]
    }
    return [verdict $worst $at $problems]
}

# Judge the output load of an off unit as a share of the unit capacitance
proc kearc::measure::judge_load {figures unit_ff codes {limit ""} {top ""}} {
    variable load_limit
    if {$limit eq ""} {
        set limit $load_limit
    }
    if {$top eq ""} {
        set top $kearc::measure::top
    }
    set problems [carried $figures]
    set readings {}
    set worst ""
    set at ""
    if {![number $unit_ff] || $unit_ff <= 0} {
        lappend problems "unit capacitance is not a positive number: '$unit_ff'"
        return [verdict $worst $at $problems]
    }

    # Take every share against the load with all units on
    set reference [figure $figures load_ff_code_$top problems]
    foreach code $codes {
        if {$code == $top} {
            continue
        }
        set value [figure $figures load_ff_code_$code problems]
        if {$value eq "" || $reference eq ""} {
            continue
        }
        lappend readings $code [expr {100.0 * ($value - $reference) / ($top - $code) / $unit_ff}]
    }
    lassign [largest $readings] worst at
    if {$worst eq ""} {
        lappend problems "no load share was measured"
    } elseif {abs($worst) > $limit} {
        lappend problems [format "an off unit at code %d draws %+.2f %% of a unit, beyond %.1f %%" $at $worst $limit]
    }
    return [verdict $worst $at $problems]
}

# Judge the switch time constant by the error it makes in the capacitance
# The bank's own time constant Re/Im/omega is scaled by the capacitance over
# the switched part, which gives the switch time constant when every bit's
# switch is scaled with its units.
proc kearc::measure::judge_tau {figures unit_ff codes {frequency ""} {limit ""}} {
    variable tau_limit
    if {$frequency eq ""} {
        set frequency $kearc::measure::frequency
    }
    if {$limit eq ""} {
        set limit $tau_limit
    }
    set problems [carried $figures]
    set worst ""
    set at ""
    if {![number $unit_ff] || $unit_ff <= 0} {
        lappend problems "unit capacitance is not a positive number: '$unit_ff'"
        return [verdict $worst $at $problems]
    }
    foreach code $codes {
        if {$code == 0} {
            continue
        }
        set tau [figure $figures tau_ps_code_$code problems]
        set cap [figure $figures cap_ff_code_$code problems]
        if {$tau eq "" || $cap eq ""} {
            continue
        }
        set switch [expr {abs($tau) * $cap / ($code * $unit_ff)}]
        if {$worst eq "" || $switch > $worst} {
            set worst $switch
            set at $code
        }
    }
    if {$worst eq ""} {
        lappend problems "no switch time constant was measured"
    } else {
        set error [reading_error $worst $frequency]
        if {$error > $limit} {
            lappend problems [format "a switch time constant of %.1f ps at code %d reads the capacitance %.3f %% low, beyond %.2f %%" \
                $worst $at $error $limit]
        }
    }
    return [verdict $worst $at $problems]
}

# Percent by which a series time constant in ps lowers Im(Y)/omega
proc kearc::measure::reading_error {tau_ps frequency} {
    set x [expr {2 * acos(-1) * $frequency * $tau_ps * 1e-12}]
    return [expr {100.0 * $x * $x / (1 + $x * $x)}]
}

# Format a value, or name it missing when it is not a number
# Kept apart from expr, which would turn a formatted "+1.50" back into 1.5.
proc kearc::measure::shown {value pattern {missing none}} {
    if {![number $value]} {
        return $missing
    }
    return [format $pattern $value]
}

# One coefficient of a fitted law, empty without a law
proc kearc::measure::law_value {law key} {
    if {![llength $law]} {
        return ""
    }
    return [dict get $law $key]
}

# Median of a list of numbers
proc kearc::measure::median {values} {
    if {![llength $values]} {
        kearc::fail "kearc measure: no values to take a median of"
    }
    foreach value $values {
        if {![number $value]} {
            kearc::fail "kearc measure: '$value' is not a number"
        }
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Fit t = a N^b by least squares in log-log to a list of {N t} pairs
proc kearc::measure::fit_power {points} {
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set count 0
    set sizes {}
    foreach point $points {
        if {[llength $point] != 2} {
            kearc::fail "kearc measure: '$point' is not a pair of count and time"
        }
        lassign $point n t
        if {![number $n] || ![number $t] || $n <= 0 || $t <= 0} {
            kearc::fail "kearc measure: '$point' is not a pair of positive numbers"
        }
        set x [expr {log($n)}]
        set y [expr {log($t)}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        incr count
        lappend sizes [expr {double($n)}]
    }
    if {[llength [lsort -unique -real $sizes]] < 2} {
        kearc::fail "kearc measure: a power law needs at least two different counts"
    }
    set b [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set a [expr {exp(($sy - $b * $sx) / $count)}]
    return [dict create a $a b $b]
}

# Time of a start from a fitted power law
proc kearc::measure::extrapolate {fit n} {
    return [expr {[dict get $fit a] * pow($n, [dict get $fit b])}]
}

# Kit devices of the filter outside the banks, by kind
proc kearc::measure::rest_devices {{rest ""}} {
    if {$rest eq ""} {
        set rest $kearc::measure::rest
    }
    set total [dict create fet 0 res 0 mim 0]
    foreach entry $rest {
        if {[llength $entry] != 5} {
            kearc::fail "kearc measure: '$entry' is not {part transistors resistor-units MiM-units basis}"
        }
        lassign $entry part fet res mim
        foreach kind {fet res mim} count [list $fet $res $mim] {
            if {![string is integer -strict $count] || $count < 0} {
                kearc::fail "kearc measure: $part has '$count' [dict get $kearc::measure::kinds $kind], not a count"
            }
            dict incr total $kind $count
        }
    }
    return $total
}

# Kit devices of the whole filter by kind: the banks and the rest
proc kearc::measure::filter_devices {bank_count banks rest} {
    set counts [dict create]
    foreach kind {fet res mim} {
        dict set counts $kind [expr {$banks * [dict get $bank_count $kind] + [dict get $rest $kind]}]
    }
    return $counts
}

# Fill a run folder with the bank, the kit and the start-up file
proc kearc::measure::prepare {folder netlist {kit 1}} {
    set text [kearc::slurp $netlist]
    check_header $text
    kearc::run::write [file join $folder bank.spice] $text
    if {$kit} {
        set library [file join [kearc::kit::models] sky130.lib.spice]
        kearc::run::write [file join $folder kit.spice] ".lib $library tt\n"
    } else {
        kearc::run::write [file join $folder kit.spice] "* no kit models\n"
    }
    file copy -force [file join $kearc::root benches spiceinit] [file join $folder .spiceinit]
    return [count_devices $text]
}

# Add the cell of a start deck to a prepared run folder
proc kearc::measure::prepare_cell {folder deck netlist} {
    variable decks
    variable kinds
    set cell [dict get $decks $deck cell]
    set kind [dict get $decks $deck kind]
    set text [kearc::slurp $netlist]
    check_header $text $cell [dict get $decks $deck ports]
    set count [count_devices $text]
    if {[dict get $count $kind] < 1} {
        kearc::fail "kearc measure: $netlist holds no [dict get $kinds $kind]"
    }
    kearc::run::write [file join $folder $deck.spice] $text
    return $count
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

# Run the AC deck and return its figures
proc kearc::measure::run_ac {folder {codes ""}} {
    if {$codes eq ""} {
        set codes $kearc::measure::codes
    }
    deck $folder bank_ac.spice [list @CODES@ $codes @FREQUENCY@ $kearc::measure::frequency]
    set run [ngspice $folder bank_ac.spice]
    set figures [parse [dict get $run output] bank_ac_done]
    if {[dict get $run code] ne "0"} {
        dict lappend figures errors "ngspice exited with [dict get $run code]"
    }
    return $figures
}

# Instance lines of a start deck with some copies of its cell
# Banks and switched units sit in parallel on the deck's port sources.
# Resistor units form series strings between A and B, as in the filter.
proc kearc::measure::copies_text {deck copies} {
    variable decks
    variable string_units
    if {![dict exists $decks $deck]} {
        kearc::fail "kearc measure: no start deck '$deck'"
    }
    if {![string is integer -strict $copies] || $copies < 0} {
        kearc::fail "kearc measure: '$copies' is not a count of copies"
    }
    set cell [dict get $decks $deck cell]
    set lines [list "* $copies copies of $cell"]
    switch -- $deck {
        bank {
            for {set copy 1} {$copy <= $copies} {incr copy} {
                lappend lines "Xbank$copy vg out b0 b1 b2 b3 b4 b5 b6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 vdd vss $cell"
            }
        }
        switched {
            for {set copy 1} {$copy <= $copies} {incr copy} {
                lappend lines "Xs$copy vg out b bn vdd vss $cell"
            }
        }
        resistor {
            if {$copies % $string_units} {
                kearc::fail "kearc measure: $copies resistor units do not fill strings of $string_units"
            }
            for {set string 1} {$string <= $copies / $string_units} {incr string} {
                for {set unit 1} {$unit <= $string_units} {incr unit} {
                    set from [expr {$unit == 1 ? "a" : "r${string}_[expr {$unit - 1}]"}]
                    set to [expr {$unit == $string_units ? "b" : "r${string}_$unit"}]
                    lappend lines "Xr${string}_$unit $from $to vss $cell"
                }
            }
        }
    }
    return [join $lines \n]\n
}

# Run one start of a deck holding some copies of its cell
proc kearc::measure::run_start {folder deck copies} {
    variable probes
    kearc::run::write [file join $folder copies.spice] [copies_text $deck $copies]
    set node [dict get $probes $deck node]
    kearc::measure::deck $folder ${deck}_start.spice [list @PROBE@ $node]
    set run [ngspice $folder ${deck}_start.spice]
    set figures [parse [dict get $run output] start_done]
    if {[dict get $run code] ne "0"} {
        dict lappend figures errors "ngspice exited with [dict get $run code]"
    }
    set problems {}
    set value [figure $figures start_probe problems]
    set expected [dict get $probes $deck value]
    if {$value ne "" && abs($value - $expected) > 1e-3} {
        lappend problems "the operating point puts $node at $value V, not $expected V"
    }
    set problems [concat [carried $figures] $problems]
    if {[llength $problems]} {
        kearc::fail "kearc measure: the start with $copies copies of the $deck deck failed: [join $problems {; }]"
    }
    return [dict get $run seconds]
}

# Print a line of progress
proc kearc::measure::say {message} {
    puts "bank_measure: $message"
    flush stdout
}

# Print a verdict
proc kearc::measure::report {name result unit} {
    set worst [dict get $result worst]
    set shown [shown $worst %+.3f]
    say "$name: [dict get $result verdict], worst $shown $unit at code [dict get $result at]"
    foreach problem [dict get $result problems] {
        say "  $problem"
    }
}

# Measure the capacitance, the load and the switch time constant
proc kearc::measure::ac {folder k n_fix unit_ff extra_ff} {
    variable codes
    variable frequency
    say "AC at [format %g $frequency] Hz, codes [join $codes {, }]"
    set figures [run_ac $folder]
    set expected [hand_cap $k $n_fix $unit_ff $codes]
    set extracted [hand_cap $k $n_fix [expr {$unit_ff + $extra_ff}] $codes]
    foreach code $codes {
        foreach key [list cap_ff_code_$code load_ff_code_$code tau_ps_code_$code] {
            set value [expr {[dict exists $figures $key] ? [dict get $figures $key] : "missing"}]
            puts "$key = $value"
        }
        puts [format "hand_ff_code_%d = %.3f" $code [dict get $expected $code]]
    }

    set cap [judge_cap $figures $expected]
    set cap_unit [judge_cap $figures $extracted]
    set load [judge_load $figures $unit_ff $codes]
    set tau [judge_tau $figures $unit_ff $codes]
    foreach {name result} [list cap_error_pct_worst $cap cap_unit_error_pct_worst $cap_unit \
                               load_share_pct_worst $load switch_tau_ps_worst $tau] {
        set worst [dict get $result worst]
        puts "$name = [shown $worst %.4g missing]"
    }
    report "capacitance against k (n_fix + code) C_u" $cap %
    report [format "capacitance against k (n_fix + code) (C_u + %.3f fF extracted between a lone unit's plates)" $extra_ff] $cap_unit %
    report "extra load per off unit, share of C_u" $load %
    report "switch time constant" $tau ps
    if {[number [dict get $tau worst]]} {
        say [format "  at %g Hz the switch lowers the reading by %.2e %%" $frequency [reading_error [dict get $tau worst] $frequency]]
    }
    return [dict create figures $figures cap $cap cap_unit $cap_unit load $load tau $tau]
}

# Name the cell of a start deck, singular for one copy
proc kearc::measure::cell_noun {deck copies} {
    set names {bank {bank banks} switched {"switched unit" "switched units"} resistor {"resistor unit" "resistor units"}}
    return [lindex [dict get $names $deck] [expr {$copies == 1 ? 0 : 1}]]
}

# Name a start deck for progress lines and the page
proc kearc::measure::deck_name {deck copies} {
    if {$copies == 0} {
        return "kit models only"
    }
    return "$copies [cell_noun $deck $copies]"
}

# Time the start decks and extrapolate to the filter by kind
proc kearc::measure::starts {folder counts} {
    variable decks
    variable kinds
    variable repeats
    variable banks
    variable starts

    # Interleave the decks so that a change of machine load spreads over all
    set order [list {bank 0}]
    dict for {deck entry} $decks {
        foreach copies [dict get $entry copies] {
            lappend order [list $deck $copies]
        }
    }
    set readings [dict create]
    for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
        foreach item $order {
            lassign $item deck copies
            set seconds [run_start $folder $deck $copies]
            dict lappend readings $item $seconds
            say [format "start with %s, run %d of %d: %.2f s" [deck_name $deck $copies] $repeat $repeats $seconds]
        }
    }

    # Rows of {deck copies fitted-devices device-lines median readings}
    set rows {}
    foreach item $order {
        lassign $item deck copies
        set count [dict get $counts $deck]
        set values [dict get $readings $item]
        lappend rows [list $deck $copies [expr {$copies * [dict get $count [dict get $decks $deck kind]]}] \
            [expr {$copies * [dict get $count devices]}] [median $values] $values]
    }
    set base [lindex $rows 0 4]

    # Fit each kind above the models alone
    set fits [dict create]
    dict for {deck entry} $decks {
        set kind [dict get $entry kind]
        set points {}
        foreach row [lrange $rows 1 end] {
            lassign $row name copies fitted devices middle values
            if {$name eq $deck} {
                lappend points [list $fitted $middle $values]
            }
        }
        set fit [fit_kind [list $base [lindex $rows 0 5]] $points]
        dict set fits $kind $fit
        set law [dict get $fit law]
        if {[llength $law]} {
            say [format "%s: added time %.4g s N^%.3f, %s" [dict get $kinds $kind] [dict get $law a] [dict get $law b] \
                [expr {[dict get $fit resolved] ? "resolved" : "not resolved"}]]
        } else {
            say "[dict get $kinds $kind]: no law, the decks of [join_and [dict get $fit flat]] are not slower than the models alone"
        }
    }

    # Extrapolate each kind to its count in the filter
    set rest [rest_devices]
    set filter [filter_devices [dict get $counts bank] $banks $rest]
    set estimate [filter_time $base $fits $filter]
    set seconds [dict get $estimate seconds]
    set cores [cores]
    set budget [expr {$starts * $seconds / $cores}]

    foreach row $rows {
        lassign $row deck copies fitted devices middle
        puts [format "start_s_%s_%d = %.3f" $deck $copies $middle]
    }
    dict for {kind fit} $fits {
        set law [dict get $fit law]
        puts "law_${kind}_a = [shown [law_value $law a] %.6g]"
        puts "law_${kind}_b = [shown [law_value $law b] %.4f]"
        puts "law_${kind}_resolved = [dict get $fit resolved]"
    }
    dict for {kind count} $filter {
        puts "filter_${kind}_count = $count"
        puts [format "filter_%s_added_s = %.2f" $kind [dict get $estimate added $kind seconds]]
    }
    puts [format "filter_start_s = %.2f" $seconds]
    puts "filter_start_basis = [dict get $estimate basis]"
    puts [format "ci_start_minutes = %.2f" [expr {$budget / 60.0}]]
    return [dict merge $estimate [dict create rows $rows fits $fits base $base rest $rest filter $filter \
        cores $cores budget $budget]]
}

# Check one deck's median and readings
proc kearc::measure::check_reading {median values name} {
    if {![llength $values]} {
        kearc::fail "kearc measure: $name has no readings"
    }
    foreach value [concat [list $median] $values] {
        if {![number $value] || $value <= 0} {
            kearc::fail "kearc measure: $name has a reading '$value' that is not a positive number"
        }
    }
}

# Range of one deck's readings
proc kearc::measure::value_spread {values} {
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Fit one kind's added time above the models-only deck as t = a N^b
# base is {median readings} of the models-only deck and rows are
# {count median readings} of the kind's decks. Decks that read no slower than
# the models alone are left out of the law and named in flat. The growth is
# resolved when every deck is slower, the law grows and the largest deck's
# added time exceeds the spread of any deck's readings.
proc kearc::measure::fit_kind {base rows} {
    if {[llength $base] != 2} {
        kearc::fail "kearc measure: '$base' is not the models-only {median readings}"
    }
    lassign $base base_median base_values
    check_reading $base_median $base_values "the models-only deck"
    if {[llength $rows] < 2} {
        kearc::fail "kearc measure: a kind needs at least two decks, not [llength $rows]"
    }
    set spread [value_spread $base_values]
    set points {}
    set seen {}
    foreach row $rows {
        if {[llength $row] != 3} {
            kearc::fail "kearc measure: '$row' is not {count median readings}"
        }
        lassign $row count middle values
        if {![string is integer -strict $count] || $count < 1} {
            kearc::fail "kearc measure: '$count' is not a positive count of devices"
        }
        if {$count in $seen} {
            kearc::fail "kearc measure: two decks hold $count devices"
        }
        lappend seen $count
        check_reading $middle $values "the deck of $count devices"
        set spread [expr {max($spread, [value_spread $values])}]
        lappend points [list $count [expr {$middle - $base_median}]]
    }
    set points [lsort -integer -index 0 $points]
    set growth [lindex $points end 1]

    # Fit the decks that are slower than the models alone
    set slower {}
    set flat {}
    foreach point $points {
        if {[lindex $point 1] > 0} {
            lappend slower $point
        } else {
            lappend flat [lindex $point 0]
        }
    }
    set law {}
    if {[llength $slower] >= 2} {
        set law [fit_power $slower]
    }
    set resolved [expr {[llength $law] && ![llength $flat] && [dict get $law b] > 0 && $growth > $spread}]
    return [dict create law $law points $points flat $flat growth $growth spread $spread resolved $resolved]
}

# Added time of one kind at a count of its devices
# With a law that grows, the figure is the larger of the law and the largest
# added time of a deck that holds no more devices, so that noise never lowers
# it. Without one, it is the added time of the smallest deck that holds at
# least as many devices, which bounds it from above, or beyond the decks the
# largest added time of any deck.
proc kearc::measure::added_time {fit count} {
    if {![string is integer -strict $count] || $count < 0} {
        kearc::fail "kearc measure: '$count' is not a count of devices"
    }
    set points [lsort -integer -index 0 [dict get $fit points]]
    if {![llength $points]} {
        kearc::fail "kearc measure: the fit holds no decks"
    }
    set smallest [lindex $points 0 0]
    set largest [lindex $points end 0]
    set position [expr {$count > $largest ? "beyond" : ($count < $smallest ? "below" : "within")}]
    if {$count == 0} {
        return [dict create seconds 0.0 basis none law "" at "" position $position]
    }
    set law [dict get $fit law]
    set value ""
    if {[llength $law] && [dict get $law b] > 0} {
        set value [extrapolate $law $count]
    }

    # Largest added time at or below the count, and the next deck above
    set floor 0.0
    set floor_at ""
    set ceiling ""
    set ceiling_at ""
    foreach point $points {
        lassign $point n excess
        if {$n <= $count && $excess > $floor} {
            set floor $excess
            set floor_at $n
        }
        if {$n >= $count && $ceiling_at eq ""} {
            set ceiling $excess
            set ceiling_at $n
        }
    }

    if {$value ne "" && $value >= $floor} {
        return [dict create seconds $value basis law law $value at "" position $position]
    }
    if {$value eq "" && $ceiling_at ne "" && $ceiling > $floor} {
        return [dict create seconds $ceiling basis above law $value at $ceiling_at position $position]
    }
    if {$floor_at ne ""} {
        return [dict create seconds $floor basis below law $value at $floor_at position $position]
    }
    return [dict create seconds 0.0 basis none law $value at "" position $position]
}

# Start time of the filter: the models alone and each kind's added time
proc kearc::measure::filter_time {base fits counts} {
    if {![number $base] || $base <= 0} {
        kearc::fail "kearc measure: the models-only time '$base' is not a positive number"
    }
    set seconds $base
    set added [dict create]
    set unresolved {}
    dict for {kind count} $counts {
        if {![dict exists $fits $kind]} {
            kearc::fail "kearc measure: no decks measured the $kind devices"
        }
        set part [added_time [dict get $fits $kind] $count]
        dict set added $kind $part
        set seconds [expr {$seconds + [dict get $part seconds]}]
        if {$count > 0 && ![dict get $fits $kind resolved]} {
            lappend unresolved $kind
        }
    }
    set basis [expr {[llength $unresolved] ? "not resolved" : "resolved"}]
    return [dict create seconds $seconds base $base added $added basis $basis unresolved $unresolved]
}

# Count the machine's cores
proc kearc::measure::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        kearc::fail "kearc measure: cannot count the cores ($count)"
    }
    return $count
}

# Join words as "a", "a and b" or "a, b and c"
proc kearc::measure::join_and {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Count of one kind of kit device, as "1 MiM unit" or "3 transistors"
proc kearc::measure::kind_count {kind count} {
    variable kinds
    set name [dict get $kinds $kind]
    if {$count == 1} {
        set name [string range $name 0 end-1]
    }
    return "$count $name"
}

# Say plainly how far one kind's added time can be trusted
proc kearc::measure::weak_points {kind fit part count} {
    variable kinds
    set name [dict get $kinds $kind]
    set law [dict get $fit law]
    set flat [dict get $fit flat]
    set points [lsort -integer -index 0 [dict get $fit points]]
    set growth [dict get $fit growth]
    set spread [dict get $fit spread]
    if {[dict get $fit resolved]} {
        set sentences [list [format "resolved, as the largest deck reads %+.2f s above the models alone, more than the %.2f s over which one deck's readings spread." $growth $spread]]
    } else {
        set sentences [list "not resolved."]
        if {[llength $flat]} {
            set rest [expr {[llength $law] ? "the law rests on the others" : "no law was fitted"}]
            set were [expr {[llength $flat] == 1 ? "deck of [lindex $flat 0] $name was" : "decks of [join_and $flat] $name were"}]
            lappend sentences "The $were not slower than the models alone, so $rest."
        }
        if {[llength $law] && [dict get $law b] <= 0} {
            lappend sentences "The law falls with size and is not used."
        }
        if {$growth > 0 && $growth <= $spread} {
            lappend sentences [format "The largest deck reads %+.2f s above the models alone, within the %.2f s over which one deck's readings spread." $growth $spread]
        }
    }
    if {[llength $law] && [dict get $law b] > 0 && [llength $points] - [llength $flat] == 2} {
        lappend sentences "Two decks fix the law exactly, so its shape is not tested."
    }
    set lie [expr {$count == 1 ? "lies" : "lie"}]
    switch -- [dict get $part position] {
        beyond {
            lappend sentences [format "The filter's %s %s beyond the largest deck's %d, %.1f times out." \
                [kind_count $kind $count] $lie [lindex $points end 0] [expr {double($count) / [lindex $points end 0]}]]
        }
        below {
            lappend sentences "The filter's [kind_count $kind $count] $lie below the smallest deck's [lindex $points 0 0]."
        }
    }
    return [join $sentences " "]
}

# Write the start-time page
proc kearc::measure::write_page {path netlists command counts timing} {
    variable rest
    variable banks
    variable starts
    variable repeats
    variable decks
    variable kinds
    variable string_units
    set fits [dict get $timing fits]
    set base [dict get $timing base]
    set lines {}
    lappend lines "<!-- Written by benches/bank_measure.tcl, which rewrites it on every run. -->"
    lappend lines "# Start time of ngspice on the extracted filter" ""
    lappend lines "Every ngspice run of the filter begins by reading the kit's models and expanding each device of the extracted netlist, before any analysis. This page gives the wall-clock time of one such start (parse and operating point) for decks of the extracted bank, switched unit and unit resistor, how it grows with each kind of kit device, and what that means for the time CI spends on ngspice. The times are readings on this machine, taken while other jobs may have shared it. They are not limits." ""

    # Method and cells
    lappend lines "## How the figures were made" ""
    lappend lines "Every figure on this page comes from one run of" ""
    lappend lines "    $command" ""
    lappend lines "on the extracted netlists in the table below. Each deck includes the kit's combined models at tt, holds copies of one cell with DC sources on its ports, runs `op` with one thread and quits. The banks sit in parallel at code 85, the switched units in parallel with their switch on, and the resistor units in series strings of $string_units between 1.0 V and 0.8 V. A deck with the models alone shows the fixed cost of reading them. Each deck is timed $repeats times, interleaved with the others, and the tables give the median. The machine has [dict get $timing cores] cores." ""
    lappend lines "| Cell | Netlist | Kit devices | Other elements | Fitted in |"
    lappend lines "|---|---|---|---|---|"
    dict for {deck entry} $decks {
        set count [dict get $counts $deck]
        set parts {}
        foreach kind {fet res mim} {
            if {[dict get $count $kind]} {
                lappend parts [kind_count $kind [dict get $count $kind]]
            }
        }
        lappend lines [format "| %s | `%s` | %d (%s) | %d | %s |" [dict get $entry cell] [dict get $netlists $deck] \
            [dict get $count kit] [join $parts {, }] [dict get $count other] [dict get $kinds [dict get $entry kind]]]
    }
    lappend lines ""

    # Readings
    lappend lines "## Start times" ""
    lappend lines "| Deck | Fitted devices | Device lines | Median (s) | Added (s) | Readings (s) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach row [dict get $timing rows] {
        lassign $row deck copies fitted devices middle values
        set listed {}
        foreach value $values {
            lappend listed [format %.2f $value]
        }
        set kind [dict get $decks $deck kind]
        set fitted_text [kind_count $kind $fitted]
        set added [format %+.2f [expr {$middle - $base}]]
        if {$copies == 0} {
            set fitted_text none
            set added ""
        }
        lappend lines [format "| %s | %s | %d | %.2f | %s | %s |" [deck_name $deck $copies] $fitted_text $devices $middle $added [join $listed {, }]]
    }
    lappend lines ""

    # Laws
    lappend lines "## Laws" ""
    set carried {}
    dict for {deck entry} $decks {
        foreach kind {fet res mim} {
            set count [dict get $counts $deck $kind]
            if {$kind ne [dict get $entry kind] && $count} {
                lappend carried "each [cell_noun $deck 1] [kind_count $kind $count]"
            }
        }
    }
    set law_text "Each kind's added time, the median above the models-only deck, is fitted in log-log as t = a N^b, with N the deck's count of that kind of kit device."
    if {[llength $carried]} {
        append law_text " The decks carry other devices besides, [join_and $carried]. They are timed with the kind that their deck is fitted in, and the whole filter counts them again in their own kind, which errs on the slow side."
    }
    lappend lines $law_text ""
    lappend lines "| Kind | Decks | a (s) | b | Largest deck added (s) | Spread (s) | Growth |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {deck entry} $decks {
        set kind [dict get $entry kind]
        set fit [dict get $fits $kind]
        set law [dict get $fit law]
        set copies [dict get $entry copies]
        set names "[join_and $copies] [cell_noun $deck [lindex $copies end]]"
        lappend lines [format "| %s | %s | %s | %s | %+.2f | %.2f | %s |" [dict get $kinds $kind] $names \
            [shown [law_value $law a] %.4g "no law"] [shown [law_value $law b] %.3f "no law"] \
            [dict get $fit growth] [dict get $fit spread] [expr {[dict get $fit resolved] ? "resolved" : "not resolved"}]]
    }
    lappend lines ""

    # Whole filter by part
    set bank_count [dict get $counts bank]
    set filter [dict get $timing filter]
    lappend lines "## Whole filter" ""
    set others {}
    dict for {deck entry} $decks {
        lappend others "[dict get $counts $deck other] per [cell_noun $deck 1]"
    }
    lappend lines "The filter holds $banks banks (five integrators, two halves, k = 1 each). The rest of it is not drawn yet, so its kit devices are estimated by kind from the planned circuit. The counts are of kit devices only. Each deck times its cell's parasitic elements with it ([join_and $others]), so the estimate assumes that the rest of the filter carries about as many per device." ""
    lappend lines "| Part | Transistors | Resistor units | MiM units | Basis |"
    lappend lines "|---|---|---|---|---|"
    lappend lines [format "| %d banks | %d | %d | %d | measured, %d kit devices each |" $banks \
        [expr {$banks * [dict get $bank_count fet]}] [expr {$banks * [dict get $bank_count res]}] \
        [expr {$banks * [dict get $bank_count mim]}] [dict get $bank_count kit]]
    foreach entry $rest {
        lassign $entry part fet res mim basis
        lappend lines "| $part | $fet | $res | $mim | estimated, $basis |"
    }
    lappend lines [format "| whole filter | %d | %d | %d | |" [dict get $filter fet] [dict get $filter res] [dict get $filter mim]]
    lappend lines ""

    # Whole filter by kind
    lappend lines "| Kind | Filter count | Added time (s) | From |"
    lappend lines "|---|---|---|---|"
    set weak {}
    dict for {kind count} $filter {
        set part [dict get $timing added $kind]
        set fit [dict get $fits $kind]
        switch -- [dict get $part basis] {
            law {
                set from "the law"
            }
            below {
                set from "the deck of [kind_count $kind [dict get $part at]]"
                if {[dict get $part law] eq ""} {
                    append from ", since no law grows"
                } else {
                    append from ", which reads more than the law gives"
                }
            }
            above {
                set from "the deck of [kind_count $kind [dict get $part at]], an upper bound, since no law grows"
            }
            none {
                set from "none, since no law grows and no deck near this count reads slower than the models alone"
            }
        }
        switch -- [dict get $part position] {
            within {append from ", within the decks"}
            beyond {append from ", beyond the largest deck"}
            below {append from ", below the smallest deck"}
        }
        lappend lines [format "| %s | %d | %.2f | %s |" [dict get $kinds $kind] $count [dict get $part seconds] $from]
        lappend weak "[string totitle [dict get $kinds $kind] 0 0]: [weak_points $kind $fit $part $count]"
    }
    lappend lines ""
    set total [format "One start of the whole filter then takes about %.1f s, the models alone (%.2f s) and the added time of each kind." \
        [dict get $timing seconds] $base]
    if {[dict get $timing basis] eq "resolved"} {
        append total " Every kind's growth is resolved, and the laws are only a guide outside their decks."
    } else {
        append total " The growth of the [join_and [lmap kind [dict get $timing unresolved] {dict get $kinds $kind}]] is not resolved, so the figure is rough."
    }
    lappend lines $total ""
    lappend lines "How far each kind's figure holds:" ""
    foreach sentence $weak {
        lappend lines "- $sentence"
    }
    lappend lines "- Each deck holds one kind of device, so the sum leaves out any cost that grows with the count of all devices together rather than with each kind's own."
    lappend lines "- The transistor decks hold nfet_01v8 and pfet_01v8. Another device type, such as the triode legs may use, expands the kit's model of that type, which can cost more or less."
    lappend lines ""

    # Budget
    lappend lines "## CI budget" ""
    lappend lines [format "Sign-off of the extracted filter in CI is expected to make about %d ngspice starts. At %.1f s each, shared over %d cores, the starts take about %.1f minutes of the 60 minutes that CI may run, before any analysis." \
        $starts [dict get $timing seconds] [dict get $timing cores] [expr {[dict get $timing budget] / 60.0}]]
    file mkdir [file dirname $path]
    kearc::run::write $path.part [join $lines \n]\n
    file rename -force $path.part $path
}

# Measure a bank netlist and return the exit status
proc kearc::measure::bank {argv} {
    set netlist [lindex $argv 0]
    if {$netlist eq "" || [string first = $netlist] >= 0} {
        kearc::fail "usage: tclsh benches/bank_measure.tcl NETLIST \[spec=PATH\] \[k=N\] \[unit=PATH\] \[switched=PATH\] \[resistor=PATH\] \[page=PATH\]"
    }
    set params [kearc::params::check bank_measure [kearc::params::parse bank_measure [lrange $argv 1 end]] {
        {spec path {} {} specs/lpf5.tcl}
        {k    int  1  16 1}
        {unit     path {} {} build/extracted/kearc_cap_unit.spice}
        {switched path {} {} build/extracted/kearc_cap_switched.spice}
        {resistor path {} {} build/extracted/kearc_res_unit.spice}
        {page     path {} {} build/start_time.md}
    }]
    set root $kearc::root
    set netlist_path [file normalize $netlist]

    # Take n_fix and the unit from the kit
    set spec [file join $root [dict get $params spec]]
    if {[catch {exec tclsh [file join $root bin kearc] range $spec show=n_fix} n_fix] || ![string is integer -strict $n_fix]} {
        kearc::fail "kearc measure: cannot read n_fix from $spec: $n_fix"
    }
    set unit_ff [kearc::range::capacitor [kearc::kit::parameters] nom [kearc::tracks::device kearc_cap_unit side]]
    set k [dict get $params k]
    say [format "netlist %s, k = %d, n_fix = %d, C_u = %.3f fF" $netlist $k $n_fix $unit_ff]

    # Prepare the run folder
    set folder [kearc::run::folder bank_measure]
    set count [prepare $folder $netlist_path]
    say "run folder $folder"
    say "[dict get $count devices] device lines, [dict get $count kit] kit devices, [dict get $count other] other elements"
    set counts [dict create bank $count]
    set netlists [dict create bank $netlist]
    foreach deck {switched resistor} {
        set path [dict get $params $deck]
        dict set counts $deck [prepare_cell $folder $deck [file join $root $path]]
        dict set netlists $deck $path
        say "$path: [dict get $counts $deck devices] device lines, [dict get $counts $deck kit] kit devices"
    }

    # Read what the extraction adds between a lone unit's plates
    set unit_netlist [file join $root [dict get $params unit]]
    set extra_ff [plate_extra [kearc::slurp $unit_netlist]]
    say [format "lone unit %s: %.3f fF between its plates beyond the MiM device" [dict get $params unit] $extra_ff]

    set ac [ac $folder $k $n_fix $unit_ff $extra_ff]
    set timing [starts $folder $counts]

    # Write the page
    set command "tclsh benches/bank_measure.tcl $netlist"
    if {[llength $argv] > 1} {
        append command " [join [lrange $argv 1 end]]"
    }
    set page [file join $root [dict get $params page]]
    write_page $page $netlists $command $counts $timing
    say "wrote $page"

    # Print one verdict line a check
    variable cap_limit
    variable load_limit
    variable tau_limit
    set failed 0
    foreach {name key limit} [list \
        bank-capacitance-kit-unit cap "within $cap_limit % of k (n_fix + code) C_u" \
        bank-capacitance-extracted-unit cap_unit "within $cap_limit % with the lone unit's extracted plate coupling added" \
        bank-off-unit-load load "an off unit draws at most $load_limit % of C_u" \
        bank-switch-time-constant tau "reading error at most $tau_limit %"] {
        set result [dict get $ac $key]
        set worst [dict get $result worst]
        set shown [shown $worst %+.3f]
        set verdict [expr {[dict get $result verdict] eq "pass" ? "PASS" : "FAIL"}]
        if {$verdict eq "FAIL"} {
            incr failed
        }
        puts "$verdict $name: worst $shown at code [dict get $result at], $limit"
    }
    return [expr {$failed ? 1 : 0}]
}
