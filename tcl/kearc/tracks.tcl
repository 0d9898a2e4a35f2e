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

# Look up one device dimension
proc kearc::tracks::device {cell key} {
    variable devices
    if {![dict exists $devices $cell $key]} {
        error "kearc: no $key recorded for leaf cell $cell"
    }
    return [dict get $devices $cell $key]
}
