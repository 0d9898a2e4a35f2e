# Capacitor bank layout

namespace eval kearc::layout {
    # Wire widths and pitches in um
    variable bridge 0.3
    variable track 0.3
    variable trunk 0.4
    variable trunk_pitch 2.0
    variable line 0.36
}

# Convert um to Magic internal units of 5 nm
proc kearc::layout::iu {um} {
    return [expr {int(round($um * 200.0))}]
}

# Convert internal units to um
proc kearc::layout::um {units} {
    return [expr {$units / 200.0}]
}

# Paint one rectangle given in um
proc kearc::layout::rect {layer x0 y0 x1 y1} {
    box values [iu [expr {min($x0, $x1)}]] [iu [expr {min($y0, $y1)}]] \
        [iu [expr {max($x0, $x1)}]] [iu [expr {max($y0, $y1)}]]
    paint $layer
}

# Paint a rectangle centred on x y
proc kearc::layout::square {layer x y w {h {}}} {
    if {$h eq ""} {
        set h $w
    }
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Label a port on metal and give it its index
proc kearc::layout::pin {name layer x0 y0 x1 y1 index} {
    box values [iu [expr {min($x0, $x1)}]] [iu [expr {min($y0, $y1)}]] \
        [iu [expr {max($x0, $x1)}]] [iu [expr {max($y0, $y1)}]]
    label $name c $layer
    port make $index
}

# Label an inner net on metal
proc kearc::layout::tag {name layer x0 y0 x1 y1} {
    box values [iu [expr {min($x0, $x1)}]] [iu [expr {min($y0, $y1)}]] \
        [iu [expr {max($x0, $x1)}]] [iu [expr {max($y0, $y1)}]]
    label $name c $layer
}

# Bounding box in um of one layer of the edit cell, or {} when absent
proc kearc::layout::extent {layer {area {}}} {
    if {$area eq ""} {
        set area {-4000000 -4000000 4000000 4000000}
    }
    box values {*}$area
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq "" || [llength $found] != 4} {
        return {}
    }
    lassign $found x0 y0 x1 y1
    if {$x0 >= $x1 || $y0 >= $y1} {
        return {}
    }
    return [list [um $x0] [um $y0] [um $x1] [um $y1]]
}

# Draw a single-finger generator device into the edit cell, flattened
# The device is placed so that its diffusion's top left corner lands on x y.
# Multi-finger generator devices alternate their gate contacts top and bottom
# at L = 0.15 um, so wide switches are built from single fingers instead.
proc kearc::layout::mos {type w x y} {
    set parent [cellname list self]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $kearc::bank::length nf 1 \
        guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set diffusion [expr {[::string match nfet* $type] ? "ndiff" : "pdiff"}]

    # Measure the device in its own cell
    load $cell -silent
    lassign [extent $diffusion] dx0 dy0 dx1 dy1
    set contact_box [extent [expr {$diffusion eq "ndiff" ? "ndiffc" : "pdiffc"}]]
    set gate_box [extent polycont]
    load $parent -silent

    # Place and flatten it
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [iu [expr {$x - $dx0}]] [iu [expr {$y - $dy1}]]]
    flatten -doinplace $instance

    # Clear the selection, which would otherwise make the next call take the
    # flattened device for the edit cell
    select clear

    # Describe the contacts and the gate pad in parent coordinates
    # They are measured in the device's own cell, since a finger that shares
    # its diffusion with the one before it overlaps that one's gate pad.
    set shift [list [expr {$x - $dx0}] [expr {$y - $dy1}] [expr {$x - $dx0}] [expr {$y - $dy1}]]
    lassign [lmap value $contact_box offset $shift {expr {$value + $offset}}] cx0 cy0 cx1 cy1
    lassign [lmap value $gate_box offset $shift {expr {$value + $offset}}] px0 py0 px1 py1
    return [dict create columns [list [expr {$cx0 + 0.085}] [expr {$cx1 - 0.085}]] \
        contact [list $cx0 $cy0 $cx1 $cy1] gate [list $px0 $py0 $px1 $py1]]
}

# Make name the edit cell and clear it
proc kearc::layout::fresh {name} {
    units internal
    snap internal
    load $name -silent
    box values -4000000 -4000000 4000000 4000000
    select area
    delete
    select clear
}

