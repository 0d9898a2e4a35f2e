# Capacitor bank plan and schematic

source [file join [file dirname [info script]] common.tcl]

# Plan a bank of k units per LSB
proc plan_of {k n_fix} {
    kearc::bank::plan [dict create k $k n_fix $n_fix bits 7 name b]
}

# Count the elements of a plan by top plate net
proc nets {plan} {
    set counts [dict create]
    foreach element [dict get $plan elements] {
        dict incr counts [dict get $element net]
    }
    return [lsort -stride 2 -index 0 $counts]
}

# Return the nets whose elements do not all meet through bridges, and nets with no exit
# Dummies are skipped, since they reach OUT through the plane.
proc broken {plan} {
    set parent [dict create]
    set net_of [dict create]
    foreach element [dict get $plan elements] {
        set key [dict get $element row],[dict get $element column]
        dict set parent $key $key
        dict set net_of $key [dict get $element net]
    }
    proc root {name} {
        upvar parent parent
        while {[dict get $parent $name] ne $name} {
            set name [dict get $parent $name]
        }
        return $name
    }
    foreach joint [dict get $plan bridges] {
        lassign $joint r0 c0 r1 c1
        if {[dict get $net_of $r0,$c0] ne [dict get $net_of $r1,$c1]} {
            return "bridge $joint joins two nets"
        }
        dict set parent [root $r0,$c0] [root $r1,$c1]
    }
    set groups [dict create]
    dict for {key net} $net_of {
        if {$net ne "OUT"} {
            dict set groups $net [root $key] 1
        }
    }
    foreach exit [dict get $plan exits] {
        dict set groups [dict get $exit net] [root [dict get $exit row],[dict get $exit column]] 0
    }
    set problems {}
    dict for {net roots} $groups {
        dict for {root unreached} $roots {
            if {$unreached} {
                lappend problems "$net has a group with no exit"
            }
        }
    }
    return $problems
}

test bank-plan-units {units per bit, fixed units and remainder for k = 1, n_fix = 74} -body {
    nets [plan_of 1 74]
} -result {OUT 79 VG 20 X0 1 X1 2 X2 4 X3 8 X4 16 X5 32 X6 64}

test bank-plan-k2 {k = 2 doubles every bit and the fixed part} -body {
    set plan [plan_of 2 74]
    list [dict get $plan counts bit0] [dict get $plan counts bit6] [dict get $plan counts fixed] [dict get $plan counts remainder]
} -result {2 128 36 4}

test bank-plan-ring {the outer ring holds only dummies} -body {
    set plan [plan_of 1 74]
    set wrong 0
    foreach element [dict get $plan elements] {
        set row [dict get $element row]
        set column [dict get $element column]
        if {($row == 0 || $column == 0 || $row == [dict get $plan height] - 1 || $column == [dict get $plan width] - 1)
            && [dict get $element role] ne "dummy"} {
            incr wrong
        }
    }
    set wrong
} -result 0

test bank-plan-mirror {bits 4 to 6 sit symmetrically about the middle row line} -body {
    set plan [plan_of 1 74]
    set top [expr {[dict get $plan height] - 1}]
    set result {}
    foreach bit {4 5 6} {
        set rows {}
        foreach element [dict get $plan elements] {
            if {[dict get $element net] eq "X$bit"} {
                lappend rows [dict get $element row]
            }
        }
        set mirrored [lmap row $rows {expr {$top - $row}}]
        lappend result [expr {[lsort -integer $rows] eq [lsort -integer $mirrored]}]
    }
    set result
} -result {1 1 1}

test bank-plan-connected {every net meets in one group with an exit} -body {
    list [broken [plan_of 1 74]] [broken [plan_of 2 74]] [broken [plan_of 1 3]] [broken [plan_of 3 0]]
} -result {{} {} {} {}}

test bank-plan-gaps {no gap carries two exits} -body {
    set gaps [lmap exit [dict get [plan_of 1 74] exits] {dict get $exit gap}]
    expr {[llength $gaps] == [llength [lsort -unique $gaps]]}
} -result 1

test bank-plan-no-fixed {n_fix = 0 leaves no VG element and no VG exit} -body {
    set plan [plan_of 1 0]
    list [dict exists [nets $plan] VG] [lsearch -all -inline [lmap exit [dict get $plan exits] {dict get $exit net}] VG]
} -result {0 {}}

test bank-plan-fingers {switch fingers stay at 32 um or below and split on the grid} -body {
    set result {}
    foreach k {1 2 3} {
        dict for {bit entry} [dict get [plan_of $k 74] switches] {
            foreach kind {vg out} {
                set finger [expr {[dict get $entry w_$kind] / [dict get $entry n_$kind]}]
                if {$finger > 32.0 || abs($finger * 200 - round($finger * 200)) > 1e-6} {
                    lappend result "k $k bit $bit $kind $finger"
                }
            }
        }
    }
    set result
} -result {}

test bank-plan-vg-pairs {the VG switch has an even number of fingers for every bit and k} -body {
    set result {}
    foreach k {1 2 3} {
        dict for {bit entry} [dict get [plan_of $k 74] switches] {
            if {[dict get $entry n_vg] % 2} {
                lappend result "k $k bit $bit: [dict get $entry n_vg] fingers"
            }
        }
    }
    set result
} -result {}

