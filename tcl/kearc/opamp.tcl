# Op-amp sizing

namespace eval kearc::opamp {
    variable cell kearc_opamp
    variable ports {INP INN OUTP OUTN FOLDP FOLDN VOCM IBTAIL IBFOLD IBCM IBCAS VDD VSS}

    # Devices of each role, with the gm/ID each is sized at
    # The input length and the gm/ID of the input pair, the tail and the loads
    # come from the specification. The folding sources and the loads run long
    # and at low gm/ID, since their noise reaches the input through the pair's
    # gm and the band starts at 1 kHz, where flicker noise rules. Loads of
    # L 2.0 um would cut the op-amps' noise by another 2 %, but their gates
    # leave the common-mode loop some 30 degrees of phase margin.
    variable roles {
        input    {device pfet_01v8 gm_id 15.0}
        input_cascode {device pfet_01v8 length 0.25 gm_id 12.0}
        tail     {device pfet_01v8 length 0.5 gm_id 16.0}
        fold     {device nfet_01v8 length 2.0 gm_id 8.0}
        ncascode {device nfet_01v8 length 0.5 gm_id 14.0}
        pcascode {device pfet_01v8 length 0.5 gm_id 12.0}
        load     {device pfet_01v8 length 1.0 gm_id 10.0}
        error    {device nfet_01v8 length 0.5 gm_id 16.0}
    }
    variable spec_roles {input input_gm_id tail tail_gm_id load load_gm_id}
    variable prefix sky130_fd_pr__
    variable finger 5.0
    variable diffusion_length 0.29

    # Ratios of the bias mirrors
    # The tail carries tail_ratio reference currents. Each load carries
    # mirror_ratio times its common-mode diode's current, and the error
    # amplifier's tail twice the IBCM current.
    variable tail_ratio 24
    variable mirror_ratio 16
    variable error_ratio 2

    # Cascode bias current of every instance at tt, in A
    # Each cascode gate is a replica of its cascode at the same current
    # density, raised by this current through unit resistors. The constant-gm
    # bias holds that drop over the corners.
    variable cascode_bias 5e-6

    # Signal and headroom
    variable swing 0.4
    variable margin 0.1
    variable headroom_reserve 0.15
    variable leg_cascode_vdsat 0.1

    # The cascode of each side keeps peak_margin more current than the peak
    # signal current it swings, and never less than cascode_floor. The peak
    # is measured in a two-tone run of each section, since the sum of the
    # resistor currents at the swing reads 1.4 to 2.2 times too high.
    variable peak_margin 0.2
    variable cascode_floor 10e-6
    variable fold_floor 5e-6

    # Sense resistors of the common-mode loop, against the smallest load
    variable sense_factor 20

    # A MiM capacitor across each sense chain puts a zero below the
    # common-mode loop's crossing, since the error amplifier's diode and the
    # load gates leave a pole there. Loads of L 1.0 um at gm/ID 5 bring that
    # pole down, and the zero sits at 12 MHz, where the loop's phase margin
    # peaks (59.7 degrees over three corners, 52.8 at 25 MHz, 45.9 at 40 MHz).
    variable sense_zero 12e6

    # Budgets that set the requirements
    variable q_budget 0.01
    variable tracking 0.08
    variable gm_spread 0.15
    variable boltzmann 1.380649e-23

    # Corners
    variable extremes {ss_rc_high_cold ff_rc_low_hot}
    variable headroom_corners {ss_rc_low_cold ss_rc_high_cold}
    variable limits signoff/lpf5.limits.toml
    variable output build/spice
}

# Load a table or fail naming the length that was not swept
proc kearc::opamp::table {key device length {kind saturation}} {
    set about [dict get $kearc::gmid::devices $device]
    set swept [dict get $about lengths]
    if {[lsearch -real $swept $length] < 0} {
        kearc::fail "kearc opamp: $key $length um was not swept for $device, which has L [join $swept {, }] um"
    }
    set path [kearc::gmid::table_path $device $length $kind]
    if {![file readable $path]} {
        kearc::fail "kearc opamp: $path is missing, run bin/kearc gmid first"
    }
    return [kearc::gmid::read_table $path $kind]
}

# Read every table the sizing needs
proc kearc::opamp::tables {spec} {
    set result [dict create]
    dict for {role about} [roles $spec] {
        set length [expr {$role eq "input" ? [dict get $spec input_length] : [dict get $about length]}]
        set key [expr {$role eq "input" ? "input_length" : "the $role length"}]

        # Take the input devices at their own drain level, below the input cascodes
        set kind [expr {$role eq "input" ? "pair" : "saturation"}]
        dict set result $role [table $key [dict get $about device] $length $kind]
    }
    set device [dict get $spec leg_device]
    set length [dict get $spec leg_length]
    if {[lsearch -real [dict get $kearc::gmid::devices $device lengths] $length] < 0} {
        kearc::fail "kearc opamp: leg_length $length um was not swept for $device, which has L\
            [join [dict get $kearc::gmid::devices $device lengths] {, }] um"
    }
    if {![file readable [kearc::gmid::table_path $device $length triode]]} {
        kearc::fail "kearc opamp: [kearc::gmid::table_path $device $length triode] is missing, run bin/kearc gmid first"
    }
    dict set result leg [kearc::gmid::load_triode $device $length]
    return $result
}

# Roles of a specification, with its own gm/ID of the pair, tail and loads
proc kearc::opamp::roles {spec} {
    variable roles
    variable spec_roles
    set result $roles
    dict for {role key} $spec_roles {
        if {[dict exists $spec $key]} {
            dict set result $role gm_id [dict get $spec $key]
        }
    }
    return $result
}

# Strong side of a table at a corner, as {lowest_vgs least_gm_id peak_gm_id}
# A short pfet peaks in gm/ID in moderate inversion and dips below the peak
# before it rises again in weak inversion, so one gm/ID can have three
# densities. The strong side runs down from the highest gate voltage to the
# first peak, where each gm/ID has one density.
proc kearc::opamp::strong_side {rows corner} {
    set points {}
    foreach row $rows {
        if {[dict get $row corner] eq $corner} {
            lappend points [list [dict get $row vgs] [dict get $row gm_id]]
        }
    }
    if {[llength $points] < 2} {
        kearc::fail "kearc opamp: [dict get [lindex $rows 0] table] has no rows at $corner"
    }
    set points [lsort -real -decreasing -index 0 $points]
    lassign [lindex $points 0] lowest least
    set peak $least
    foreach point [lrange $points 1 end] {
        lassign $point vgs gm_id
        if {$gm_id < $peak} {
            break
        }
        set lowest $vgs
        set peak $gm_id
    }
    return [list $lowest $least $peak]
}

# Current density of a role's device at a gm/ID and corner, in A/um
proc kearc::opamp::density {tables role corner gm_id} {
    set rows [dict get $tables $role]
    lassign [strong_side $rows $corner] lowest least peak
    if {![kearc::measure::number $gm_id] || $gm_id < $least || $gm_id > $peak} {
        kearc::fail [format "kearc opamp: the %s's gm/ID %s lies outside what %s serves at %s, %.2f to %.2f on its strong side" \
            [string map {_ " "} $role] $gm_id [dict get [lindex $rows 0] table] $corner $least $peak]
    }
    return [kearc::gmid::interpolate $rows $corner gm_id $gm_id id_w [list vgs [list $lowest 99]]]
}

# Current density of a device at a corner that gives a gm per width, in A/um
proc kearc::opamp::gm_density {rows corner gm_w} {
    set points {}
    foreach row $rows {
        if {[dict get $row corner] eq $corner} {
            lappend points [dict create table "[dict get $row table] gm per width" corner $corner \
                gm_w [expr {[dict get $row gm_id] * [dict get $row id_w]}] id_w [dict get $row id_w]]
        }
    }
    return [kearc::gmid::interpolate $points $corner gm_w $gm_w id_w]
}

# Current density of the input devices at a corner, in A/um
# The constant-gm bias holds gm R, so at a corner of resistance factor r the
# input device sized at tt keeps its width and runs at the density that gives
# gm / r.
proc kearc::opamp::pair_density {tables roles corner r} {
    set gm_id [dict get $roles input gm_id]
    set id_w [density $tables input tt $gm_id]
    return [gm_density [dict get $tables input] $corner [expr {$gm_id * $id_w / $r}]]
}

