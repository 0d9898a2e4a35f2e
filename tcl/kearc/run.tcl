# Run folders and tools

namespace eval kearc::run {}

# Print a progress line
proc kearc::say {message} {
    puts "kearc: $message"
    flush stdout
}

# Make a fresh run folder under build/run
proc kearc::run::folder {tag} {
    set folder [file join $kearc::root build run $tag.[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Read a text file or fail naming it
proc kearc::slurp {path} {
    if {![file readable $path]} {
        kearc::fail "kearc: $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write a text file
proc kearc::run::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run a Tcl body inside Magic in the given folder
proc kearc::run::magic {folder body} {
    if {![info exists ::env(PDK_ROOT)]} {
        kearc::fail "kearc: PDK_ROOT is not set, Magic cannot load sky130A"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        kearc::fail "kearc: Magic's rcfile $rcfile is missing"
    }
    if {[auto_execok magic] eq ""} {
        kearc::fail "kearc: magic is not on PATH"
    }

    # Wrap the body so that a Tcl error leaves a marker
    set script [join [list \
        [list lappend auto_path [file join $kearc::root tcl]] \
        {package require kearc} \
        [list addpath [file join $kearc::root cells]] \
        "if \{\[catch \{$body\} message\]\} \{" \
        {    set handle [open failed w]} \
        {    puts $handle $message} \
        {    puts $handle $::errorInfo} \
        {    close $handle} \
        "\} else \{" \
        {    close [open done w]} \
        "\}" \
        {quit -noprompt}] \n]
    write [file join $folder magic.tcl] $script\n

    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile magic.tcl < /dev/null > magic.out 2>@1} message]
    cd $here

    if {[file exists [file join $folder failed]]} {
        set handle [open [file join $folder failed]]
        set reason [lindex [split [read $handle] \n] 0]
        close $handle
        kearc::fail "kearc: Magic failed in $folder: $reason"
    }
    if {![file exists [file join $folder done]]} {
        kearc::fail "kearc: Magic stopped without finishing in $folder (exit: $message), see magic.out"
    }
}

# Move finished files into place, each by an atomic rename
proc kearc::run::install {folder files destination} {
    file mkdir $destination
    foreach name $files {
        set source [file join $folder $name]
        if {![file exists $source]} {
            kearc::fail "kearc: $name was not written in $folder"
        }
    }
    foreach name $files {
        set target [file join $destination $name]
        file copy -force [file join $folder $name] $target.part
        file rename -force $target.part $target
    }
}