test bank-fingers-step {a finger count in steps rounds up to the step and still splits on the grid} -body {
    list [kearc::bank::fingers 3.0 32.0 2] [kearc::bank::fingers 96.0 32.0 2] [kearc::bank::fingers 0.42 32.0 2] \
        [kearc::bank::fingers 96.0 32.0] [kearc::bank::fingers 64.005 32.0]
} -result {2 4 2 3 3}

test bank-fingers-odd {a width with no even split on the grid is refused} -body {
    kearc::bank::fingers 64.005 32.0 2
} -returnCodes error -match glob -result {*does not split into fingers in steps of 2*}

test bank-plan-bits {a bank of other than 7 bits is refused} -body {
    kearc::bank::plan {k 1 n_fix 74 bits 6 name b}
} -returnCodes error -match glob -result {*7 bits*}

test bank-schematic-ports {port order and first line} -body {
    set text [kearc::bank::schematic {k 1 n_fix 74 bits 7 name kearc_bank_k1}]
    list [lindex [split $text \n] 0] [regexp -inline -line {^\.subckt .*$} $text]
} -result {{* kearc_bank_k1, written by the kearc bank generator} {{.subckt kearc_bank_k1 VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS}}}

test bank-schematic-units {instances per plate net, without dummies} -body {
    set text [kearc::bank::schematic {k 1 n_fix 74 bits 7 name b}]
    set counts [dict create]
    foreach {- top cell} [regexp -all -inline -line {^X\S+ (\S+) OUT (kearc_cap_\w+)$} $text] {
        dict incr counts $top:$cell
    }
    lsort -stride 2 -index 0 $counts
} -result {VG:kearc_cap_fixed 18 VG:kearc_cap_unit 2 X0:kearc_cap_unit 1 X1:kearc_cap_unit 2 X2:kearc_cap_unit 4 X3:kearc_cap_unit 8 X4:kearc_cap_unit 16 X5:kearc_cap_unit 32 X6:kearc_cap_unit 64}

test bank-schematic-switches {one device per switch and bit, the VG switch in proportion, the CMOS pair minimum} -body {
    set text [kearc::bank::schematic {k 2 n_fix 74 bits 7 name b}]
    list [regexp -inline -line {^XMV6 .*$} $text] [regexp -inline -line {^XMN0 .*$} $text] \
        [regexp -inline -line {^XMP3 .*$} $text] [regexp -all -line {^XM} $text]
} -result {{{XMV6 X6 B6 VG VSS sky130_fd_pr__nfet_01v8 w=384 l=0.15}} {{XMN0 X0 BN0 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} {{XMP3 X3 B3 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15}} 21}

test bank-plan-pair {the CMOS pair is one minimum finger for every bit and k, the VG switch 3 um per unit} -body {
    set result {}
    foreach k {1 2 3} {
        dict for {bit entry} [dict get [plan_of $k 74] switches] {
            if {[dict get $entry w_out] != 0.42 || [dict get $entry n_out] != 1
                || [dict get $entry w_vg] != ($k << $bit) * 3.0} {
                lappend result "k $k bit $bit: $entry"
            }
        }
    }
    set result
} -result {}

test bank-schematic-no-m {no m= on any instance} -body {
    regexp {\mm=} [kearc::bank::schematic {k 3 n_fix 74 bits 7 name b}]
} -result 0

# Draw a bank in Magic in a scratch folder and return its .mag text
proc draw {params {leftover 0}} {
    set folder [kearc::run::folder tests-bank]
    set name [dict get $params name]
    if {$leftover} {
        close [open [file join $folder $name.mag] w]
    }
    try {
        kearc::run::magic $folder [list kearc::layout::bank $params]
        set handle [open [file join $folder $name.mag]]
        set text [read $handle]
        close $handle
        return $text
    } finally {
        file delete -force $folder
    }
}

test bank-layout-ports {the drawn bank labels its 18 ports in order on metal} -body {
    set text [draw {k 1 n_fix 74 bits 7 name test_bank_k1}]
    set ports {}
    foreach {- layer name index} [regexp -all -inline -line {^rlabel (\S+) [-0-9 ]+ (\S+)\nport (\d+)} $text] {
        lappend ports $index $name:$layer
    }
    join [dict values [lsort -integer -stride 2 -index 0 $ports]]
} -result {VG:metal3 OUT:metal3 B0:metal2 B1:metal2 B2:metal2 B3:metal2 B4:metal2 B5:metal2 B6:metal2 BN0:metal2 BN1:metal2 BN2:metal2 BN3:metal2 BN4:metal2 BN5:metal2 BN6:metal2 VDD:metal1 VSS:metal1}

test bank-layout-leaves {the drawn bank's subcells are the plan's leaf cells} -body {
    set text [draw {k 1 n_fix 3 bits 7 name test_bank_n3}]
    set counts [dict create]
    foreach {- cell} [regexp -all -inline -line {^use (\S+) } $text] {
        dict incr counts $cell
    }
    set units 0
    dict for {key count} [dict get [kearc::bank::plan {k 1 n_fix 3 bits 7 name b}] counts] {
        incr units $count
    }
    list $counts $units
} -result {{kearc_cap_unit 200} 200}

test bank-layout-leftover {a leftover layout in the run folder is refused} -body {
    catch {draw {k 1 n_fix 74 bits 7 name test_bank_left} 1} message
    regexp {already exists} $message
} -result 1

cleanupTests
