# Capacitor bank plan and schematic

namespace eval kearc::bank {
    # Inner rows of the array, between the dummy rows
    variable rows 18

    # Longest switch finger in um
    variable finger_limit 32.0

    # Switch widths in um at L = 0.15 um, the VG nfet's per unit
    # The VG nfet's resistance times C_u leads the integrator's phase, so it
    # scales with the units and is wide enough that the bank's phase at the
    # bandedge stays inside its ripple share at ss and 85 C. Its fingers come
    # in pairs with the switch node on the shared inner diffusion, which
    # halves the junction that an off plate hangs on OUT. The CMOS pair only
    # holds the DC level of an off plate, which follows OUT through C_u, so
    # it stays one minimum pair for every bit.
    variable vg_width 3.0
    variable out_width 0.42
    variable length 0.15

    # Height of a switch tile over its tallest finger, in um
    variable tile_overhead 2.86

    # Role of each inner row, bottom to top: a bit, L1 (bits 0 and 1),
    # L2 (bit 2) or extra (fixed remainder units and dummies)
    # Bits 4 to 6 mirror about the middle of the array, the heavier bits
    # outside. Neighbouring rows of one bit share an exit and face each other
    # with the same net, which keeps the coupling between bits low.
    variable row_roles {L2 6 6 6 6 5 5 4 L1 3 4 5 5 6 6 6 6 extra}

    # Order of the switch tiles, bottom to top, each near its rows' exits
    variable tile_order {2 6 1 0 3 4 5}
}

# Number of equal fingers no longer than limit that splits w on the 5 nm grid
# The count is a multiple of step.
proc kearc::bank::fingers {w limit {step 1}} {
    set units [expr {int(round($w * 200))}]
    if {$units < $step || $units % $step} {
        error "kearc bank: a switch of $w um does not split into fingers in steps of $step on the 5 nm grid"
    }
    set count [expr {max(1, int(ceil($w / $limit - 1e-9)))}]
    set count [expr {$step * (($count + $step - 1) / $step)}]
    while {$units % $count} {
        incr count $step
    }
    return $count
}

# Split the switches of every bit into fingers that fit the array height
# Every switch starts at the finger limit. While the column of tiles is taller
# than the bank, the tile whose tallest finger halves at the least cost in
# added fingers is split further.
proc kearc::bank::switches {k height} {
    variable finger_limit
    variable tile_overhead
    variable vg_width
    variable out_width
    set result [dict create]
    foreach bit {0 1 2 3 4 5 6} {
        set units [expr {$k << $bit}]
        dict set result $bit [dict create units $units w_vg [expr {$units * $vg_width}] w_out $out_width limit $finger_limit]
    }

    while 1 {
        set total 0.0
        foreach bit [dict keys $result] {
            set entry [dict get $result $bit]
            set limit [dict get $entry limit]
            set n_vg [fingers [dict get $entry w_vg] $limit 2]
            set n_out [fingers [dict get $entry w_out] $limit]
            dict set entry n_vg $n_vg
            dict set entry n_out $n_out
            dict set entry f [expr {max([dict get $entry w_vg] / $n_vg, [dict get $entry w_out] / $n_out)}]
            dict set result $bit $entry
            set total [expr {$total + [dict get $entry f] + $tile_overhead}]
        }
        if {$total <= $height} {
            return $result
        }

        # Halve the tallest finger where it costs the fewest devices per um
        set best ""
        set best_cost Inf
        dict for {bit entry} $result {
            set f [dict get $entry f]
            if {$f < 2.0} {
                continue
            }
            set limit [expr {$f / 2.0}]
            set added [expr {[fingers [dict get $entry w_vg] $limit 2] + [fingers [dict get $entry w_out] $limit] * 2
                             - [dict get $entry n_vg] - [dict get $entry n_out] * 2}]
            set saved [expr {$f - max([dict get $entry w_vg] / [fingers [dict get $entry w_vg] $limit 2],
                                      [dict get $entry w_out] / [fingers [dict get $entry w_out] $limit])}]
            set cost [expr {$added / $saved}]
            if {$cost < $best_cost} {
                set best $bit
                set best_cost $cost
            }
        }
        if {$best eq ""} {
            return $result
        }
        dict set result $best limit [expr {[dict get $result $best f] / 2.0}]
    }
}