# Read a column of a role's table at a current density
proc kearc::opamp::at_density {tables role corner id_w key} {
    return [kearc::gmid::interpolate [dict get $tables $role] $corner id_w $id_w $key]
}

# Design, kit and corners of a specification
proc kearc::opamp::setting {path} {
    variable limits
    set spec [kearc::spec::read $path]
    set kit [kearc::kit::parameters]
    set range [kearc::range::compute $spec $kit]
    set options [dict create base_pf [dict get $range base_pf] k [dict get $spec cap_k] \
        vicm [dict get $spec vicm] legs [dict get $spec legs]]
    set design [kearc::values::design $spec $options [dict get $range unit_ohm] [dict get $range n_nom]]
    set corners [kearc::measure::corners [kearc::slurp [file join $kearc::root $limits]]]
    return [dict create path $path spec $spec kit $kit range $range design $design corners $corners roles [roles $spec]]
}

# Resistors of a design that an op-amp's outputs drive, one half
proc kearc::opamp::driven {design name} {
    set names [dict get $design names]
    set index [lsearch -exact $names $name]
    lassign [kearc::values::outputs $names $index] op on
    set result {}
    foreach resistor [dict get $design resistors] {
        foreach end [dict get $resistor ends] {
            if {[lindex $end 0] eq $op} {
                set local [expr {[lindex $end 1] in [list ${name}_xn ${name}_xp]}]
                foreach part [dict get $resistor strings] {
                    lappend result [dict create name [dict get $resistor name] ohms [dict get $part ohms] \
                        to [lindex $end 1] local $local]
                }
            }
        }
    }
    return $result
}

# Resistors into an op-amp's summing node, one half
proc kearc::opamp::inputs {design name} {
    set result {}
    foreach resistor [dict get $design resistors] {
        foreach end [dict get $resistor ends] {
            if {[lindex $end 1] eq "${name}_xn"} {
                foreach part [dict get $resistor strings] {
                    lappend result [dict create name [dict get $resistor name] ohms [dict get $part ohms] from [lindex $end 0]]
                }
            }
        }
    }
    return $result
}

# Side of the folding node that a leg joins, p under OUTP or n under OUTN
proc kearc::opamp::leg_side {design leg} {
    set names [dict get $design names]
    set opamp [dict get $leg opamp]
    lassign [kearc::values::outputs $names [lsearch -exact $names $opamp]] op on
    set serves [dict get $leg serves]
    if {$serves eq $op} {
        return p
    }
    if {$serves eq $on} {
        return n
    }
    kearc::fail "kearc opamp: a leg of $opamp serves $serves, which is no output of $opamp"
}

# Conductance sum of a list of resistor parts
proc kearc::opamp::conductance {parts {filter {}}} {
    set sum 0.0
    foreach part $parts {
        set keep 1
        dict for {key value} $filter {
            if {[dict get $part $key] != $value} {
                set keep 0
            }
        }
        if {$keep} {
            set sum [expr {$sum + 1.0 / [dict get $part ohms]}]
        }
    }
    return $sum
}

# Every corner and mode the sizing looks at, as corner/mode words
proc kearc::opamp::cases {corners} {
    set result {}
    foreach corner [dict keys $corners] {
        lappend result $corner/sim
        if {[dict get $corners $corner temp] != 27} {
            lappend result $corner/physical
        }
    }
    return $result
}

# Factors of one corner and mode against tt
# r scales every resistor, legs the leg current at a fixed conductance, and
# tail the constant-gm currents.
proc kearc::opamp::factors {setting tables case} {
    lassign [split $case /] corner mode
    set spec [dict get $setting spec]
    set r [kearc::study::resistor_factor [dict get $setting kit] [dict get $setting corners] $corner $mode]
    set filter [list vds [dict get $spec leg_vds]]
    set vocm [dict get $spec vocm]
    set id_gm [kearc::gmid::interpolate [dict get $tables leg] $corner vgs $vocm id_gm $filter]
    set id_gm_tt [kearc::gmid::interpolate [dict get $tables leg] tt vgs $vocm id_gm $filter]
    set roles [dict get $setting roles]
    set tail [expr {[pair_density $tables $roles $corner $r] / [pair_density $tables $roles tt 1.0]}]
    return [dict create r $r legs [expr {$id_gm / $id_gm_tt / $r}] tail $tail id_gm $id_gm]
}

# Input gm of each op-amp at tt, as a dict
# input_gm gives one gm for every op-amp or one for each, in the order of
# the design's integrators.
proc kearc::opamp::input_gms {spec names} {
    set values [split [dict get $spec input_gm] ,]
    if {[llength $values] == 1} {
        set values [lrepeat [llength $names] [lindex $values 0]]
    }
    if {[llength $values] != [llength $names]} {
        kearc::fail "kearc opamp: input_gm gives [llength $values] values, but [dict get $spec name] has\
            [llength $names] op-amps ([join $names {, }]), so it takes one value or one for each"
    }
    set result [dict create]
    foreach name $names value $values {
        dict set result $name $value
    }
    return $result
}

# Resistor-current estimate of each op-amp's peak output current at tt, one side
# The output carries the input resistors' current, through the capacitor,
# and the current of the resistors it drives into other summing nodes, each
# at the whole swing. A local feedback resistor's current returns through
# the capacitor, so it does not count.
proc kearc::opamp::estimate {design} {
    variable swing
    set result [dict create]
    foreach name [dict get $design names] {
        set driven [driven $design $name]
        set load [expr {[conductance [inputs $design $name]] + [conductance $driven] - [conductance $driven {local 1}]}]
        dict set result $name [expr {$swing * $load}]
    }
    return $result
}

# Peak cascode currents of a specification's op-amps at tt, one side
# source is measured, for the two-tone runs in the peaks file beside the
# specification, or estimate, for the resistor currents that the two-tone
# bench itself sizes its op-amps with.
proc kearc::opamp::peaks {setting source} {
    switch -- $source {
        estimate {
            return [estimate [dict get $setting design]]
        }
        measured {
            set path [file rootname [dict get $setting path]].peaks
            return [kearc::tones::read_peaks $path [dict get $setting design]]
        }
    }
    kearc::fail "kearc opamp: peaks come from measured or estimate, not '$source'"
}

# Requirements and currents of each op-amp of a design
proc kearc::opamp::instances {setting tables peaks} {
    variable peak_margin
    variable cascode_floor
    variable fold_floor
    set spec [dict get $setting spec]
    set design [dict get $setting design]
    set range [dict get $setting range]
    set vocm [dict get $spec vocm]
    set vicm [dict get $spec vicm]
    set names [dict get $design names]
    set gms [input_gms $spec $names]
    set gm_id [dict get $setting roles input gm_id]
    set legs [kearc::study::leg_conductance $design]
    set cases [cases [dict get $setting corners]]
    set factors [dict create]
    foreach case $cases {
        dict set factors $case [factors $setting $tables $case]
    }
    set result [dict create]
    foreach name $names capacitance [dict get $design capacitances] {
        if {![dict exists $peaks $name]} {
            kearc::fail "kearc opamp: no peak current for $name"
        }
        set driven [driven $design $name]
        set inputs [inputs $design $name]
        set g_legs [dict get $legs $name]
        set g_driven [conductance $driven]
        set g_local [conductance $driven {local 1}]
        set g_inputs [conductance $inputs]
        set out_dc 0.0
        foreach part $driven {
            set out_dc [expr {$out_dc + ($vocm - $vicm) / [dict get $part ohms]}]
        }
        set id_gm [kearc::gmid::interpolate [dict get $tables leg] tt vgs $vocm id_gm [list vds [dict get $spec leg_vds]]]
        set leg_dc [expr {$g_legs * $id_gm}]
        set peak [dict get $peaks $name]
        set gm [dict get $gms $name]
        set tail [expr {2 * $gm / $gm_id}]

        # Size the folding source at the case that leaves its cascode least
        # The folding source follows the replica current, 1/R, so at a case of
        # resistance factor r it carries fold / r. Its cascode carries that
        # and the legs' current less half the tail, which must exceed the
        # peak with its margin.
        set fold $fold_floor
        set binds "the floor"
        foreach case $cases {
            set f [dict get $factors $case]
            set r [dict get $f r]
            set need [expr {max($cascode_floor, (1 + $peak_margin) * $peak / $r)}]
            set want [expr {$r * ($need + [dict get $f tail] * $tail / 2 - [dict get $f legs] * $leg_dc)}]
            if {$want > $fold} {
                set fold $want
                set binds $case
            }
        }
        set table [dict create]
        foreach case $cases {
            set f [dict get $factors $case]
            set r [dict get $f r]
            set leg [expr {[dict get $f legs] * $leg_dc}]
            set cascode [expr {$fold / $r + $leg - [dict get $f tail] * $tail / 2}]
            set load [expr {$cascode + $out_dc / $r}]
            dict set table $case [dict merge $f [dict create leg $leg fold [expr {$fold / $r}] cascode $cascode \
                load $load out_dc [expr {$out_dc / $r}] peak [expr {$peak / $r}]]]
        }
        dict set result $name [dict create capacitance $capacitance top [expr {$capacitance * [dict get $range span_hi]}] \
            g_legs $g_legs g_driven $g_driven g_local $g_local g_inputs $g_inputs driven $driven inputs $inputs \
            out_dc $out_dc leg_dc $leg_dc peak $peak gm $gm tail $tail fold $fold fold_binds $binds corners $table]
    }
    return $result
}

