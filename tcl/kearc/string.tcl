# Resistor string plan and schematic

namespace eval kearc::string {}

# Place the units of a string, one column each
# Chain c holds columns c*n to c*n+n-1. Every odd unit of a chain is turned
# upside down, so each unit runs from A to B along the chain and neighbours
# join at the top after an even unit and at the bottom after an odd one.
proc kearc::string::plan {params} {
    set n [dict get $params n]
    set p [dict get $params p]

    set units {}
    for {set chain 0} {$chain < $p} {incr chain} {
        for {set position 0} {$position < $n} {incr position} {
            set a [expr {$position == 0 ? "A" : "n${chain}_$position"}]
            set b [expr {$position == $n - 1 ? "B" : "n${chain}_[expr {$position + 1}]"}]
            lappend units [dict create \
                instance x${chain}_$position \
                column [expr {$chain * $n + $position}] \
                position $position \
                flipped [expr {$position % 2}] \
                a $a b $b \
                join [expr {$position == $n - 1 ? "" : $position % 2 ? "bottom" : "top"}]]
        }
    }

    # Find where the chains end
    set last [expr {$n % 2 ? "top" : "bottom"}]
    return [dict create n $n p $p columns [expr {$n * $p}] units $units end $last]
}

# Write the string as a SPICE subcircuit of unit instances
proc kearc::string::schematic {params} {
    set name [dict get $params name]
    set plan [plan $params]
    set lines [list \
        "* $name, written by the kearc string generator" \
        "* [dict get $plan n] series by [dict get $plan p] parallel kearc_res_unit" \
        "" \
        ".subckt $name A B VSS"]
    foreach unit [dict get $plan units] {
        lappend lines "[dict get $unit instance] [dict get $unit a] [dict get $unit b] VSS kearc_res_unit"
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}
