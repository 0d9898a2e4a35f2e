# Command line

namespace eval kearc::cli {
    variable usage {usage: kearc COMMAND [SPEC] [key=value ...]

commands:
  range SPEC [show=KEY]               n_fix, span and step of the capacitor bank
  bank [SPEC] k=N [n_fix=N] [bits=7] [name=CELL]
                                      capacitor bank layout and schematic
  string n=N p=N [name=CELL]          resistor string layout and schematic
  poles SPEC | order=N ripple=DB bandedge=HZ
                                      poles in rad/s, one a line as real imag
  sections SPEC | order=N ripple=DB bandedge=HZ
                                      first-order section and biquads with f0 and Q
  values SPEC [base_pf=PF] [k=K,...] [vicm=V] [legs=inputs|both] [view=table|spice|strings|legs]
                                      component values, strings and injection legs
  gmid [devices=all|NAME,...] [workers=N]
                                      gm/ID tables under build/gmid
  opamp SPEC [workers=N]              op-amp sizes, requirements and headroom,
                                      build/spice/kearc_opamp.spice
  help                                this text}
}

# Split words into an optional specification path and parameters
proc kearc::cli::split_words {command words} {
    set spec ""
    set rest {}
    foreach word $words {
        if {[string first = $word] < 0} {
            if {$spec ne ""} {
                kearc::fail "kearc $command: more than one specification given ($spec, $word)"
            }
            set spec $word
        } else {
            lappend rest $word
        }
    }
    return [list $spec [kearc::params::parse $command $rest]]
}

# Run a generator in a run folder and install its two views
proc kearc::cli::generate {kind params schematic_proc layout_proc} {
    set name [dict get $params name]
    set folder [kearc::run::folder $kind-$name]
    try {
        kearc::say "$kind $name: writing the schematic"
        kearc::run::write [file join $folder $name.spice] [$schematic_proc $params]
        kearc::say "$kind $name: drawing the layout in Magic"
        kearc::run::magic $folder [list $layout_proc $params]
        kearc::run::install $folder [list $name.mag] [file join $kearc::root build mag]
        kearc::run::install $folder [list $name.spice] [file join $kearc::root build spice]
        kearc::say "$kind $name: build/mag/$name.mag and build/spice/$name.spice written"
    } on error {message options} {
        if {[file exists [file join $folder magic.out]]} {
            set handle [open [file join $folder magic.out]]
            set lines [split [string trim [read $handle]] \n]
            close $handle
            append message "\nlast lines of Magic's output:\n" [join [lrange $lines end-15 end] \n]
        }
        return -options $options $message
    } finally {
        file delete -force $folder
    }
}

# Report the bank range
proc kearc::cli::command_range {words} {
    lassign [split_words range $words] path given
    if {$path eq ""} {
        kearc::fail "kearc range: a specification file is required"
    }
    set params [kearc::params::check range $given {
        {show choice {n_fix n_edge n_margin bind_lo bind_hi n_nom step worst_step base_pf span_lo span_hi reach_lo reach_hi} {} {}}
    }]
    set spec [kearc::spec::read $path]
    set range [kearc::range::compute $spec]
    if {[dict exists $params show]} {
        puts [dict get $range [dict get $params show]]
        return
    }

    puts "kearc range: [dict get $spec name], [dict get $range bits] bits, [dict get $spec temp_min] C to [dict get $spec temp_max] C"
    puts [format "  %-22s %.2f fF, %.0f Ohm" "unit C and R (tt)" [dict get $range unit_ff] [dict get $range unit_ohm]]
    puts [format "  %-22s %.3f to %.3f of nominal" "physical RC spread" [dict get $range rc_min] [dict get $range rc_max]]
    puts [format "  %-22s %.3f to %.3f" "span needed" [dict get $range span_lo] [dict get $range span_hi]]
    puts [format "  %-22s %d" "n_fix" [dict get $range n_fix]]
    puts [format "  %-22s %.3f, margin %.3f" "edge of n_fix" [dict get $range n_edge] [dict get $range n_margin]]
    puts [format "  %-22s %s" "low end binds at" [dict get $range bind_lo]]
    puts [format "  %-22s %s" "high end binds at" [dict get $range bind_hi]]
    set ratios [dict get $range fixed_ratio]
    puts [format "  %-22s %.3f, %.3f, %.3f units at cap low, nom, high" "fixed capacitor" \
        [dict get $ratios low] [dict get $ratios nom] [dict get $ratios high]]
    puts [format "  %-22s %.2f" "nominal units" [dict get $range n_nom]]
    puts [format "  %-22s %.3f to %.3f" "span reached" [dict get $range reach_lo] [dict get $range reach_hi]]
    puts [format "  %-22s %.2f %% of nominal" "step" [expr {100 * [dict get $range step]}]]
    puts [format "  %-22s %.2f %% at code 0" "largest relative step" [expr {100 * [dict get $range worst_step]}]]
    puts [format "  %-22s %.3f pF at k = 1" "base capacitance" [dict get $range base_pf]]
}