# Turn the bank parameters into the arrangement of the array
# Positions are {row column} with row 0 and column 0 in the dummy ring at the
# bottom left. Elements list every leaf instance with its top plate net.
proc kearc::bank::plan {params} {
    variable rows
    variable row_roles
    variable tile_order
    set k [dict get $params k]
    set n_fix [dict get $params n_fix]
    set bits [dict get $params bits]
    if {$bits != 7 || [llength $row_roles] != $rows} {
        error "kearc bank: the plan is laid out for 7 bits and $rows rows"
    }

    # Size the array
    set columns [expr {8 * $k}]
    set fixed [expr {$k * ($n_fix / 4)}]
    set remainder [expr {$k * ($n_fix % 4)}]
    set slots [expr {$rows / 2}]
    set strips [expr {($fixed + $slots - 1) / $slots}]
    set width [expr {$columns + 2 * $strips + 2}]
    set height [expr {$rows + 2}]
    set pitch [kearc::tracks::pitch]

    # Mark every position as a dummy first
    set grid [dict create]
    for {set row 0} {$row < $height} {incr row} {
        for {set column 0} {$column < $width} {incr column} {
            dict set grid $row,$column OUT
        }
    }

    # Fill the switched rows and the remainder units
    set segments {}
    for {set row 1} {$row <= $rows} {incr row} {
        set role [lindex $row_roles $row-1]
        switch -- $role {
            L1 {
                lappend segments [list 0 $row 1 $k]
                lappend segments [list 1 $row [expr {$k + 1}] [expr {3 * $k}]]
            }
            L2 {
                lappend segments [list 2 $row 1 [expr {4 * $k}]]
            }
            extra {
                if {$remainder > 0} {
                    lappend segments [list VG $row [expr {$columns - $remainder + 1}] $columns]
                }
            }
            default {
                lappend segments [list $role $row 1 $columns]
            }
        }
    }
    foreach segment $segments {
        lassign $segment bit row first last
        set net [expr {$bit eq "VG" ? "VG" : "X$bit"}]
        for {set column $first} {$column <= $last} {incr column} {
            dict set grid $row,$column $net
        }
    }

    # Fill the fixed strips from the left strip, top slot first
    set bigs {}
    for {set index 0} {$index < $fixed} {incr index} {
        set strip [expr {$index / $slots}]
        set slot [expr {$slots - 1 - $index % $slots}]
        set row [expr {1 + 2 * $slot}]
        set column [expr {$columns + 1 + 2 * $strip}]
        lappend bigs [list $row $column]
        foreach dr {0 1} {
            foreach dc {0 1} {
                dict set grid [expr {$row + $dr}],[expr {$column + $dc}] BIG
            }
        }
    }

    # List the elements with their role and bit
    set elements {}
    foreach big $bigs {
        lappend elements [dict create cell kearc_cap_fixed row [lindex $big 0] column [lindex $big 1] \
            net VG role fixed bit {}]
    }
    dict for {position net} $grid {
        if {$net eq "BIG"} {
            continue
        }
        lassign [split $position ,] row column
        switch -glob -- $net {
            X* { set role switched ; set bit [::string range $net 1 end] }
            VG { set role remainder ; set bit {} }
            OUT { set role dummy ; set bit {} }
        }
        lappend elements [dict create cell kearc_cap_unit row $row column $column net $net role $role bit $bit]
    }

    # Join neighbours of one net along each segment and up each strip
    set bridges {}
    foreach segment $segments {
        lassign $segment bit row first last
        for {set column $first} {$column < $last} {incr column} {
            lappend bridges [list $row $column $row [expr {$column + 1}]]
        }
        if {$bit eq "VG" && $fixed > 0} {
            lappend bridges [list $row $last {*}[lindex $bigs 0]]
        }
    }
    for {set index 1} {$index < $fixed} {incr index} {
        set here [lindex $bigs $index]
        if {$index % $slots} {
            lappend bridges [list {*}[lindex $bigs $index-1] {*}$here]
        } else {
            lappend bridges [list {*}[lindex $bigs $index-$slots] {*}$here]
        }
    }

    # Join neighbouring rows of one bit at their first column
    for {set row 1} {$row < $rows} {incr row} {
        set role [lindex $row_roles $row-1]
        if {[::string is integer -strict $role] && $role eq [lindex $row_roles $row]} {
            lappend bridges [list $row 1 [expr {$row + 1}] 1]
        }
    }

    # Give each group of rows an exit gap, below it where free
    # Gap g lies below inner row g. The gap above the top row carries VG.
    set exits {}
    set used [dict create [expr {$rows + 1}] VG]
    set row 1
    while {$row <= $rows} {
        set role [lindex $row_roles $row-1]
        set last $row
        while {$last < $rows && [::string is integer -strict $role] && [lindex $row_roles $last] eq $role} {
            incr last
        }
        set before [llength $exits]
        switch -- $role {
            extra {}
            L1 {
                lappend exits [dict create net X1 row $row column [expr {$k + 1}] gap $row]
                lappend exits [dict create net X0 row $row column 1 gap [expr {$row + 1}]]
            }
            default {
                set bit [expr {$role eq "L2" ? 2 : $role}]
                if {![dict exists $used $row]} {
                    lappend exits [dict create net X$bit row $row column 1 gap $row]
                } else {
                    lappend exits [dict create net X$bit row $last column 1 gap [expr {$last + 1}]]
                }
            }
        }
        foreach exit [lrange $exits $before end] {
            set gap [dict get $exit gap]
            if {[dict exists $used $gap]} {
                error "kearc bank: gap $gap is given to [dict get $used $gap] and [dict get $exit net]"
            }
            dict set used $gap [dict get $exit net]
        }
        set row [expr {$last + 1}]
    }
    if {$remainder > 0} {
        lappend exits [dict create net VG row $rows column [expr {$columns - $remainder + 1}] gap [expr {$rows + 1}]]
    } elseif {$fixed > 0} {
        lappend exits [dict create net VG row [lindex $bigs 0 0] column [lindex $bigs 0 1] gap [expr {$rows + 1}]]
    }

    # Split the switches so that their column fits the bank's height
    set switches [switches $k [expr {$height * $pitch - 0.4}]]

    # Count the elements by role and bit
    set counts [dict create]
    foreach element $elements {
        set role [dict get $element role]
        dict incr counts [expr {$role eq "switched" ? "bit[dict get $element bit]" : $role}]
    }

    return [dict create k $k n_fix $n_fix bits $bits name [dict get $params name] \
        pitch $pitch columns $columns strips $strips width $width height $height rows $rows \
        fixed $fixed remainder $remainder elements $elements bridges $bridges exits $exits \
        switches $switches tile_order $tile_order counts $counts]
}