# Round a width up to whole fingers of a role, as W and nf
proc kearc::opamp::fingers {width {finger 5.0} {multiple 1}} {
    set nf [expr {int(ceil($width / $finger / $multiple - 1e-9)) * $multiple}]
    set nf [expr {max($nf, $multiple)}]
    return [list [expr {$nf * $finger}] $nf]
}

# Size every device from the instances
proc kearc::opamp::size {setting tables instances} {
    variable tail_ratio
    variable mirror_ratio
    variable error_ratio
    variable finger
    variable sense_factor
    variable sense_zero
    variable swing
    variable margin
    variable leg_cascode_vdsat
    variable cascode_bias
    set spec [dict get $setting spec]
    set roles [dict get $setting roles]
    set vdd [dict get $spec vdd]
    set vocm [dict get $spec vocm]

    # Find the largest current of each role over instances and corners
    set pairs [dict create]
    set tails {}
    dict for {name instance} $instances {
        lappend tails [list $name [dict get $instance tail]]
        dict for {case entry} [dict get $instance corners] {
            dict lappend pairs tail [list "$name at $case" [expr {[dict get $entry tail] * [dict get $instance tail]}]]
            dict lappend pairs fold [list "$name at $case" [dict get $entry fold]]
            dict lappend pairs cascode [list "$name at $case" [dict get $entry cascode]]
            dict lappend pairs load [list "$name at $case" [dict get $entry load]]
        }
    }
    foreach key {tail fold cascode load} {
        lassign [greatest [dict get $pairs $key] "$key current"] where($key) most($key)
    }
    lassign [greatest $tails "tail current"] tail_owner largest_tail
    set sizes [dict create]

    # Size the input pair at tt for the largest tail
    set density [density $tables input tt [dict get $roles input gm_id]]
    lassign [fingers [expr {$largest_tail / 2 / $density}] $finger 4] width nf
    dict set sizes input [dict create device pfet_01v8 w $width l [dict get $spec input_length] nf $nf \
        binds "$tail_owner at tt, gm/ID [dict get $roles input gm_id]"]

    # Size the input cascodes at tt, gates on VSS
    # Each cascode shields its input device's drain from the folding node, so
    # that the short input device's output conductance takes no share of the
    # legs' current. Its longer channel gives it a larger Vsg than the input
    # device, which holds its source above the folding node at ff and hot,
    # while the input device keeps the difference to vicm above saturation.
    set density [density $tables input_cascode tt [dict get $roles input_cascode gm_id]]
    lassign [fingers [expr {$largest_tail / 2 / $density}] $finger 4] width nf
    dict set sizes input_cascode [dict create device pfet_01v8 w $width l [dict get $roles input_cascode length] nf $nf \
        binds "$tail_owner at tt, gm/ID [dict get $roles input_cascode gm_id]"]

    # Size the tail at tt, in tail_ratio fingers of the reference's width
    set density [density $tables tail tt [dict get $roles tail gm_id]]
    set unit [expr {max(1.0, $largest_tail / $density / $tail_ratio)}]
    set unit [expr {ceil($unit * 4) / 4.0}]
    dict set sizes tail [dict create device pfet_01v8 w [expr {$unit * $tail_ratio}] l [dict get $roles tail length] \
        nf $tail_ratio binds "$tail_owner at tt, gm/ID [dict get $roles tail gm_id]"]
    dict set sizes reference [dict create device pfet_01v8 w $unit l [dict get $roles tail length] nf 1 binds "the tail"]

    # Size the folding sources at their largest current
    lassign [split [lindex [split $where(fold) " "] end] /] corner
    set density [density $tables fold $corner [dict get $roles fold gm_id]]
    lassign [fingers [expr {$most(fold) / $density}]] width nf
    dict set sizes fold [dict create device nfet_01v8 w $width l [dict get $roles fold length] nf $nf binds $where(fold)]
    dict set sizes fold_reference [dict create device nfet_01v8 w $finger l [dict get $roles fold length] nf 1 binds "the folding source"]

    # Size the cascodes and loads at their largest current
    foreach {role key} {ncascode cascode pcascode load load load} {
        lassign [split [lindex [split $where($key) " "] end] /] corner
        set density [density $tables $role $corner [dict get $roles $role gm_id]]
        if {$role eq "load"} {
            set unit [expr {max(1.0, ceil($most($key) / $density / $mirror_ratio * 4) / 4.0)}]
            dict set sizes load [dict create device pfet_01v8 w [expr {$unit * $mirror_ratio}] l [dict get $roles load length] \
                nf $mirror_ratio binds $where($key)]
            dict set sizes error_load [dict create device pfet_01v8 w $unit l [dict get $roles load length] nf 1 binds "the load"]
        } else {
            lassign [fingers [expr {$most($key) / $density}]] width nf
            dict set sizes $role [dict create device [dict get $roles $role device] w $width l [dict get $roles $role length] \
                nf $nf binds $where($key)]
        }
    }

    # Size the error amplifier for the largest IBCM
    set pairs {}
    dict for {name instance} $instances {
        dict for {case entry} [dict get $instance corners] {
            lappend pairs [list "$name at $case" [expr {[centre $instance] * [dict get $entry tail]}]]
        }
    }
    lassign [greatest $pairs "IBCM"] cm_where largest_cm
    lassign [split [lindex [split $cm_where " "] end] /] corner
    set density [density $tables error $corner [dict get $roles error gm_id]]
    lassign [fingers [expr {$largest_cm * $error_ratio / 2 / $density}]] width nf
    dict set sizes error_pair [dict create device nfet_01v8 w $width l [dict get $roles error length] nf $nf binds $cm_where]
    set density [density $tables error $corner [dict get $roles fold gm_id]]
    set unit [expr {max(1.0, ceil($largest_cm / $density * 4) / 4.0)}]
    dict set sizes cm_reference [dict create device nfet_01v8 w $unit l [dict get $roles error length] nf 1 binds $cm_where]
    dict set sizes error_tail [dict create device nfet_01v8 w [expr {$unit * $error_ratio}] l [dict get $roles error length] \
        nf $error_ratio binds "IBCM times $error_ratio"]

    # Set the cascode gates from replicas on IBCAS
    # The folding node sits midway between the leg's reserve and what the
    # output swing leaves, and each load keeps margin above saturation, both
    # for the instance with the largest cascode current at tt.
    set pairs {}
    dict for {name instance} $instances {
        lappend pairs [list $name [dict get $instance corners tt/sim cascode]]
    }
    set owner_name [lindex [greatest $pairs "cascode current"] 0]
    set entry [dict get $instances $owner_name corners tt/sim]
    set r_unit [dict get $setting range unit_ohm]
    set id_w [expr {[dict get $entry cascode] / [dict get $sizes ncascode w]}]
    set vdsat_n [at_density $tables ncascode tt $id_w vdsat]
    set low [expr {[dict get $spec leg_vds] + $leg_cascode_vdsat}]
    set high [expr {$vocm - $swing - $vdsat_n}]
    set fold_units [expr {max(1, round(($low + $high) / 2 / ($cascode_bias * $r_unit)))}]
    set bias_current [expr {($low + $high) / 2 / ($fold_units * $r_unit)}]
    set fold_level [expr {$bias_current * $fold_units * $r_unit}]
    set width [expr {max(0.42, round([dict get $sizes ncascode w] * $bias_current / [dict get $entry cascode] * 100) / 100.0)}]
    dict set sizes ncascode_diode [dict create device nfet_01v8 w $width l [dict get $roles ncascode length] nf 1 \
        binds "the nfet cascode's density in $owner_name"]

    set id_w [expr {[dict get $entry load] / [dict get $sizes load w]}]
    set vdsat_l [at_density $tables load tt $id_w vdsat]
    set load_units [expr {max(1, round(($vdsat_l + $margin) / ($bias_current * $r_unit)))}]
    set width [expr {max(0.42, round([dict get $sizes pcascode w] * $bias_current / [dict get $entry load] * 100) / 100.0)}]
    dict set sizes pcascode_diode [dict create device pfet_01v8 w $width l [dict get $roles pcascode length] nf 1 \
        binds "the pfet cascode's density in $owner_name"]
    set density [density $tables fold tt [dict get $roles fold gm_id]]
    set unit [expr {max(1.0, ceil($bias_current / $density * 4) / 4.0)}]
    dict set sizes cascode_reference [dict create device nfet_01v8 w $unit l [dict get $roles fold length] nf 1 binds "IBCAS"]
    dict set sizes pbias_sink [dict create device nfet_01v8 w $unit l [dict get $roles fold length] nf 1 binds "IBCAS"]
    set density [density $tables load tt [dict get $roles load gm_id]]
    set unit [expr {max(1.0, ceil($bias_current / $density * 4) / 4.0)}]
    dict set sizes pbias_mirror [dict create device pfet_01v8 w $unit l [dict get $roles load length] nf 1 binds "IBCAS"]
    dict set sizes ncascode_source [dict create device pfet_01v8 w $unit l [dict get $roles load length] nf 1 binds "IBCAS"]

    # Count the sense resistor units
    set smallest Inf
    dict for {name instance} $instances {
        foreach part [dict get $instance driven] {
            set smallest [expr {min($smallest, [dict get $part ohms])}]
        }
    }
    set r_unit [dict get $setting range unit_ohm]
    set units [expr {int(ceil($sense_factor * $smallest / $r_unit - 1e-9))}]

    # Size the sense capacitors for the zero
    set per_area [expr {[dict get $setting range unit_ff] / 4.4 / 4.4}]
    set farads [expr {1.0 / (2 * acos(-1) * $sense_zero * $units * $r_unit)}]
    set side [expr {ceil(sqrt($farads * 1e15 / $per_area) * 10) / 10.0}]
    return [dict create sizes $sizes sense_units $units smallest $smallest fold_level $fold_level tail_owner $tail_owner \
        fold_units $fold_units load_units $load_units cascode_bias $bias_current load_drop [expr {$bias_current * $load_units * $r_unit}] \
        sense_side $side]
}

