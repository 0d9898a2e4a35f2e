# Generators and the Magic runner

source [file join [file dirname [info script]] common.tcl]

test magic-loads-package {the package loads inside Magic} -body {
    set folder [kearc::run::folder tests-magic]
    kearc::run::magic $folder {puts "version [package present kearc]"}
    set handle [open [file join $folder magic.out]]
    set text [read $handle]
    close $handle
    file delete -force $folder
    regexp {version 0\.1} $text
} -result 1

# Write a stand-in schematic
proc stub_schematic {params} {
    return ".subckt [dict get $params name] A\n.ends\n"
}

test generate-failure-writes-nothing {a layout error leaves nothing under build/} -body {
    set name kearc_stub_failure
    set status [catch {kearc::cli::generate stub [dict create name $name] stub_schematic kearc::layout::no_such_proc} message]
    list $status [regexp {Magic failed} $message] \
        [file exists [file join $::repository build mag $name.mag]] \
        [file exists [file join $::repository build spice $name.spice]] \
        [llength [glob -nocomplain -directory [file join $::repository build run] stub-$name.*]]
} -result {1 1 0 0 0}

test generate-no-save-writes-nothing {a layout that saves nothing installs nothing} -body {
    set name kearc_stub_unsaved
    set status [catch {kearc::cli::generate stub [dict create name $name] stub_schematic list} message]
    list $status [regexp {was not written} $message] \
        [file exists [file join $::repository build spice $name.spice]]
} -result {1 1 0}

cleanupTests