# Draw a MiM capacitor of the given side into the edit cell, flattened
# The capm square's lower left corner lands on x y. The generator's bottom
# plate contact and its metal4 tab are removed, since the bottom plate is
# reached on metal3.
proc kearc::layout::mim {side x y} {
    set parent [cellname list self]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    load $cell -silent
    lassign [extent mimcap] mx0 my0 mx1 my1
    load $parent -silent
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [iu [expr {$x - $mx0}]] [iu [expr {$y - $my0}]]]
    flatten -doinplace $instance

    # Remove the bottom plate contact right of the capm
    set x1 [expr {$x + $side}]
    box values [iu $x1] [iu [expr {$y - 2.0}]] [iu [expr {$x1 + 3.0}]] [iu [expr {$y + $side + 2.0}]]
    erase via3
    erase metal4
}

# Switch column geometry in um, relative to the column's left edge
proc kearc::layout::switch_columns {n_vg n_out} {
    set finger 1.0
    set shared 0.44
    set pfet 1.2
    set well [expr {$pfet + 0.73 + ($n_out - 1) * $finger + 0.32}]
    set vss [expr {$well + 0.6}]
    set out [expr {$vss + 0.7}]
    set vg [expr {$out + 0.73 + ($n_out - 1) * $finger + 0.6}]
    set end [expr {$vg + 0.73 + ($n_vg - 1) * $shared}]
    set vg_bus [expr {($vg + $end) / 2.0}]
    return [dict create vdd 0.5 pfet $pfet well $well vss $vss out $out vg $vg end $end finger $finger \
        shared $shared out_bus $vss vg_bus $vg_bus]
}

# Height of a switch tile whose tallest finger is f um
proc kearc::layout::tile_height {f} {
    return [expr {$f + $kearc::bank::tile_overhead}]
}