# Format a width in um without trailing zeros
proc kearc::bank::um {value} {
    set text [format %.3f $value]
    set text [::string trimright [::string trimright $text 0] .]
    return $text
}

# Write the bank as a SPICE subcircuit of leaf and kit instances
proc kearc::bank::schematic {params} {
    variable length
    set name [dict get $params name]
    set plan [plan $params]
    set k [dict get $plan k]
    set ports [list VG OUT]
    foreach prefix {B BN} {
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend ports $prefix$bit
        }
    }
    lappend ports VDD VSS

    set lines [list \
        "* $name, written by the kearc bank generator" \
        "* 7 bits, k = $k, n_fix = [dict get $plan n_fix]: C = $k (n_fix + code) C_u between VG and OUT" \
        "" \
        ".subckt $name [join $ports]"]

    # Write the units by net: switched units bit by bit, then the fixed part
    # The dummies, whose plates are both on OUT, are left out, since LVS drops
    # shorted dummies from both netlists and they carry no charge.
    set counter [dict create]
    foreach element [lsort -command kearc::bank::by_net [dict get $plan elements]] {
        set net [dict get $element net]
        set cell [dict get $element cell]
        switch -glob -- $net {
            X* { set prefix XU[::string range $net 1 end]_ }
            VG { set prefix [expr {$cell eq "kearc_cap_fixed" ? "XF" : "XR"}] }
            OUT { continue }
        }
        dict incr counter $prefix
        lappend lines "$prefix[dict get $counter $prefix] $net OUT $cell"
    }

    # Write the switches, one device per switch and bit
    set switches [dict get $plan switches]
    for {set bit 0} {$bit < 7} {incr bit} {
        set w_vg [um [dict get $switches $bit w_vg]]
        set w_out [um [dict get $switches $bit w_out]]
        lappend lines "XMV$bit X$bit B$bit VG VSS sky130_fd_pr__nfet_01v8 w=$w_vg l=$length"
        lappend lines "XMN$bit X$bit BN$bit OUT VSS sky130_fd_pr__nfet_01v8 w=$w_out l=$length"
        lappend lines "XMP$bit X$bit B$bit OUT VDD sky130_fd_pr__pfet_01v8 w=$w_out l=$length"
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Order elements by top plate net, then row and column
proc kearc::bank::by_net {a b} {
    set order {X0 X1 X2 X3 X4 X5 X6 VG OUT}
    set ka [list [lsearch $order [dict get $a net]] [dict get $a cell] [dict get $a row] [dict get $a column]]
    set kb [list [lsearch $order [dict get $b net]] [dict get $b cell] [dict get $b row] [dict get $b column]]
    foreach x $ka y $kb {
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}