# Bias currents of an instance at a corner and mode, in A
# IBTAIL follows the constant-gm bias, and IBFOLD the replica current, which
# follows 1/R. IBCM follows the constant-gm bias too, and balances the error
# amplifier's pair on the instance's load current at tt.
# IBCAS follows 1/R, a fixed voltage over unit resistors, so that its drop
# across the cascode bias resistors holds over the corners. It takes the
# simulated resistance even in the physical mode, since the kit's resistors
# inside the op-amp keep their simulated value there too.
proc kearc::opamp::bias {sized instance case} {
    variable tail_ratio
    lassign [split $case /] corner
    set sizes [dict get $sized sizes]
    set entry [dict get $instance corners $case]
    set tail [expr {[dict get $instance tail] * [dict get $entry tail]}]
    set fold [expr {[dict get $entry fold] / [dict get $sizes fold nf]}]
    set cm [expr {[centre $instance] * [dict get $entry tail]}]
    set cascode [expr {[dict get $sized cascode_bias] / [dict get $instance corners $corner/sim r]}]
    return [dict create ibtail [expr {$tail / $tail_ratio}] ibfold $fold ibcm $cm ibcas $cascode]
}

# IBCM of an instance at tt that balances the error amplifier's pair
proc kearc::opamp::centre {instance} {
    variable mirror_ratio
    variable error_ratio
    return [expr {2.0 * [dict get $instance corners tt/sim load] / $mirror_ratio / $error_ratio}]
}

# Devices of the op-amp as name, drain, gate, source, body and role, by group
proc kearc::opamp::devices {} {
    return {
        bias {
            {XREF IBTAIL IBTAIL VDD VDD reference}
            {XCMR IBCM IBCM VSS VSS cm_reference}
            {XFR IBFOLD IBFOLD VSS VSS fold_reference}
            {XCR IBCAS IBCAS VSS VSS cascode_reference}
            {XPBS PMIRROR IBCAS VSS VSS pbias_sink}
            {XPBM PMIRROR PMIRROR VDD VDD pbias_mirror}
            {XNCS VBNC PMIRROR VDD VDD ncascode_source}
            {XNCD VBNC VBNC NDROP VSS ncascode_diode}
            {XPBD VBPC VBPC PDROP VDD pcascode_diode}
            {XPBC VBPC IBCAS VSS VSS pbias_sink}
        }
        {input pair in its own well on the tail, each draining under the opposite output} {
            {XTAIL TAIL IBTAIL VDD VDD tail}
            {XINP INPD INP TAIL TAIL input}
            {XINN INND INN TAIL TAIL input}
            {XICP FOLDN VSS INPD INPD input_cascode}
            {XICN FOLDP VSS INND INND input_cascode}
        }
        {folding sources, cascodes and loads} {
            {XFP FOLDP IBFOLD VSS VSS fold}
            {XFN FOLDN IBFOLD VSS VSS fold}
            {XNCP OUTP VBNC FOLDP VSS ncascode}
            {XNCN OUTN VBNC FOLDN VSS ncascode}
            {XPCP OUTP VBPC LOADP VDD pcascode}
            {XPCN OUTN VBPC LOADN VDD pcascode}
            {XLP LOADP CMC VDD VDD load}
            {XLN LOADN CMC VDD VDD load}
        }
        {common-mode error amplifier} {
            {XET ETAIL IBCM VSS VSS error_tail}
            {XES EDUMP CMS ETAIL VSS error_pair}
            {XER CMC VOCM ETAIL VSS error_pair}
            {XDS EDUMP EDUMP VDD VDD error_load}
            {XDR CMC CMC VDD VDD error_load}
        }
    }
}

# Diffusion areas and perimeters of a fingered device
# Inner diffusions are shared between fingers, and each strip is as long as
# a contacted source or drain, so the schematic carries the junction
# capacitance that the layout will have.
proc kearc::opamp::diffusion {width nf} {
    variable diffusion_length
    set finger [expr {double($width) / $nf}]
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    set length $diffusion_length
    return [format "ad=%.4g as=%.4g pd=%.4g ps=%.4g" [expr {$drains * $finger * $length}] \
        [expr {$sources * $finger * $length}] [expr {2 * $drains * ($finger + $length)}] \
        [expr {2 * $sources * ($finger + $length)}]]
}

# Lines of a chain of unit resistors
proc kearc::opamp::chain {prefix from to units inner} {
    set lines {}
    for {set index 1} {$index <= $units} {incr index} {
        set next [expr {$index == $units ? $to : "$inner$index"}]
        lappend lines "$prefix$index $from $next VSS kearc_res_unit"
        set from $next
    }
    return $lines
}

# Schematic of the op-amp
proc kearc::opamp::netlist {sized} {
    variable cell
    variable ports
    variable prefix
    set sizes [dict get $sized sizes]
    set lines [list "* $cell, fully differential folded-cascode op-amp, written by kearc opamp" ""]
    lappend lines ".subckt $cell [join $ports]"
    dict for {group members} [devices] {
        lappend lines "* $group"
        foreach member $members {
            lassign $member name drain gate source body role
            set size [dict get $sizes $role]
            lappend lines [format "%s %s %s %s %s %s%s w=%s l=%s nf=%d %s" $name $drain $gate $source $body \
                $prefix [dict get $size device] [dict get $size w] [dict get $size l] [dict get $size nf] \
                [diffusion [dict get $size w] [dict get $size nf]]]
        }
    }

    # Chain the cascode bias drops
    lappend lines "* cascode bias drops"
    lappend lines {*}[chain XRN NDROP VSS [dict get $sized fold_units] NDROP_]
    lappend lines {*}[chain XRP VDD PDROP [dict get $sized load_units] PDROP_]

    # Chain the sense resistors into the sense node
    lappend lines "* common-mode sense resistors"
    set units [dict get $sized sense_units]
    lappend lines {*}[chain XRSP OUTP CMS $units SENSEP_]
    lappend lines {*}[chain XRSN OUTN CMS $units SENSEN_]
    set side [dict get $sized sense_side]
    lappend lines "XCSP OUTP CMS ${prefix}cap_mim_m3_1 w=$side l=$side"
    lappend lines "XCSN OUTN CMS ${prefix}cap_mim_m3_1 w=$side l=$side"
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}