# Draw the three switches of one bit as a tile of the switch column
# spec holds w_vg n_vg w_out n_out, columns comes from switch_columns and
# buses gives the x of the OUT bus, the VG bus and the bit's X trunk.
# Returns the ys of the tile's lines and its top.
proc kearc::layout::switch_tile {x0 yb spec columns buses} {
    variable line
    dict with spec {}
    set pitch [dict get $columns finger]
    set f [expr {max($w_vg, $w_out)}]
    set top [expr {$yb + 1.62 + $f}]
    set half [expr {$line / 2.0}]

    # Place the fingers with their diffusion bottoms level, next to the lines
    # A short finger sits low, so that its source and drain columns stay short
    # and the switch node faces OUT only along them. Its gate bar rises to
    # the level of the others instead.
    set devices {}
    foreach {kind type count w} [list pfet pfet_01v8 $n_out $w_out out nfet_01v8 $n_out $w_out vg nfet_01v8 $n_vg $w_vg] {
        set step [expr {$kind eq "vg" ? [dict get $columns shared] : $pitch}]
        set fingers {}
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$x0 + [dict get $columns $kind] + $i * $step}]
            lappend fingers [mos $type $w $x [expr {$top - $f + $w}]]
        }
        dict set devices $kind $fingers
    }

    # Join the VG gate pads on poly and local interconnect
    # Pads 0.44 um apart would break the poly and li spacing rules.
    set fingers [dict get $devices vg]
    if {[llength $fingers] > 1} {
        lassign [dict get [lindex $fingers 0] gate] gx0 gy0
        lassign [dict get [lindex $fingers end] gate] - - gx1 gy1
        rect poly [expr {$gx0 - 0.08}] [expr {$gy0 - 0.08}] [expr {$gx1 + 0.08}] [expr {$gy1 + 0.08}]
        rect locali [expr {$gx0 - 0.08}] $gy0 [expr {$gx1 + 0.08}] $gy1
    }

    # Find the level of the gate bars, clear of the drain columns
    set level [expr {$top + 0.32}]
    foreach kind {pfet out vg} {
        foreach finger [dict get $devices $kind] {
            lassign [dict get $finger gate] gx0 gy0 gx1 gy1
            set level [expr {max($level, ($gy0 + $gy1) / 2.0)}]
        }
    }

    # Join the gate pads of each switch with a metal1 bar
    set bars {}
    foreach kind {pfet out vg} {
        set fingers [dict get $devices $kind]
        lassign [dict get [lindex $fingers 0] gate] bx0 by0
        lassign [dict get [lindex $fingers end] gate] - - bx1 by1
        foreach finger $fingers {
            lassign [dict get $finger gate] gx0 gy0 gx1 gy1
            set by0 [expr {min($by0, $gy0)}]
            set by1 [expr {max($by1, $gy1)}]
        }
        set middle [expr {($bx0 + $bx1) / 2.0}]
        set bx0 [expr {min($bx0 - 0.06, $middle - 0.25)}]
        set bx1 [expr {max($bx1 + 0.06, $middle + 0.25)}]
        rect metal1 $bx0 [expr {min($by0 - 0.03, $level - 0.16)}] $bx1 [expr {max($by1 + 0.03, $level + 0.16)}]
        dict set bars $kind [list $bx0 $bx1]
    }

    # Run the gate lines to the left edge
    set y_b $level
    set y_bn [expr {$level + 0.54}]
    lassign [dict get $bars vg] - right
    rect metal2 $x0 [expr {$y_b - $half}] $right [expr {$y_b + $half}]
    foreach kind {pfet vg} {
        lassign [dict get $bars $kind] bx0 bx1
        square via1 [expr {($bx0 + $bx1) / 2.0}] $y_b 0.26
    }
    lassign [dict get [lindex [dict get $devices out] 0] gate] gx0 - gx1
    set riser [expr {($gx0 + $gx1) / 2.0}]
    rect metal1 [expr {$riser - 0.145}] $y_b [expr {$riser + 0.145}] [expr {$y_bn + 0.16}]
    square metal1 $riser $y_bn 0.32
    square via1 $riser $y_bn 0.26
    rect metal2 $x0 [expr {$y_bn - $half}] [expr {$riser + 0.2}] [expr {$y_bn + $half}]

    # Drop the source and drain columns to their lines
    # Every other finger is turned round, so that neighbouring fingers face
    # each other with the same net and the switch node couples less to VG.
    set y_out [expr {$yb + 0.30}]
    set y_vg [expr {$yb + 0.82}]
    set y_x [expr {$yb + 1.34}]
    set source_line [dict create pfet $y_out out $y_out vg $y_vg]
    set columns_of [dict create]
    foreach kind {pfet out vg} {
        set index 0
        foreach finger [dict get $devices $kind] {
            lassign [dict get $finger contact] - cy0
            lassign [dict get $finger columns] source drain
            if {[incr index] % 2 == 0} {
                lassign [list $source $drain] drain source
            }
            foreach column [list $source $drain] y [list [dict get $source_line $kind] $y_x] {
                rect metal1 [expr {$column - 0.115}] [expr {$y - 0.16}] [expr {$column + 0.115}] [expr {$cy0 + 0.05}]
                square metal1 $column $y 0.32
                square via1 $column $y 0.26
                set key [expr {$y == $y_x ? "x" : ($kind eq "vg" ? "vg" : "out")}]
                dict lappend columns_of $key $column
            }
        }
    }

    # Run the lines to their buses
    foreach key {out vg x} y [list $y_out $y_vg $y_x] {
        set end [dict get $buses $key]
        set xs [concat [dict get $columns_of $key] $end]
        set lx0 [expr {[::tcl::mathfunc::min {*}$xs] - 0.16}]
        set lx1 [expr {[::tcl::mathfunc::max {*}$xs] + 0.25}]
        rect metal2 $lx0 [expr {$y - $half}] $lx1 [expr {$y + $half}]
        square via2 $end $y 0.28
    }
    return [dict create b $y_b bn $y_bn out $y_out vg $y_vg x $y_x top [expr {$y_bn + 0.38}]]
}

# Draw the supply columns of the switch column from y0 to y1
proc kearc::layout::switch_supplies {x0 y0 y1 columns} {
    # Draw the nwell and its tap
    rect nwell $x0 $y0 [expr {$x0 + [dict get $columns well]}] $y1
    set vdd [expr {$x0 + [dict get $columns vdd]}]
    tap nsd nsc $vdd $y0 $y1

    # Draw the substrate tap
    set vss [expr {$x0 + [dict get $columns vss]}]
    tap psd psc $vss $y0 $y1
    return [list $vdd $vss]
}

