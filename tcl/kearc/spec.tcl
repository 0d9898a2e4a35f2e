# Specification files

namespace eval kearc::spec {
    # key kind lo hi default
    variable schema {
        {name         name   {}    {}     required}
        {order        int    1     9      required}
        {ripple_db    real   0.01  3.0    required}
        {bandedge_hz  real   1e3   1e9    required}
        {vdd          real   1.6   2.0    required}
        {vocm         real   0.3   1.5    required}
        {injection    choice {0 1} {}     required}
        {temp_min     real   -55   25     required}
        {temp_max     real   25    150    required}
        {bank_bits    choice {7}   {}     required}
        {opamp_shift  real   0.0   0.2    required}
        {range_margin real   0.0   0.2    required}
        {vicm         real   0.3   1.2    required}
        {legs         choice {inputs both} {} required}
        {cap_k        multiples 1  8      required}
        {leg_device   choice {nfet_03v3_nvt nfet_01v8 nfet_01v8_lvt} {} required}
        {leg_length   real   0.15  5.0    required}
        {leg_vds      real   0.05  0.5    required}
        {input_length real   0.15  2.0    required}
        {input_gm     reals  1e-4  2e-2   required}
        {input_gm_id  real   5.0   25.0   15.0}
        {tail_gm_id   real   5.0   25.0   16.0}
        {load_gm_id   real   5.0   12.0   10.0}
        {opamp_owner  name   {}    {}     {}}
    }
}

# Read a specification file into a checked dict
proc kearc::spec::read {path} {
    variable schema
    if {![file readable $path]} {
        kearc::fail "kearc: specification '$path' cannot be read"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    # Evaluate the file in a safe interpreter where each key is a command
    set sandbox [interp create -safe]
    set given [dict create]
    foreach entry $schema {
        set key [lindex $entry 0]
        $sandbox alias $key kearc::spec::record $path $key
    }
    foreach command [$sandbox eval {info commands}] {
        if {[lsearch -index 0 $schema $command] < 0} {
            $sandbox hide $command
        }
    }
    variable recorded [dict create]
    set status [catch {$sandbox eval $text} message]
    interp delete $sandbox
    if {$status} {
        if {[string match "invalid command name*" $message]} {
            regexp {"([^"]*)"} $message -> key
            kearc::fail "kearc: $path: unknown key '$key' (known: [join [lmap e $schema {lindex $e 0}] {, }])"
        }
        kearc::fail "kearc: $path: $message"
    }

    set spec [kearc::params::check "spec $path" $recorded $schema]
    if {[dict get $spec temp_min] >= [dict get $spec temp_max]} {
        kearc::fail "kearc: $path: temp_min must lie below temp_max"
    }
    return $spec
}

# Record one key of the file being read
proc kearc::spec::record {path key args} {
    variable recorded
    if {[llength $args] != 1} {
        error "key '$key' takes exactly one value"
    }
    if {[dict exists $recorded $key]} {
        error "key '$key' is given twice"
    }
    dict set recorded $key [lindex $args 0]
    return
}