# Fill a run folder for one operating point of an instance
proc kearc::opamp::prepare_op {folder setting sized instance case} {
    set spec [dict get $setting spec]
    lassign [split $case /] corner
    file copy -force [file join $kearc::root benches spiceinit] [file join $folder .spiceinit]
    kearc::measure::prepare_kit $folder [dict get $setting corners $corner]
    kearc::run::write [file join $folder opamp.spice] [netlist $sized]
    file copy -force [file join $kearc::root cells kearc_res_unit.spice] [file join $folder res_unit.spice]
    set entry [dict get $instance corners $case]
    set bias [bias $sized $instance $case]
    set map [list @VDD@ [dict get $spec vdd] @VOCM@ [dict get $spec vocm] @VICM@ [dict get $spec vicm] \
        @IBTAIL@ [dict get $bias ibtail] @IBFOLD@ [dict get $bias ibfold] @IBCM@ [dict get $bias ibcm] @IBCAS@ [dict get $bias ibcas] \
        @LEG@ [dict get $entry leg] @OUT@ [dict get $entry out_dc] @FOLD@ [format %.3f [dict get $sized fold_level]] @PRINTS@ [join [prints] \n]]
    kearc::measure::deck $folder opamp_op.spice $map
    return opamp_op.spice
}

# Print lines for every device and node of the operating point
proc kearc::opamp::prints {} {
    variable prefix
    set lines {}
    dict for {group members} [devices] {
        foreach member $members {
            lassign $member name drain gate source body role
            set model [expr {[string match *pfet* [role_device $role]] ? "pfet_01v8" : "nfet_01v8"}]
            set inner "@m.xop.[string tolower $name].m$prefix$model"
            foreach key {id vds vgs vdsat gm gmbs gds cgg cdd capbd capbs cgdo} {
                set variable "[string tolower $name]_$key"
                lappend lines "let $variable = $inner\[$key\]" "print $variable"
            }
        }
    }
    foreach node {outp outn foldp foldn tail loadp loadn cmc cms vbnc vbpc etail} {
        set target [expr {$node in {outp outn foldp foldn} ? "v($node)" : "v(xop.$node)"}]
        lappend lines "let node_$node = $target" "print node_$node"
    }
    lappend lines "let supply = -i(vdd)" "print supply"
    return $lines
}

# Device type of a role
proc kearc::opamp::role_device {role} {
    variable roles
    if {[dict exists $roles $role]} {
        return [dict get $roles $role device]
    }
    return [dict get {input_cascode pfet_01v8 reference pfet_01v8 cm_reference nfet_01v8 pbias_sink nfet_01v8 pcascode_diode pfet_01v8
        cascode_reference nfet_01v8 pbias_mirror pfet_01v8
        ncascode_source pfet_01v8 ncascode_diode nfet_01v8 fold_reference nfet_01v8 error_tail nfet_01v8
        error_pair nfet_01v8 error_load pfet_01v8} $role]
}

# Read the figures of one operating point run
# Every print of the deck must be there as a number.
proc kearc::opamp::read_point {output code label} {
    set figures [kearc::measure::past_gmin [kearc::measure::parse $output opamp_op_done]]
    set errors [dict get $figures errors]
    if {$code ne "0" || [llength $errors]} {
        kearc::fail "kearc opamp: the operating point of $label failed: [join [concat [list "exit $code"] $errors] {; }]"
    }
    dict unset figures errors
    foreach line [prints] {
        if {[regexp {^print (\S+)$} $line -> figure]} {
            if {![dict exists $figures $figure]} {
                kearc::fail "kearc opamp: the operating point of $label does not print $figure"
            }
            if {![kearc::measure::number [dict get $figures $figure]]} {
                kearc::fail "kearc opamp: the operating point of $label prints $figure = '[dict get $figures $figure]'"
            }
        }
    }
    return $figures
}

