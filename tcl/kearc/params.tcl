# Parameter checking

namespace eval kearc::params {}

# Raise a user error that names the command
proc kearc::fail {message} {
    return -code error -errorcode {KEARC USER} $message
}

# Split key=value words into a dict
proc kearc::params::parse {command words} {
    set given [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
            kearc::fail "kearc $command: '$word' is not a key=value parameter"
        }
        if {[dict exists $given $key]} {
            kearc::fail "kearc $command: parameter '$key' is given twice"
        }
        dict set given $key $value
    }
    return $given
}

# Describe the allowed values of one schema entry
proc kearc::params::allowed {kind lo hi} {
    switch -- $kind {
        int    { return "a whole number from $lo to $hi" }
        real   { return "a number from $lo to $hi" }
        name   { return "a cell name of letters, digits and underscores" }
        choice { return "one of: [join $lo {, }]" }
        path   { return "a file path" }
        multiples { return "whole numbers from $lo to $hi separated by commas" }
        reals  { return "numbers from $lo to $hi separated by commas" }
    }
    error "unknown parameter kind $kind"
}

# Check one value against its kind and range
proc kearc::params::value {command key kind lo hi value} {
    set range [allowed $kind $lo $hi]
    set bad "kearc $command: $key must be $range, got '$value'"
    switch -- $kind {
        int {
            if {![regexp {^[+-]?[0-9]+$} $value]} { kearc::fail $bad }
            scan $value %d number
            if {$number < $lo || $number > $hi} { kearc::fail $bad }
            return $number
        }
        real {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
                kearc::fail $bad
            }
            if {$value < $lo || $value > $hi} { kearc::fail $bad }
            return [expr {double($value)}]
        }
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value] || [string length $value] > 64} {
                kearc::fail $bad
            }
            return $value
        }
        choice {
            if {$value ni $lo} { kearc::fail $bad }
            return $value
        }
        path {
            if {$value eq ""} { kearc::fail $bad }
            return $value
        }
        multiples {
            if {![regexp {^[0-9]+(,[0-9]+)*$} $value]} { kearc::fail $bad }
            foreach number [split $value ,] {
                scan $number %d number
                if {$number < $lo || $number > $hi} { kearc::fail $bad }
            }
            return $value
        }
        reals {
            set numbers {}
            foreach number [split $value ,] {
                if {![string is double -strict $number] || [string match -nocase *nan* $number]
                    || [string match -nocase *inf* $number] || $number < $lo || $number > $hi} {
                    kearc::fail $bad
                }
                lappend numbers [expr {double($number)}]
            }
            return [join $numbers ,]
        }
    }
}

# Check given parameters against a schema of {key kind lo hi default}
proc kearc::params::check {command given schema} {
    set known {}
    foreach entry $schema {
        lappend known [lindex $entry 0]
    }
    dict for {key value} $given {
        if {$key ni $known} {
            kearc::fail "kearc $command: unknown parameter '$key' (known: [join $known {, }])"
        }
    }

    set checked [dict create]
    foreach entry $schema {
        lassign $entry key kind lo hi default
        if {[dict exists $given $key]} {
            dict set checked $key [value $command $key $kind $lo $hi [dict get $given $key]]
        } elseif {$default ne "required"} {
            if {$default ne ""} {
                dict set checked $key $default
            }
        } else {
            kearc::fail "kearc $command: parameter '$key' is missing, it must be [allowed $kind $lo $hi]"
        }
    }
    return $checked
}

# Read a bench script's SPEC and workers=N, as {path workers}
# The specification may also come first as spec=SPEC, and extra holds further
# schema entries, whose values follow in that order.
proc kearc::params::spec_workers {script argv {extra {}}} {
    set path [lindex $argv 0]
    regexp {^spec=(.*)$} $path -> path
    if {$path eq "" || [string first = $path] >= 0} {
        set words [concat {workers=N} [lmap entry $extra {string cat [lindex $entry 0] = [string toupper [lindex $entry 0]]}]]
        kearc::fail "usage: tclsh benches/$script.tcl SPEC [join [lmap word $words {string cat \[ $word \]}]]"
    }
    set params [check $script [parse $script [lrange $argv 1 end]] [concat {
        {workers  int    1 8 2}
    } $extra]]
    return [concat [list $path [dict get $params workers]] [lmap entry $extra {dict get $params [lindex $entry 0]}]]
}
