# Pad probe cells

set here [file dirname [file normalize [info script]]]
set cells [file normalize [file join $here .. .. .. cells]]

# Set the box in microns
proc box_um {x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
}

# Start a cell afresh
# Delete the old file first, since load would reopen it and paint over it.
proc start_cell {path} {
    file delete $path.mag
    load $path -silent
}

# Label a port over a box
proc port_label {name layer index x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Copy the unit as the generator draws it
puts "pad probe: probe_pad_4p0 from kearc_cap_unit"
load [file join $cells kearc_cap_unit]
save [file join $here probe_pad_4p0]

# Draw the unit with its pad cut to a smaller square
# The capm stays 4.4 um square and the metal4 pad overhangs its contact by
# 5 nm on every side, as in the unit.
foreach {name contact} {probe_pad_3p0 3.0 probe_pad_2p0 2.0 probe_pad_1p0 1.0} {
    puts "pad probe: $name, pad contact $contact um"
    start_cell [file join $here $name]
    set low [expr {(5.24 - $contact) / 2}]
    set high [expr {$low + $contact}]

    box_um 0 0 5.24 5.24
    paint metal3
    box_um 0.42 0.42 4.82 4.82
    paint mimcap
    box_um $low $low $high $high
    paint mimcapcontact
    box_um [expr {$low - 0.005}] [expr {$low - 0.005}] [expr {$high + 0.005}] [expr {$high + 0.005}]
    paint metal4

    port_label TOP metal4 1 [expr {$low - 0.005}] [expr {$low - 0.005}] [expr {$high + 0.005}] [expr {$high + 0.005}]
    port_label BOT metal3 2 0 0 5.24 5.24
    save [file join $here $name]
}

# Draw the unit's pad and plate with no capm
puts "pad probe: probe_pad_plain, metal4 pad over metal3"
start_cell [file join $here probe_pad_plain]
box_um 0 0 5.24 5.24
paint metal3
box_um 0.615 0.615 4.625 4.625
paint metal4
port_label TOP metal4 1 0.615 0.615 4.625 4.625
port_label BOT metal3 2 0 0 5.24 5.24
save [file join $here probe_pad_plain]

puts "pad probe: done"
quit -noprompt