# Pick the pair of least value from a list of {label value} pairs
proc kearc::opamp::least {pairs {what "a value"}} {
    if {![llength $pairs]} {
        kearc::fail "kearc opamp: no $what to compare"
    }
    set best ""
    foreach pair $pairs {
        lassign $pair label value
        if {[llength $pair] != 2 || ![kearc::measure::number $value]} {
            kearc::fail "kearc opamp: $what '$pair' is not a label and a number"
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

# Pick the pair of greatest value from a list of {label value} pairs
proc kearc::opamp::greatest {pairs {what "a value"}} {
    set negated [lmap pair $pairs {
        if {[llength $pair] == 2 && [kearc::measure::number [lindex $pair 1]]} {
            list [lindex $pair 0] [expr {-[lindex $pair 1]}]
        } else {
            set pair
        }
    }]
    lassign [least $negated $what] label value
    return [list $label [expr {-$value}]]
}

# Run the operating points of every instance at the given cases
# Returns a dict keyed by instance and case of the printed figures.
proc kearc::opamp::operating_points {setting sized instances cases workers} {
    set jobs {}
    set keys {}
    set parent [kearc::run::folder opamp-op]
    try {
        dict for {name instance} $instances {
            foreach case $cases {
                set folder [file join $parent $name-[string map {/ -} $case]]
                file mkdir $folder
                lappend jobs [list $folder [prepare_op $folder $setting $sized $instance $case]]
                lappend keys [list $name $case]
            }
        }
        set results [kearc::run::decks $jobs $workers]
        set points [dict create]
        foreach key $keys result $results {
            dict set points {*}$key [read_point [dict get $result output] [dict get $result code] [join $key { at }]]
        }
    } finally {
        file delete -force $parent
    }
    return $points
}

# Size the op-amp for a specification
# Returns the setting, tables, instances and sizes that the benches share.
# The branches take the measured peaks, or the resistor-current estimate
# when source is estimate.
proc kearc::opamp::plan {path {source measured}} {
    set setting [setting $path]
    set tables [tables [dict get $setting spec]]
    set instances [instances $setting $tables [peaks $setting $source]]
    set sized [size $setting $tables $instances]
    return [dict create setting $setting tables $tables instances $instances sized $sized peaks $source]
}

# Margin of a stack of voltages within the room it has, in V
proc kearc::opamp::stack_margin {room parts} {
    set margin $room
    foreach part $parts {
        if {![kearc::measure::number $part]} {
            kearc::fail "kearc opamp: a stack part '$part' is not a number"
        }
        set margin [expr {$margin - $part}]
    }
    return $margin
}

# Tail margin at a corner and mode, in V
# The pair's source sits a Vsg above vicm, at the density that the corner's
# tracked gm asks, and the tail below it keeps headroom_reserve above its
# saturation voltage. The tail runs at its tt density times the corner's tail
# factor, as it does in the op-amp with the largest tail.
proc kearc::opamp::tail_margin {setting tables case} {
    variable headroom_reserve
    lassign [split $case /] corner mode
    set spec [dict get $setting spec]
    set roles [dict get $setting roles]
    set r [kearc::study::resistor_factor [dict get $setting kit] [dict get $setting corners] $corner $mode]
    set id_w [pair_density $tables $roles $corner $r]
    set vsg [at_density $tables input $corner $id_w vgs]
    set factor [expr {$id_w / [pair_density $tables $roles tt 1.0]}]
    set tail_w [expr {[density $tables tail tt [dict get $roles tail gm_id]] * $factor}]
    set vdsat [at_density $tables tail $corner $tail_w vdsat]
    return [stack_margin [expr {[dict get $spec vdd] - [dict get $spec vicm]}] [list $vsg $vdsat $headroom_reserve]]
}

# Stack margins of an instance at a case, under and over the output, in V
# At the bottom of the swing the output stands on the nfet cascode, the
# leg's cascode and the leg's Vds, and at the top it hangs from the pfet
# cascode and the load. Each device is taken at its DC current, and the swing
# bench measures the margins with the signal current on top.
proc kearc::opamp::stack_margins {plan name case} {
    variable swing
    variable leg_cascode_vdsat
    lassign [split $case /] corner
    set spec [dict get $plan setting spec]
    set tables [dict get $plan tables]
    set sizes [dict get $plan sized sizes]
    set entry [dict get $plan instances $name corners $case]
    set vocm [dict get $spec vocm]
    set id_w [expr {[dict get $entry cascode] / [dict get $sizes ncascode w]}]
    set ncascode [at_density $tables ncascode $corner $id_w vdsat]
    set low [stack_margin [expr {$vocm - $swing}] [list [dict get $spec leg_vds] $leg_cascode_vdsat $ncascode]]
    set load [at_density $tables load $corner [expr {[dict get $entry load] / [dict get $sizes load w]}] vdsat]
    set pcascode [at_density $tables pcascode $corner [expr {[dict get $entry load] / [dict get $sizes pcascode w]}] vdsat]
    set high [stack_margin [expr {[dict get $spec vdd] - $vocm - $swing}] [list $load $pcascode]]
    return [dict create low $low high $high ncascode $ncascode load $load pcascode $pcascode]
}

# Check the design point against what the tables can serve
# The tail keeps its reserve at the headroom corners, the stacks under and
# over the output fit at every case, the legs stay in triode at the bottom
# of the swing at every corner, and no op-amp draws more at tt than the
# whole supply row allows. Returns the least tail margin.
proc kearc::opamp::serve {plan} {
    variable headroom_corners
    variable limits
    variable swing
    variable leg_cascode_vdsat
    set setting [dict get $plan setting]
    set tables [dict get $plan tables]
    set spec [dict get $setting spec]
    set vicm [dict get $spec vicm]
    set vocm [dict get $spec vocm]

    # Find the least tail margin over the headroom corners
    set pairs {}
    foreach corner $headroom_corners {
        foreach mode {sim physical} {
            lappend pairs [list "$corner/$mode" [tail_margin $setting $tables $corner/$mode]]
        }
    }
    lassign [least $pairs "tail margin"] where worst
    if {$worst < 0} {
        kearc::fail [format "kearc opamp: vicm %.3f V leaves the tail %.0f mV short of its %.0f mV reserve above saturation at %s, with the pair at gm/ID %.1f over the tail at %.1f, so vicm must lie at or below %.3f V" \
            $vicm [expr {-1000 * $worst}] [expr {1000 * $kearc::opamp::headroom_reserve}] $where \
            [dict get $setting roles input gm_id] [dict get $setting roles tail gm_id] [expr {$vicm + $worst}]]
    }

    # Fit the stacks under and over the output
    set lows {}
    set highs {}
    dict for {name instance} [dict get $plan instances] {
        foreach case [dict keys [dict get $instance corners]] {
            set margins [stack_margins $plan $name $case]
            lappend lows [list "$name at $case" [dict get $margins low] [dict get $margins ncascode]]
            lappend highs [list "$name at $case" [dict get $margins high] [dict get $margins load] [dict get $margins pcascode]]
        }
    }
    lassign [least [lmap item $lows {lrange $item 0 1}] "stack margin under the output"] where low
    if {$low < 0} {
        set ncascode [lindex [lsearch -inline -index 0 $lows $where] 2]
        kearc::fail [format "kearc opamp: the stack under the output does not fit in %s: at the bottom of the swing the output sits at %.3f V, %.0f mV below the leg's %.3f V Vds, the leg cascode's %.3f V and the nfet cascode's %.3f V saturation voltage, so vocm must be at least %.3f V" \
            $where [expr {$vocm - $swing}] [expr {-1000 * $low}] [dict get $spec leg_vds] $leg_cascode_vdsat $ncascode [expr {$vocm - $low}]]
    }
    lassign [least [lmap item $highs {lrange $item 0 1}] "stack margin over the output"] where high
    if {$high < 0} {
        lassign [lrange [lsearch -inline -index 0 $highs $where] 2 3] load pcascode
        kearc::fail [format "kearc opamp: the stack over the output does not fit in %s: at the top of the swing the output sits at %.3f V, %.0f mV too high for the load's %.3f V and the pfet cascode's %.3f V saturation voltages, so vocm must be at most %.3f V or the loads must run at a higher gm/ID" \
            $where [expr {$vocm + $swing}] [expr {-1000 * $high}] $load $pcascode [expr {$vocm + $high}]]
    }

    # Hold the legs in triode
    kearc::leg::triode [dict get $tables leg] [dict keys [dict get $setting corners]] $vocm $swing [dict get $spec leg_vds]

    # Hold each op-amp's own current to the supply row
    set limit [kearc::study::limit [kearc::slurp [file join $kearc::root $limits]] supply max]
    set pairs {}
    dict for {name instance} [dict get $plan instances] {
        lappend pairs [list $name [expr {[dict get $instance tail] + 2 * [dict get $instance corners tt/sim load]}]]
    }
    lassign [greatest $pairs "op-amp current"] name current
    if {$current * 1e3 > $limit} {
        kearc::fail [format "kearc opamp: the op-amp %s draws %.2f mA at tt (input gm %.2f mS), past the supply row's %.2f mA, so input_gm and the currents must come down" \
            $name [expr {$current * 1e3}] [expr {[dict get $plan instances $name gm] * 1e3}] $limit]
    }
    return $worst
}

# Saturation margin of a device at an operating point, in V
proc kearc::opamp::saturation {figures name} {
    set name [string tolower $name]
    return [expr {abs([dict get $figures ${name}_vds]) - abs([dict get $figures ${name}_vdsat])}]
}

# Readings of every device at tt in the instance where it carries the most current
proc kearc::opamp::device_readings {plan points} {
    set sizes [dict get $plan sized sizes]
    set result {}
    dict for {group members} [devices] {
        foreach member $members {
            lassign $member name drain gate source body role
            set key [string tolower $name]
            set pairs {}
            dict for {instance cases} $points {
                lappend pairs [list $instance [expr {abs([dict get $cases tt/sim ${key}_id])}]]
            }
            lassign [greatest $pairs "current of $name"] best most
            set figures [dict get $points $best tt/sim]
            lappend result [dict merge [dict get $sizes $role] [dict create name $name role $role in $best id $most \
                gm_id [expr {$most > 0 ? [dict get $figures ${key}_gm] / $most : 0}] \
                vds [expr {abs([dict get $figures ${key}_vds])}] vdsat [expr {abs([dict get $figures ${key}_vdsat])}] \
                margin [saturation $figures $name]]]
        }
    }
    return $result
}

# Lines of the device table at tt
proc kearc::opamp::device_lines {plan points} {
    set lines [list [format "%-6s %-17s %-10s %8s %6s %4s %9s %6s %7s %7s %7s  %s" \
        device role type W(um) L(um) nf Id(uA) gm/ID Vds(V) Vdsat(V) margin "in"]]
    foreach reading [device_readings $plan $points] {
        dict with reading {
            lappend lines [format "%-6s %-17s %-10s %8.2f %6.2f %4d %9.2f %6.1f %7.3f %7.3f %+7.3f  %s" \
                $name $role $device $w $l $nf [expr {$id * 1e6}] $gm_id $vds $vdsat $margin $in]
        }
    }
    return $lines
}

# Predicted figures of an instance at tt from its operating point
# The output conductance is the cascoded output in parallel with the
# resistors the output drives. The loop gain is the input gm over the output
# capacitance, the integrating capacitor in series with the input pair's gate
# capacitance beside the cascodes' drains and the sense capacitor, and the
# input cascode's source node adds a pole at its gm over that node's
# capacitance.
proc kearc::opamp::predict {instance figures temp {sense_farads 0.0}} {
    variable boltzmann
    set gm [dict get $figures xinp_gm]
    set g_out [dict get $instance g_driven]
    set a0 [expr {$gm / $g_out}]
    set c_in [expr {abs([dict get $figures xinp_cgg])}]
    set c_f [dict get $instance capacitance]
    set c_drain 0.0
    foreach device {xncp xpcp} {
        set c_drain [expr {$c_drain + abs([dict get $figures ${device}_capbd]) + abs([dict get $figures ${device}_cgdo])}]
    }
    set c_out [expr {$c_f * $c_in / ($c_f + $c_in) + $c_drain + $sense_farads}]
    set plain [expr {$gm / (2 * acos(-1) * $c_out)}]
    set c_x [expr {abs([dict get $figures xicp_cgg]) + abs([dict get $figures xicp_capbs]) + abs([dict get $figures xinp_capbd]) \
        + abs([dict get $figures xinp_cgdo])}]
    set pole [expr {([dict get $figures xicp_gm] + [dict get $figures xicp_gmbs]) / (2 * acos(-1) * $c_x)}]
    set unity [expr {$pole * sqrt((sqrt(1 + 4 * $plain * $plain / ($pole * $pole)) - 1) / 2)}]
    set four_kt [expr {4 * $boltzmann * ($temp + 273.15)}]
    set noise [expr {sqrt(2 * $four_kt * 2.0 / 3.0 * ($gm + [dict get $figures xfp_gm] + [dict get $figures xlp_gm]) / ($gm * $gm))}]
    return [dict create gm $gm a0 $a0 unity $unity c_out $c_out c_in $c_in noise $noise pole $pole]
}

# Capacitance of one sense capacitor in F
proc kearc::opamp::sense_farads {plan} {
    set side [dict get $plan sized sense_side]
    return [expr {[dict get $plan setting range unit_ff] / 4.4 / 4.4 * $side * $side * 1e-15}]
}

# Requirements of each instance against what the sizing reaches
# Each reading holds the values in the units that the tables print.
proc kearc::opamp::requirement_readings {plan points} {
    variable swing
    variable tracking
    set design [dict get $plan setting design]
    set result {}
    dict for {name instance} [dict get $plan instances] {
        set others [conductance [dict get $instance driven] {local 0}]
        set smallest Inf
        foreach part [dict get $instance driven] {
            set smallest [expr {min($smallest, [dict get $part ohms])}]
        }
        set output [lindex [kearc::values::outputs [dict get $design names] [lsearch -exact [dict get $design names] $name]] 0]
        set drains 0
        foreach leg [dict get $design legs] {
            if {[dict get $leg opamp] eq $name && [dict get $leg serves] eq $output} {
                incr drains [dict get $leg p]
            }
        }
        set predicted [predict $instance [dict get $points $name tt/sim] 27 [sense_farads $plan]]
        lappend result [dict create name $name c_pf [expr {[dict get $instance capacitance] * 1e12}] \
            top_pf [expr {[dict get $instance top] * 1e12}] smallest_kohm [expr {$smallest / 1e3}] \
            legs_us [expr {[dict get $instance g_legs] * 1e6}] drains $drains \
            with_ua [expr {1e6 * $swing * ($tracking * [dict get $instance g_legs] + $others)}] \
            without_ua [expr {1e6 * $swing * ([dict get $instance g_legs] + $others)}] \
            gm_ms [expr {[dict get $predicted gm] * 1e3}] a0_db [expr {20 * log10([dict get $predicted a0])}] \
            unity_mhz [expr {[dict get $predicted unity] / 1e6}] noise_nv [expr {[dict get $predicted noise] * 1e9}]]
    }
    return $result
}

# Formats of the requirement columns, in the order the tables give them
proc kearc::opamp::requirement_formats {} {
    return {name %s c_pf %.3f top_pf %.3f smallest_kohm %.2f legs_us %.1f drains %d with_ua %.1f without_ua %.1f
        gm_ms %.2f a0_db %.1f unity_mhz %.1f noise_nv %.2f}
}

# Lines of the requirement table
proc kearc::opamp::requirement_lines {plan points} {
    set lines [list [format "%-6s %7s %7s %8s %8s %6s %10s %10s %8s %8s %9s %9s" \
        op-amp C(pF) top(pF) Rmin(k) legs(uS) drains "Iinj(uA)" "Inoinj(uA)" gm(mS) A0(dB) "fu(MHz)" "noise"]]
    foreach reading [requirement_readings $plan $points] {
        dict with reading {
            lappend lines [format "%-6s %7.3f %7.3f %8.2f %8.1f %6d %10.1f %10.1f %8.2f %8.1f %9.1f %9.2f" \
                $name $c_pf $top_pf $smallest_kohm $legs_us $drains $with_ua $without_ua $gm_ms $a0_db $unity_mhz $noise_nv]
        }
    }
    return $lines
}

# Derived needs of the highest-Q section against the reached figures
# A biquad's Q moves by about 2 Q f0 / fu times the share of its output
# current that the op-amp supplies itself, so the tracking error of the legs
# and the spread of the op-amps' gm set the unity-gain frequency it needs.
# Its loss moves Q by about 2 Q times that share over the DC gain, so the
# spread of gm R over the corners sets the DC gain. Both are first-order
# estimates that the section bench replaces.
proc kearc::opamp::section_lines {plan points} {
    variable tracking
    variable q_budget
    variable gm_spread
    set design [dict get $plan setting design]
    set last [lindex [dict get $design sections] end]
    set q [dict get $last q]
    set f0 [dict get $last f0]
    set name [dict get $last name]
    set members [lsearch -all -inline -glob [dict get $design names] ${name}*]
    set reached Inf
    set gain Inf
    set share 0.0
    foreach member $members {
        set instance [dict get $plan instances $member]
        set predicted [predict $instance [dict get $points $member tt/sim] 27 [sense_farads $plan]]
        set reached [expr {min($reached, [dict get $predicted unity])}]
        set gain [expr {min($gain, [dict get $predicted a0])}]
        set others [conductance [dict get $instance driven] {local 0}]
        set share [expr {max($share, $others / ([dict get $instance g_legs] + $others))}]
    }
    set with [expr {4 * $q * $f0 * $tracking / $q_budget}]
    set without [expr {4 * $q * $f0 * $gm_spread / $q_budget}]
    set dc [expr {4 * $q * $share * $gm_spread / $q_budget}]
    set allowed [expr {$q_budget * $reached / (4 * $q * $f0)}]
    set lines {}
    lappend lines [format "%s: f0 %.3f MHz, Q %.3f, Q spread budget %.1f %%" $name [expr {$f0 / 1e6}] $q [expr {100 * $q_budget}]]
    lappend lines [format "  unity-gain frequency needed with legs at +-%.0f %% tracking  %8.1f MHz, reached %.1f MHz" \
        [expr {100 * $tracking}] [expr {$with / 1e6}] [expr {$reached / 1e6}]]
    lappend lines [format "  unity-gain frequency needed without injection (gm +-%.0f %%)    %8.1f MHz" \
        [expr {100 * $gm_spread}] [expr {$without / 1e6}]]
    lappend lines [format "  DC gain needed with %.0f %% of the output current its own, gm R +-%.0f %% %6.1f dB, reached %.1f dB" \
        [expr {100 * $share}] [expr {100 * $gm_spread}] [expr {20 * log10($dc)}] [expr {20 * log10($gain)}]]
    lappend lines [format "  tracking the reached unity-gain frequency allows            +-%.2f %%" [expr {100 * $allowed}]]
    return $lines
}

# Headroom report of every instance at the extremes
proc kearc::opamp::headroom_lines {plan points cases} {
    set lines {}
    set margins {}
    dict for {name instance} [dict get $plan instances] {
        lappend lines "" "$name"
        set header [format "  %-28s" "branch current (uA)"]
        foreach case $cases {
            append header [format " %24s" $case]
        }
        lappend lines $header
        foreach {label key scale} {
            tail xtail_id 1e6 {input, each} xinp_id 1e6 {folding source} xfp_id 1e6 {nfet cascode} xncp_id 1e6
            {pfet load} xlp_id 1e6 {error tail} xet_id 1e6 {supply, op-amp} supply 1e6
        } {
            set line [format "  %-28s" $label]
            foreach case $cases {
                append line [format " %24.1f" [expr {abs([dict get $points $name $case $key]) * $scale}]]
            }
            lappend lines $line
        }
        foreach {label key} {{leg, each side} leg {output DC, each side} out_dc {peak, each side} peak} {
            set line [format "  %-28s" $label]
            foreach case $cases {
                append line [format " %24.1f" [expr {[dict get $instance corners $case $key] * 1e6}]]
            }
            lappend lines $line
        }
        set line [format "  %-28s" "nfet cascode - peak"]
        foreach case $cases {
            set room [expr {abs([dict get $points $name $case xncp_id]) - [dict get $instance corners $case peak]}]
            append line [format " %24.1f" [expr {$room * 1e6}]]
        }
        lappend lines $line
        foreach {label node} {{output (V)} node_outp {folding node (V)} node_foldp {tail node (V)} node_tail} {
            set line [format "  %-28s" $label]
            foreach case $cases {
                append line [format " %24.3f" [dict get $points $name $case $node]]
            }
            lappend lines $line
        }
        set spec [dict get $plan setting spec]
        set reserve [expr {[dict get $spec leg_vds] + $::kearc::opamp::leg_cascode_vdsat}]
        set line [format "  %-28s" "folding node - leg reserve"]
        foreach case $cases {
            set margin [expr {[dict get $points $name $case node_foldp] - $reserve}]
            append line [format " %24.0f" [expr {$margin * 1000}]]
            lappend margins [list "the folding node of $name at $case, against the legs' [format %.2f $reserve] V" $margin]
        }
        lappend lines "$line  (mV)"
        lappend lines [format "  %-28s" "Vds - Vdsat (mV)"]
        dict for {group members} [devices] {
            foreach member $members {
                set device [lindex $member 0]
                set line [format "  %-28s" "$device [lindex $member end]"]
                foreach case $cases {
                    set margin [saturation [dict get $points $name $case] $device]
                    append line [format " %24.0f" [expr {$margin * 1000}]]
                    lappend margins [list "$device of $name at $case" $margin]
                }
                lappend lines $line
            }
        }
    }
    lassign [least $margins "saturation margin"] where worst
    return [list $lines $worst $where]
}

# Plan of a specification whose op-amp another specification sized
# The drawn op-amp keeps the owner's sizes, and the instances and their
# bias currents come from the checked specification.
proc kearc::opamp::check_plan {path owner_path {source measured}} {
    variable spec_roles
    set owner [plan $owner_path $source]
    set setting [setting $path]
    set spec [dict get $setting spec]
    foreach key [concat input_length [dict values $spec_roles]] {
        set drawn [dict get $owner setting spec $key]
        if {[dict get $spec $key] != $drawn} {
            kearc::fail "kearc opamp: $path asks $key [dict get $spec $key], but the drawn op-amp of $owner_path has $drawn"
        }
    }
    set tables [tables $spec]
    set instances [instances $setting $tables [peaks $setting $source]]
    return [dict create setting $setting tables $tables instances $instances sized [dict get $owner sized] owner $owner_path peaks $source]
}

# Size the op-amp, or check the drawn one, and report
proc kearc::cli::command_opamp {words} {
    variable ::kearc::opamp::extremes
    lassign [split_words opamp $words] path given
    set params [kearc::params::check opamp $given {
        {workers int 1 256 {}}
        {peaks choice {measured estimate} {} measured}
    }]
    if {$path eq ""} {
        kearc::fail "kearc opamp: a specification file is required"
    }
    if {![dict exists $params workers]} {
        dict set params workers [kearc::budget::cores]
    }
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} {
        kearc::fail "kearc opamp: ngspice is not on PATH"
    }

    # Size, or take the owner's sizes
    set spec [kearc::spec::read $path]
    set name [dict get $spec name]
    set owner [expr {[dict exists $spec opamp_owner] ? [dict get $spec opamp_owner] : $name}]
    if {$owner eq $name} {
        kearc::say "opamp $name: sizing from the gm/ID tables"
        set plan [kearc::opamp::plan $path [dict get $params peaks]]
    } else {
        set owner_path [file join [file dirname $path] $owner.tcl]
        if {![file readable $owner_path]} {
            kearc::fail "kearc opamp: $path takes its op-amp from $owner, but $owner_path cannot be read"
        }
        kearc::say "opamp $name: checking the op-amp drawn for $owner against $name's requirements"
        set plan [kearc::opamp::check_plan $path $owner_path [dict get $params peaks]]
    }
    set room [kearc::opamp::serve $plan]

    # Run the operating points
    set cases [list tt/sim]
    foreach corner $extremes {
        lappend cases $corner/sim $corner/physical
    }
    set count [expr {[dict size [dict get $plan instances]] * [llength $cases]}]
    kearc::say "opamp $name: $count operating points on [expr {min($count, [dict get $params workers])}] workers"
    set start [clock milliseconds]
    set points [kearc::opamp::operating_points [dict get $plan setting] [dict get $plan sized] \
        [dict get $plan instances] $cases [dict get $params workers]]
    kearc::say [format "opamp %s: operating points done in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Gather the report
    set sized [dict get $plan sized]
    set report {}
    lappend report "Devices at tt, each in the instance where it carries the most current"
    lappend report {*}[kearc::opamp::device_lines $plan $points]
    lappend report "" [format "Sense resistors %d units a side, smallest load resistor %.2f kOhm; folding node %.3f V over %d units, load drop %.3f V over %d units, IBCAS %.2f uA at tt" \
        [dict get $sized sense_units] [expr {[dict get $sized smallest] / 1e3}] [dict get $sized fold_level] \
        [dict get $sized fold_units] [dict get $sized load_drop] [dict get $sized load_units] [expr {[dict get $sized cascode_bias] * 1e6}]]
    lappend report "" "Requirements of each integrator at tt and what the op-amp reaches"
    lappend report {*}[kearc::opamp::requirement_lines $plan $points]
    lappend report "" {*}[kearc::opamp::section_lines $plan $points]
    lappend report "" "Bias currents at tt (uA), with the peaks the branches are sized to ([dict get $plan peaks])"
    dict for {instance entry} [dict get $plan instances] {
        set bias [kearc::opamp::bias $sized $entry tt/sim]
        lappend report [format "  %-6s IBTAIL %6.2f  IBFOLD %6.2f  IBCM %6.2f  IBCAS %6.2f  tail %7.1f  gm %.2f mS  peak %6.1f  folding source sized at %s" $instance \
            [expr {[dict get $bias ibtail] * 1e6}] [expr {[dict get $bias ibfold] * 1e6}] [expr {[dict get $bias ibcm] * 1e6}] \
            [expr {[dict get $bias ibcas] * 1e6}] [expr {[dict get $entry tail] * 1e6}] [expr {[dict get $entry gm] * 1e3}] \
            [expr {[dict get $entry peak] * 1e6}] [dict get $entry fold_binds]]
    }
    lassign [kearc::opamp::headroom_lines $plan $points [lrange $cases 1 end]] lines worst where
    lappend report "" "Headroom at the extremes" {*}$lines
    lappend report "" [format "Least Vds - Vdsat %+.0f mV, %s; tail reserve margin %+.0f mV" [expr {$worst * 1000}] $where [expr {$room * 1000}]]
    set total 0.0
    foreach case [lrange $cases 1 end] {
        set sum 0.0
        dict for {instance entry} [dict get $plan instances] {
            set sum [expr {$sum + [dict get $points $instance $case supply]}]
        }
        lappend report [format "Op-amps with the legs and the shift resistors' DC current at %s: %.3f mA" $case [expr {$sum * 1e3}]]
    }

    # Measure the filter's output noise with these op-amps
    set corner $::kearc::study::noise_corner
    kearc::say "opamp $name: measuring the output noise at $corner"
    set noise [kearc::study::measured_noise $plan $corner [dict get $params workers]]
    lappend report "" "Output noise by the measured method" {*}[kearc::study::measured_lines $noise]
    puts [join $report \n]

    # Write the schematic with its report, only when sizing
    if {$owner ne $name} {
        kearc::say "opamp $name: the drawn op-amp of $owner is checked, no schematic written"
        return
    }
    set folder [kearc::run::folder opamp-$name]
    try {
        set header [lmap line $report {expr {$line eq "" ? "*" : "* $line"}}]
        set text [kearc::opamp::netlist $sized]
        set first [string range $text 0 [string first \n $text]]
        kearc::run::write [file join $folder kearc_opamp.spice] "$first*\n[join $header \n]\n[string range $text [string length $first] end]"
        kearc::run::install $folder [list kearc_opamp.spice] [file join $kearc::root $::kearc::opamp::output]
    } finally {
        file delete -force $folder
    }
    kearc::say "opamp $name: $::kearc::opamp::output/kearc_opamp.spice written"
}