# Generate a capacitor bank
proc kearc::cli::command_bank {words} {
    lassign [split_words bank $words] path given
    set params [kearc::params::check bank $given {
        {k     int    1   16   required}
        {bits  choice {7} {}   7}
        {n_fix int    0   1000 {}}
        {name  name   {}  {}   {}}
    }]
    if {![dict exists $params n_fix]} {
        if {$path eq ""} {
            kearc::fail "kearc bank: parameter 'n_fix' is missing, give it or a specification to take it from"
        }
        dict set params n_fix [dict get [kearc::range::compute [kearc::spec::read $path]] n_fix]
    } elseif {$path ne ""} {
        kearc::spec::read $path
    }
    if {![dict exists $params name]} {
        dict set params name kearc_bank_k[dict get $params k]
    }
    kearc::say "bank [dict get $params name]: [dict get $params bits] bits, k = [dict get $params k], n_fix = [dict get $params n_fix]"
    generate bank $params kearc::bank::schematic kearc::layout::bank
}

# Generate a resistor string
proc kearc::cli::command_string {words} {
    lassign [split_words string $words] path given
    if {$path ne ""} {
        kearc::fail "kearc string: takes no specification, got '$path'"
    }
    set params [kearc::params::check string $given {
        {n    int  1  64 required}
        {p    int  1  4  required}
        {name name {} {} {}}
    }]
    if {![dict exists $params name]} {
        dict set params name kearc_string_[dict get $params n]x[dict get $params p]
    }
    kearc::say "string [dict get $params name]: [dict get $params n] series by [dict get $params p] parallel"
    generate string $params kearc::string::schematic kearc::layout::string
}

# Dispatch a command line and return the exit status
proc kearc::main {argv} {
    set command [lindex $argv 0]
    set words [lrange $argv 1 end]
    if {$command in {"" help -h --help}} {
        puts $kearc::cli::usage
        return [expr {$command eq "" ? 2 : 0}]
    }
    if {$command ni {range bank string poles sections values gmid opamp}} {
        puts stderr "kearc: unknown command '$command'"
        puts stderr $kearc::cli::usage
        return 2
    }
    kearc::guard "kearc $command" [list kearc::cli::command_$command $words]
    return 0
}

# Run a script and turn its errors into an exit status
# A user error prints its message and gives 1, anything else its trace and 3.
# Otherwise the script's own result, or 0, is the status.
proc kearc::guard {label script} {
    if {[catch {uplevel 1 $script} result options]} {
        # Stop quietly when a reader such as head closes the pipe early
        if {[lindex [dict get $options -errorcode] 0] eq "POSIX" && [lindex [dict get $options -errorcode] 1] eq "EPIPE"} {
            return -level 2 0
        }
        if {[lindex [dict get $options -errorcode] 0] eq "KEARC"} {
            puts stderr $result
            return -level 2 1
        }
        puts stderr "$label: internal error: $result"
        puts stderr [dict get $options -errorinfo]
        return -level 2 3
    }
    return $result
}
