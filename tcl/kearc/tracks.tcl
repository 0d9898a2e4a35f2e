# Leaf cell table

namespace eval kearc::tracks {
    # Device geometry of the leaf cells in um
    variable devices {
        kearc_res_unit {w 1.41 l 5.4}
        kearc_cap_unit {side 4.4}
        kearc_cap_fixed {side 8.95}
    }

    # Size and ports of each leaf cell, filled in as the cells are drawn
    variable cells {}
}

# Unit resistor
# The cell is symmetric top to bottom. B is A mirrored about half the height,
# and a second VSS rail lies at the top, mirrored in the same way.
dict set kearc::tracks::cells kearc_res_unit {
    width 1.89 height 11.11
    ports {
        A   {layer metal1 box {0.29 0.805 1.6 2.91}}
        B   {layer metal1 box {0.29 8.2 1.6 10.305}}
        VSS {layer metal1 box {0 0.095 1.89 0.325}}
    }
}

# Look up one device dimension
proc kearc::tracks::device {cell key} {
    variable devices
    if {![dict exists $devices $cell $key]} {
        error "kearc: no $key recorded for leaf cell $cell"
    }
    return [dict get $devices $cell $key]
}

# Unit MiM capacitor
# The metal3 bottom plate fills the cell, so abutted units form one plane.
dict set kearc::tracks::cells kearc_cap_unit {
    width 5.24 height 5.24
    ports {
        TOP {layer metal4 box {0.615 0.615 4.625 4.625}}
        BOT {layer metal3 box {0 0 5.24 5.24}}
    }
}

# Fixed MiM capacitor of four unit values, on two by two unit pitches
dict set kearc::tracks::cells kearc_cap_fixed {
    width 10.48 height 10.48
    ports {
        TOP {layer metal4 box {0.96 0.96 9.52 9.52}}
        BOT {layer metal3 box {0 0 10.48 10.48}}
    }
}

# Switched unit: a unit MiM capacitor with its three switches
dict set kearc::tracks::cells kearc_cap_switched {
    width 14.45 height 5.24
    ports {
        VG  {layer metal3 box {6.36 0.97 6.86 2.72}}
        OUT {layer metal3 box {8.56 0 9.41 5.24}}
        B   {layer metal2 box {0 3.16 0.5 3.52}}
        BN  {layer metal2 box {0 3.7 0.5 4.06}}
        VDD {layer metal1 box {0.355 4.24 0.645 5.04}}
        VSS {layer metal1 box {2.705 4.24 2.995 5.04}}
    }
}

# Pitch of the capacitor array in um
proc kearc::tracks::pitch {} {
    variable cells
    return [dict get $cells kearc_cap_unit width]
}

# Box of one port of a leaf cell in um
proc kearc::tracks::port {cell name} {
    variable cells
    if {![dict exists $cells $cell ports $name]} {
        error "kearc: leaf cell $cell has no port $name in the track table"
    }
    return [dict get $cells $cell ports $name box]
}
