# Resistor string layout

namespace eval kearc::layout {}

namespace eval kearc::layout::resistor_string {
    # Metal2 tracks over the pad rows, in um
    variable track_width 0.32
    variable track_inset 0.3
}

# Draw the string as cell NAME in Magic and save NAME.mag
# This proc hides Tcl's string command inside kearc::layout, so the work is
# done in a namespace of its own.
proc kearc::layout::string {params} {
    kearc::layout::resistor_string::draw $params
}

# Format a length in um for Magic
proc kearc::layout::resistor_string::um {value} {
    return [format %.3fum $value]
}

# Set Magic's box from a list x0 y0 x1 y1 in um
proc kearc::layout::resistor_string::place_box {corners} {
    lassign $corners x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

# Mirror a box about half the cell height
proc kearc::layout::resistor_string::mirror {corners height} {
    lassign $corners x0 y0 x1 y1
    return [list $x0 [expr {$height - $y1}] $x1 [expr {$height - $y0}]]
}

# Move a box right by x
proc kearc::layout::resistor_string::shift {corners x} {
    lassign $corners x0 y0 x1 y1
    return [list [expr {$x0 + $x}] $y0 [expr {$x1 + $x}] $y1]
}

# Give the bottom or top pad of a placed unit
proc kearc::layout::resistor_string::pad {cell unit side} {
    set height [dict get $cell height]
    set a [dict get $cell ports A box]
    set b [dict get $cell ports B box]
    if {[dict get $unit flipped]} {
        set bottom [mirror $b $height]
        set top [mirror $a $height]
    } else {
        set bottom $a
        set top $b
    }
    set x [expr {[dict get $unit column] * [dict get $cell width]}]
    return [shift [expr {$side eq "top" ? $top : $bottom}] $x]
}

# Paint a metal2 track across the string with vias down to pads
proc kearc::layout::resistor_string::track {port corners pads} {
    variable track_width
    lassign $corners x0 y0 x1 y1
    place_box $corners
    paint metal2
    foreach pad $pads {
        lassign $pad px0 py0 px1 py1
        set middle [expr {($px0 + $px1) / 2.0}]
        set half [expr {$track_width / 2.0}]
        if {$y0 < $py0 || $y1 > $py1} {
            error "kearc string: track $port leaves the pad at $pad"
        }
        place_box [list [expr {$middle - $half}] $y0 [expr {$middle + $half}] $y1]
        paint via1
    }
    place_box $corners
    label $port c metal2
}

# Build the whole string
proc kearc::layout::resistor_string::draw {params} {
    variable track_width
    variable track_inset
    set name [dict get $params name]
    set plan [kearc::string::plan $params]
    set cell [dict get $kearc::tracks::cells kearc_res_unit]
    set pitch [dict get $cell width]
    set height [dict get $cell height]
    set width [expr {[dict get $plan columns] * $pitch}]
    set units [dict get $plan units]

    # Start an empty cell
    if {[file exists $name.mag]} {
        error "kearc string: $name.mag already exists in [pwd]"
    }
    load $name
    addpath [file join $kearc::root cells]

    # Place the units, every odd one of a chain upside down
    foreach unit $units {
        set x [expr {[dict get $unit column] * $pitch}]
        box values [um $x] [um 0] [um $x] [um 0]
        getcell kearc_res_unit
        if {[dict get $unit flipped]} {
            upsidedown
        }
        identify [dict get $unit instance]
    }
    select clear

    # Join neighbours of a chain on metal1 between their pads
    foreach unit $units next [lrange $units 1 end] {
        set side [dict get $unit join]
        if {$side eq ""} {
            continue
        }
        lassign [pad $cell $unit $side] -> left_y0 left_x1 left_y1
        lassign [pad $cell $next $side] right_x0 right_y0 -> right_y1
        set y0 [expr {max($left_y0, $right_y0)}]
        set y1 [expr {min($left_y1, $right_y1)}]
        if {$y1 <= $y0} {
            error "kearc string: pads of [dict get $unit instance] and [dict get $next instance] do not face each other"
        }
        place_box [list $left_x1 $y0 $right_x0 $y1]
        paint metal1
    }

    # Collect the pads where the chains start and end
    set starts {}
    set ends {}
    set last [dict get $plan end]
    foreach unit $units {
        if {[dict get $unit a] eq "A"} {
            lappend starts [pad $cell $unit bottom]
        }
        if {[dict get $unit b] eq "B"} {
            lappend ends [pad $cell $unit $last]
        }
    }

    # Run A near the outer edge of the bottom pads, B near the outer edge of
    # the top pads, or near the inner edge of the bottom pads for even n
    lassign [lindex $starts 0] -> pad_y0 -> pad_y1
    set a_y0 [expr {$pad_y0 + $track_inset}]
    set a_track [list 0 $a_y0 $width [expr {$a_y0 + $track_width}]]
    if {$last eq "top"} {
        lassign [lindex $ends 0] -> end_y0 -> end_y1
        set b_y1 [expr {$end_y1 - $track_inset}]
    } else {
        set b_y1 [expr {$pad_y1 - $track_inset}]
    }
    set b_track [list 0 [expr {$b_y1 - $track_width}] $width $b_y1]
    if {$last eq "bottom" && [lindex $b_track 1] - [lindex $a_track 3] < 0.14} {
        error "kearc string: tracks A and B are closer than metal2 spacing"
    }
    track A $a_track $starts
    port make 1
    track B $b_track $ends
    port make 2

    # Cover both VSS rails in this cell and label them
    set rail [dict get $cell ports VSS box]
    foreach corners [list $rail [mirror $rail $height]] {
        lassign $corners -> y0 -> y1
        place_box [list 0 $y0 $width $y1]
        paint metal1
        label VSS c metal1
        port make 3
        port use ground
    }

    property kearc_generator "kearc string n=[dict get $plan n] p=[dict get $plan p]"
    select clear
    save $name
}