# Draw a vertical tap strip with its metal1 bus
proc kearc::layout::tap {diffusion contact x y0 y1} {
    rect locali [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect $diffusion [expr {$x - 0.205}] [expr {$y0 + 0.18}] [expr {$x + 0.205}] [expr {$y1 - 0.18}]
    rect viali [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect metal1 [expr {$x - 0.145}] [expr {$y0 + 0.2}] [expr {$x + 0.145}] [expr {$y1 - 0.2}]
}

# Box of a leaf's top plate at its array position, in bank coordinates
proc kearc::layout::plate {origin pitch element} {
    set cell [dict get $element cell]
    lassign [kearc::tracks::port $cell TOP] px0 py0 px1 py1
    set x [expr {$origin + [dict get $element column] * $pitch}]
    set y [expr {[dict get $element row] * $pitch}]
    return [list [expr {$x + $px0}] [expr {$y + $py0}] [expr {$x + $px1}] [expr {$y + $py1}]]
}

# Join two top plates across the gap between them on metal4
proc kearc::layout::bridge {a b} {
    variable bridge
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set half [expr {$bridge / 2.0}]
    if {min($ay1, $by1) > max($ay0, $by0)} {
        set y [expr {(max($ay0, $by0) + min($ay1, $by1)) / 2.0}]
        rect metal4 [expr {min($ax1, $bx1)}] [expr {$y - $half}] [expr {max($ax0, $bx0)}] [expr {$y + $half}]
    } else {
        set x [expr {(max($ax0, $bx0) + min($ax1, $bx1)) / 2.0}]
        rect metal4 [expr {$x - $half}] [expr {min($ay1, $by1)}] [expr {$x + $half}] [expr {max($ay0, $by0)}]
    }
}

# Draw a vertical metal3 trunk over the span of the given ys
proc kearc::layout::trunk {x ys} {
    variable trunk
    set half [expr {$trunk / 2.0}]
    set y0 [expr {min([::tcl::mathfunc::min {*}$ys], [::tcl::mathfunc::max {*}$ys] - 1.0) - 0.3}]
    set y1 [expr {[::tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    return [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
}

# Build the capacitor bank NAME in Magic and save it as NAME.mag
proc kearc::layout::bank {params} {
    variable track
    variable trunk_pitch
    set name [dict get $params name]
    set plan [kearc::bank::plan $params]
    set pitch [dict get $plan pitch]
    set height [expr {[dict get $plan height] * $pitch}]
    set switches [dict get $plan switches]
    if {[file exists $name.mag]} {
        error "kearc bank: $name.mag already exists in [pwd]"
    }
    addpath [file join $kearc::root cells]
    fresh $name

    # Place the switch column, its buses and the trunks
    # The OUT bus runs over the substrate tap. The VG bus runs beside the
    # switches, next to the short trunks of the low bits, so that it faces no
    # long switch node.
    set n_vg 1
    set n_out 1
    dict for {bit entry} $switches {
        set n_vg [expr {max($n_vg, [dict get $entry n_vg])}]
        set n_out [expr {max($n_out, [dict get $entry n_out])}]
    }
    set columns [switch_columns $n_vg $n_out]
    set x_out [dict get $columns out_bus]
    set x_vg [expr {[dict get $columns end] + 1.0}]
    set x 0
    foreach bit {0 1 3 2 4 5 6} {
        set x_trunk($bit) [expr {$x_vg + 2.0 + $x * $trunk_pitch}]
        incr x
    }
    set origin [expr {$x_trunk(6) + 1.25}]

    # Stack the switch tiles, centred on the array
    set total 0.0
    foreach bit [dict get $plan tile_order] {
        set total [expr {$total + [tile_height [dict get $switches $bit f]]}]
    }
    set y [expr {max(0.2, ($height - $total) / 2.0)}]
    set lines [dict create]
    foreach bit [dict get $plan tile_order] {
        set entry [dict get $switches $bit]
        set spec [dict create w_vg [expr {[dict get $entry w_vg] / [dict get $entry n_vg]}] n_vg [dict get $entry n_vg] \
            w_out [expr {[dict get $entry w_out] / [dict get $entry n_out]}] n_out [dict get $entry n_out]]
        set tile [switch_tile 0 $y $spec $columns [list out $x_out vg $x_vg x $x_trunk($bit)]]
        dict set lines $bit $tile
        set y [dict get $tile top]
    }
    set top [expr {max($height, $y + 0.2)}]
    lassign [switch_supplies 0 0 $top $columns] x_vdd x_vss

    # Place the array
    foreach element [dict get $plan elements] {
        box values 0 0 0 0
        getcell [dict get $element cell] child 0 0 parent \
            [iu [expr {$origin + [dict get $element column] * $pitch}]] [iu [expr {[dict get $element row] * $pitch}]]
    }

    # Index the plates by position
    set plates [dict create]
    foreach element [dict get $plan elements] {
        dict set plates [dict get $element row],[dict get $element column] [plate $origin $pitch $element]
    }

    # Join the top plates of each net
    foreach joint [dict get $plan bridges] {
        lassign $joint r0 c0 r1 c1
        bridge [dict get $plates $r0,$c0] [dict get $plates $r1,$c1]
    }

    # Tie each dummy's top plate to the plane beside it
    set last [expr {[dict get $plan width] - 1}]
    foreach element [dict get $plan elements] {
        if {[dict get $element net] ne "OUT"} {
            continue
        }
        lassign [plate $origin $pitch $element] px0 py0 px1 py1
        set column [dict get $element column]
        set row [dict get $element row]
        set y [expr {($py0 + $py1) / 2.0}]
        if {$column == $last} {
            set x [expr {$origin + $column * $pitch}]
            rect metal4 [expr {$x - 0.165}] [expr {$y - 0.2}] $px0 [expr {$y + 0.2}]
        } else {
            set x [expr {$origin + ($column + 1) * $pitch}]
            rect metal4 $px1 [expr {$y - 0.2}] [expr {$x + 0.165}] [expr {$y + 0.2}]
        }
        square metal4 $x $y 0.33
        square via3 $x $y 0.32
    }

    # Run each row's exit through its gap to the margin
    set half [expr {$track / 2.0}]
    set reach [dict create]
    foreach exit [dict get $plan exits] {
        set net [dict get $exit net]
        set row [dict get $exit row]
        lassign [dict get $plates $row,[dict get $exit column]] px0 py0 px1 py1
        set y [expr {[dict get $exit gap] * $pitch}]
        if {[dict get $exit gap] == $row} {
            rect metal4 $px0 [expr {$y - $half}] [expr {$px0 + $track}] [expr {$py0 + 0.1}]
        } else {
            rect metal4 $px0 [expr {$py1 - 0.1}] [expr {$px0 + $track}] [expr {$y + $half}]
        }
        set x [expr {$net eq "VG" ? $x_vg : $x_trunk([::string range $net 1 end])}]
        rect metal4 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$px0 + $track}] [expr {$y + $half}]
        square metal4 $x $y 0.4
        square via3 $x $y 0.32
        dict lappend reach $net $y
    }

    # Tie the left dummy column to the OUT bus on metal4
    foreach row [list 0 [expr {[dict get $plan height] / 2}] [expr {[dict get $plan height] - 1}]] {
        lassign [dict get $plates $row,0] px0 py0 px1 py1
        set y [expr {($py0 + $py1) / 2.0}]
        rect metal4 [expr {$x_out - 0.3}] [expr {$y - 0.3}] [expr {$px0 + 0.5}] [expr {$y + 0.3}]
        square via3 $x_out $y 0.32
        dict lappend reach OUT $y
    }

    # Draw the trunks and buses
    dict for {bit tile} $lines {
        dict lappend reach X$bit [dict get $tile x]
        dict lappend reach VG [dict get $tile vg]
        dict lappend reach OUT [dict get $tile out]
    }
    foreach bit {0 1 2 3 4 5 6} {
        set box [trunk $x_trunk($bit) [dict get $reach X$bit]]
        tag X$bit metal3 {*}$box
    }
    set vg_box [trunk $x_vg [dict get $reach VG]]
    set out_box [trunk $x_out [dict get $reach OUT]]

    # Label the ports
    lassign $vg_box x0 y0 x1
    pin VG metal3 $x0 $y0 $x1 [expr {$y0 + 1.0}] 1
    lassign $out_box x0 y0 x1
    pin OUT metal3 $x0 $y0 $x1 [expr {$y0 + 1.0}] 2
    foreach bit {0 1 2 3 4 5 6} {
        set tile [dict get $lines $bit]
        set y_b [dict get $tile b]
        set y_bn [dict get $tile bn]
        pin B$bit metal2 0 [expr {$y_b - 0.18}] 0.5 [expr {$y_b + 0.18}] [expr {3 + $bit}]
        pin BN$bit metal2 0 [expr {$y_bn - 0.18}] 0.5 [expr {$y_bn + 0.18}] [expr {10 + $bit}]
    }
    pin VDD metal1 [expr {$x_vdd - 0.145}] [expr {$top - 1.2}] [expr {$x_vdd + 0.145}] [expr {$top - 0.2}] 17
    pin VSS metal1 [expr {$x_vss - 0.145}] [expr {$top - 1.2}] [expr {$x_vss + 0.145}] [expr {$top - 0.2}] 18

    set width [expr {$origin + [dict get $plan width] * $pitch}]
    property FIXED_BBOX "0 0 [iu $width] [iu $top]"
    save $name
    return [list $width $top]
}
