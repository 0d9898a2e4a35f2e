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
    variable copies {1 2 4}
    variable repeats 3
    variable banks 10
    variable starts 120

    # Estimate the rest of the filter in kit devices, {part devices basis}
    variable rest {
        {"op-amps" 500
         "five folded-cascode op-amps of about 24 transistors each with the common-mode amplifier and bias, drawn as about 100 gate fingers each"}
        {"common-mode sensing strings" 160
         "two strings per op-amp, each at least 20 times the smallest load resistor of about 6 kOhm, so about 16 units"}
        {"signal resistor strings" 200
         "ten strings per half (two in the first-order section, four in each biquad) of 0.8 to 4.3 unit values with up to four in parallel, about 10 units each"}
        {"level-shift strings" 100
         "one string from each of the ten virtual-ground nodes to VSS, about 10 units each"}
        {"legs" 160
         "seven legs per half on the integrators' input resistors, each about 10 triode units and one cascode"}
        {"bias, replica, monitor and code drivers" 130
         "constant-gm bias and its resistor, two replica legs, the monitor leg and string, seven code inverters"}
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

# Read a text file or fail naming it
proc kearc::measure::slurp {path} {
    if {![file readable $path]} {
        kearc::fail "kearc measure: $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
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

# Check that a netlist defines the bank with the expected ports
proc kearc::measure::check_header {text} {
    variable cell
    variable ports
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
            if {[string match -nocase *cap_mim* $model]} {
                incr mim
            }
        } else {
            incr other
        }
    }
    return [dict create devices [expr {$kit + $other}] kit $kit mim $mim other $other]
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

# Judge the capacitance per code against its hand value
proc kearc::measure::judge_cap {figures expected {limit ""}} {
    variable cap_limit
    if {$limit eq ""} {
        set limit $cap_limit
    }
    set problems [carried $figures]
    set worst ""
    set at ""
    dict for {code hand} $expected {
        if {![number $hand] || $hand <= 0} {
            lappend problems "hand value of code $code is not a positive number: '$hand'"
            continue
        }
        set value [figure $figures cap_ff_code_$code problems]
        if {$value eq ""} {
            continue
        }
        set error [expr {100.0 * ($value - $hand) / $hand}]
        if {$worst eq "" || abs($error) > abs($worst)} {
            set worst $error
            set at $code
        }
    }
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
        set share [expr {100.0 * ($value - $reference) / ($top - $code) / $unit_ff}]
        if {$worst eq "" || abs($share) > abs($worst)} {
            set worst $share
            set at $code
        }
    }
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

# Device count of the filter outside the banks
proc kearc::measure::rest_devices {} {
    variable rest
    set total 0
    foreach entry $rest {
        incr total [lindex $entry 1]
    }
    return $total
}

# Fill a run folder with the bank, the kit and the start-up file
proc kearc::measure::prepare {folder netlist {kit 1}} {
    set text [slurp $netlist]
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
    set output [slurp [file join $folder $stem.out]]\n[slurp [file join $folder $stem.err]]
    return [dict create code $code seconds $seconds output $output]
}

# Write a deck from benches/ into the run folder
proc kearc::measure::deck {folder name {map {}}} {
    set text [slurp [file join $kearc::root benches $name]]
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

# Run one start of a deck holding some copies of the bank
proc kearc::measure::run_start {folder copies} {
    variable cell
    set lines {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend lines "Xbank$copy vg out b0 b1 b2 b3 b4 b5 b6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 vdd vss $cell"
    }
    kearc::run::write [file join $folder copies.spice] "* $copies copies of the bank\n[join $lines \n]\n"
    deck $folder bank_start.spice
    set run [ngspice $folder bank_start.spice]
    set figures [parse [dict get $run output] bank_start_done]
    if {[dict get $run code] ne "0"} {
        dict lappend figures errors "ngspice exited with [dict get $run code]"
    }
    set problems {}
    set vout [figure $figures start_vout problems]
    if {$vout ne "" && abs($vout - 0.9) > 1e-3} {
        lappend problems "the operating point puts OUT at $vout V"
    }
    set problems [concat [carried $figures] $problems]
    if {[llength $problems]} {
        kearc::fail "kearc measure: the start with $copies copies failed: [join $problems {; }]"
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
    set shown [expr {[number $worst] ? [format %+.3f $worst] : "none"}]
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
        puts "$name = [expr {[number $worst] ? [format %.4g $worst] : {missing}}]"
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

# Time the starts of 1, 2 and 4 banks and extrapolate to the filter
proc kearc::measure::starts {folder count} {
    variable copies
    variable repeats
    variable banks
    variable starts
    set per_bank [dict get $count devices]

    # Interleave the decks so that a change of machine load spreads over all
    set readings [dict create]
    for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
        foreach n [concat 0 $copies] {
            set seconds [run_start $folder $n]
            dict lappend readings $n $seconds
            say [format "start with %d %s, run %d of %d: %.2f s" $n [expr {$n == 1 ? "bank" : "banks"}] $repeat $repeats $seconds]
        }
    }

    # Fit the bank decks, whole and above the models alone
    set rows {}
    foreach n [concat 0 $copies] {
        lappend rows [list $n [expr {$n * $per_bank}] [median [dict get $readings $n]] [dict get $readings $n]]
    }
    set base [lindex $rows 0 2]
    set points {}
    set excess {}
    foreach row [lrange $rows 1 end] {
        lassign $row n devices middle
        lappend points [list $devices $middle]
        lappend excess [list $devices [expr {$middle - $base}]]
    }
    set fit [fit_power $points]
    set added {}
    try {
        set added [fit_power $excess]
    } trap {KEARC} {message} {
        say "no fit above the models-only deck, the bank decks are not measurably slower: $message"
    }

    # Extrapolate to ten banks and the rest of the filter
    set ratio [expr {[dict get $count kit] > 0 ? double($per_bank) / [dict get $count kit] : 1.0}]
    set rest [expr {round([rest_devices] * $ratio)}]
    set filter [expr {$banks * $per_bank + $rest}]
    set estimate [filter_time $rows $fit $added $filter]
    set seconds [dict get $estimate seconds]
    if {[dict get $estimate basis] ne "extrapolated"} {
        say "the bank decks grow less than the spread of the readings, so the start time of the filter is a rough figure"
    }
    set cores [cores]
    set budget [expr {$starts * $seconds / $cores}]

    foreach row $rows {
        lassign $row n devices middle
        puts [format "start_s_banks_%d = %.3f" $n $middle]
        puts [format "devices_banks_%d = %d" $n $devices]
    }
    puts [format "fit_a = %.6g" [dict get $fit a]]
    puts [format "fit_b = %.4f" [dict get $fit b]]
    if {[llength $added]} {
        puts [format "fit_added_a = %.6g" [dict get $added a]]
        puts [format "fit_added_b = %.4f" [dict get $added b]]
    }
    puts [format "filter_devices = %d" $filter]
    puts [format "filter_start_s_fit = %.2f" [dict get $estimate whole]]
    if {[dict get $estimate above] ne ""} {
        puts [format "filter_start_s_added = %.2f" [dict get $estimate above]]
    }
    puts [format "filter_start_s = %.2f" $seconds]
    puts "filter_start_basis = [dict get $estimate basis]"
    puts [format "ci_start_minutes = %.2f" [expr {$budget / 60.0}]]
    return [dict merge $estimate [dict create rows $rows fit $fit added $added base $base ratio $ratio \
        rest $rest filter $filter cores $cores budget $budget]]
}

# Choose the start time of the filter from the fits and the measured rows
# The laws are resolved only when the largest deck is slower than the models
# alone by more than the spread of any deck's readings. Either way the figure
# is the largest of the slowest median and every law that grows, so that noise
# never lowers the CI budget.
proc kearc::measure::filter_time {rows fit added filter} {
    set slowest 0.0
    set spread 0.0
    foreach row $rows {
        lassign $row n devices middle values
        set slowest [expr {max($slowest, $middle)}]
        set sorted [lsort -real $values]
        set spread [expr {max($spread, [lindex $sorted end] - [lindex $sorted 0])}]
    }
    set base [lindex $rows 0 2]
    set growth [expr {[lindex [lsort -real -index 1 $rows] end 2] - $base}]
    set whole [extrapolate $fit $filter]
    set above [expr {[llength $added] ? $base + [extrapolate $added $filter] : ""}]

    set seconds $slowest
    if {[dict get $fit b] > 0} {
        set seconds [expr {max($seconds, $whole)}]
    }
    if {[llength $added] && [dict get $added b] > 0} {
        set seconds [expr {max($seconds, $above)}]
    }
    set resolved [expr {$growth > $spread && [dict get $fit b] > 0 && [llength $added] && [dict get $added b] > 0}]
    set basis [expr {$resolved ? "extrapolated" : "not resolved"}]
    return [dict create seconds $seconds basis $basis whole $whole above $above \
        slowest $slowest spread $spread growth $growth]
}

# Count the machine's cores
proc kearc::measure::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        kearc::fail "kearc measure: cannot count the cores ($count)"
    }
    return $count
}

# Write the start-time page
proc kearc::measure::write_page {path netlist command count timing} {
    variable rest
    variable banks
    variable starts
    variable repeats
    variable copies
    set fit [dict get $timing fit]
    set added [dict get $timing added]
    set ratio [dict get $timing ratio]
    set lines {}
    lappend lines "<!-- Written by benches/bank_measure.tcl, which rewrites it on every run. -->"
    lappend lines "# Start time of the extracted bank" ""
    lappend lines "Every ngspice run of the filter begins by reading the kit's models and expanding each device of the extracted netlist, before any analysis. This page gives the wall-clock time of one such start (parse and operating point) for the bank kearc_bank_k1, how it grows with the number of devices, and what that means for the time CI spends on ngspice. The times are readings on this machine, taken while other jobs may have shared it. They are not limits." ""
    lappend lines "## How the figures were made" ""
    lappend lines "Every figure on this page comes from one run of" ""
    lappend lines "    $command" ""
    lappend lines "on the netlist `$netlist`. It holds [dict get $count devices] device lines: [dict get $count kit] kit devices and [dict get $count other] other elements such as parasitic capacitors. Each deck includes the kit's combined models at tt, holds [join [lrange $copies 0 end-1] {, }] or [lindex $copies end] copies of the bank with DC sources on every port (code 85), runs `op` with one thread and quits. A deck with the models alone shows the fixed cost of reading them. Each deck is timed $repeats times, interleaved with the others, and the table gives the median. The machine has [dict get $timing cores] cores." ""
    lappend lines "## Start times" ""
    lappend lines "| Deck | Device lines | Median (s) | Readings (s) |"
    lappend lines "|---|---|---|---|"
    foreach row [dict get $timing rows] {
        lassign $row n devices middle values
        set name [expr {$n == 0 ? "kit models only" : ($n == 1 ? "1 bank" : "$n banks")}]
        set shown {}
        foreach value $values {
            lappend shown [format %.2f $value]
        }
        lappend lines [format "| %s | %d | %.2f | %s |" $name $devices $middle [join $shown {, }]]
    }
    lappend lines ""
    set law [format "A power law t = a N^b, fitted in log-log to the bank decks with N the device lines, gives a = %.4g s and b = %.3f." [dict get $fit a] [dict get $fit b]]
    if {[llength $added]} {
        append law [format " Most of each start is the fixed cost of reading the models, which flattens that law, so the same fit is also made to the time above the models-only deck: t = %.2f s + %.4g s N^%.3f." \
            [dict get $timing base] [dict get $added a] [dict get $added b]]
    } else {
        append law " A second fit to the time above the models-only deck could not be made, because a bank deck was not slower than the models alone."
    }
    if {[dict get $timing basis] eq "extrapolated"} {
        append law " Both laws are only a guide beyond the largest deck measured."
    } else {
        append law [format " These readings do not resolve the growth. The largest deck's median differs from the models-only deck by %+.2f s, while the readings of one deck spread over up to %.2f s, so the exponents are mostly noise." \
            [dict get $timing growth] [dict get $timing spread]]
    }
    append law [format " Of the bank's %d kit devices, %d are MiM units, which expand to one capacitor each, so these decks do not measure the cost of the transistors and resistors that make up most of the rest of the filter." \
        [dict get $count kit] [dict get $count mim]]
    lappend lines $law ""
    lappend lines "## Whole filter" ""
    lappend lines "The filter holds $banks banks (five integrators, two halves, k = 1 each). The rest of it is not drawn yet, so its kit devices are estimated from the planned circuit and scaled by the bank's ratio of device lines to kit devices ([format %.2f $ratio]) to allow for its parasitic elements." ""
    lappend lines "| Part | Kit devices | Basis |"
    lappend lines "|---|---|---|"
    lappend lines [format "| %d banks | %d | measured, %d device lines each |" $banks [expr {$banks * [dict get $count kit]}] [dict get $count devices]]
    foreach entry $rest {
        lassign $entry part devices basis
        lappend lines "| $part | $devices | estimated, $basis |"
    }
    lappend lines ""
    set total [format "That makes about %d device lines, %d in the banks and %d in the rest." \
        [dict get $timing filter] [expr {$banks * [dict get $count devices]}] [dict get $timing rest]]
    set laws [format "%.1f s by the first law" [dict get $timing whole]]
    if {[dict get $timing above] ne ""} {
        append laws [format " and %.1f s by the second" [dict get $timing above]]
    }
    if {[dict get $timing basis] eq "extrapolated"} {
        append total [format " One start of the whole filter then takes %s, and this page takes the larger, %.1f s." \
            $laws [dict get $timing seconds]]
    } else {
        append total [format " One start of the whole filter would take %s, against %.2f s for the slowest deck measured. This page takes the largest of them, leaving out any law that falls with size, so %.1f s as a rough figure." \
            $laws [dict get $timing slowest] [dict get $timing seconds]]
    }
    lappend lines $total ""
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
        kearc::fail "usage: tclsh benches/bank_measure.tcl NETLIST \[spec=PATH\] \[k=N\] \[unit=PATH\] \[page=PATH\]"
    }
    set params [kearc::params::check bank_measure [kearc::params::parse bank_measure [lrange $argv 1 end]] {
        {spec path {} {} specs/lpf5.tcl}
        {k    int  1  16 1}
        {unit path {} {} build/extracted/kearc_cap_unit.spice}
        {page path {} {} build/start_time.md}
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

    # Read what the extraction adds between a lone unit's plates
    set unit_netlist [file join $root [dict get $params unit]]
    set extra_ff [plate_extra [slurp $unit_netlist]]
    say [format "lone unit %s: %.3f fF between its plates beyond the MiM device" [dict get $params unit] $extra_ff]

    set ac [ac $folder $k $n_fix $unit_ff $extra_ff]
    set timing [starts $folder $count]

    # Write the page
    set command "tclsh benches/bank_measure.tcl $netlist"
    if {[llength $argv] > 1} {
        append command " [join [lrange $argv 1 end]]"
    }
    set page [file join $root [dict get $params page]]
    write_page $page $netlist $command $count $timing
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
        set shown [expr {[number $worst] ? [format %+.3f $worst] : "none"}]
        set verdict [expr {[dict get $result verdict] eq "pass" ? "PASS" : "FAIL"}]
        if {$verdict eq "FAIL"} {
            incr failed
        }
        puts "$verdict $name: worst $shown at code [dict get $result at], $limit"
    }
    return [expr {$failed ? 1 : 0}]
}
