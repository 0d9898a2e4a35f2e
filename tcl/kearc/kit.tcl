# Kit parameters

namespace eval kearc::kit {}

# Locate the kit's combined model folder
proc kearc::kit::models {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        kearc::fail "kearc: PDK_ROOT is not set"
    }
    set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set folder [file join $::env(PDK_ROOT) $kit libs.tech combined]
    if {![file isdirectory $folder]} {
        kearc::fail "kearc: kit '$kit' has no combined models under $::env(PDK_ROOT)"
    }
    return $folder
}

# Match a pattern or fail naming what was sought
proc kearc::kit::pick {text pattern what path} {
    set groups [regexp -inline -- $pattern $text]
    if {[llength $groups] < 2} {
        kearc::fail "kearc: cannot read $what from $path"
    }
    return [lrange $groups 1 end]
}

# Read a corner parameter at its corner value
proc kearc::kit::corner_param {path name} {
    set text [kearc::slurp $path]
    set number {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
    lassign [pick $text "\\.param\\s+$name\\s*=\\s*\\{$number\\s*\\+\\s*corner_factor\\s*\\*\\s*$number\\}" $name $path] base offset
    return [expr {$base + $offset}]
}

# Gather the resistor and MiM parameters the bank range needs
proc kearc::kit::parameters {} {
    set folder [models]
    set continuous [file join $folder continuous]
    set number {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
    set result [dict create]

    # Sheet resistance, head scale and MiM terms at each corner
    foreach corner {low nom high} {
        set res [file join $continuous parameters_res_$corner.spice]
        set cap [file join $continuous parameters_cap_$corner.spice]
        dict set result rs $corner [corner_param $res sw_sky130_fd_pr__res_xhigh_po_rs]
        dict set result head_scale $corner [corner_param $res sw_poly_head_res]
        dict set result ca $corner [expr {[corner_param $cap sw_cap_mim_ca] * 1e15}]
        dict set result dw $corner [expr {[corner_param $cap sw_cap_mim_dw] * 1e6}]
    }

    # Poly width bias of the fet corners, in um
    foreach corner {ss ff} {
        set fet [file join $continuous parameters_fet_$corner.spice]
        dict set result polycd $corner [expr {[corner_param $fet sw_polycd] * 1e6}]
    }

    # Body and head equations of res_xhigh_po
    set path [file join $continuous models_resistors.spice]
    set text [kearc::slurp $path]
    if {![regexp {\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends\s+sky130_fd_pr__res_xhigh_po} $text body]} {
        kearc::fail "kearc: cannot find res_xhigh_po in $path"
    }
    lassign [pick $body "leff = \\{l-$number\\}" "leff" $path] lcut
    lassign [pick $body "weff = \\{w-$number\\+2\\*sw_polycd\\}" "weff" $path] wcut
    lassign [pick $body "rhead0 = \\{$number/\\(weff-$number\\*max\\($number-w,0\\)\\+$number\\)\\}" "rhead0" $path] \
        head_num crowd crowd_width head_width
    lassign [pick $body "\\.model resbody r tc1 = \\{$number$number\\*sw_sky130_fd_pr__res_xhigh_po_rs\\} tc2 = $number tnom = $number" "resbody" $path] \
        body_tc1 body_tc1_rs body_tc2 body_tnom
    lassign [pick $body "\\.model reshead r tc1 = $number tc2 = $number tnom = $number" "reshead" $path] \
        head_tc1 head_tc2 head_tnom
    foreach key {lcut wcut head_num crowd crowd_width head_width body_tc1 body_tc1_rs body_tc2 body_tnom head_tc1 head_tc2 head_tnom} {
        dict set result $key [set $key]
    }
    return $result
}

# Model lines of a process corner with its passives at low, nom or high
# The kit pairs its passive corners with typical transistors only, so the
# section of the process is written out with its passive files swapped.
proc kearc::kit::corner_lines {process passives} {
    if {$process ni {tt ss ff sf fs}} {
        kearc::fail "kearc: process corner '$process' is not one of tt, ss, ff, sf, fs"
    }
    if {$passives ni {low nom high}} {
        kearc::fail "kearc: passive corner '$passives' is not one of low, nom, high"
    }
    set folder [models]
    set path [file join $folder sky130.lib.spice]
    set section {}
    set inside 0
    foreach line [split [kearc::slurp $path] \n] {
        if {[regexp "^\\.lib\\s+$process\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.endl} $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend section $line
        }
    }
    if {$inside != 2} {
        kearc::fail "kearc: $path has no whole section $process"
    }
    set rescap [expr {$passives eq "nom" ? "typical" : $passives}]
    set lines {}
    foreach line $section {
        set line [::string trim $line]
        if {$line eq "" || [::string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.param\s} $line]} {
            lappend lines $line
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?$} $line -> file]} {
            set file [::string map [list res_nom res_$passives cap_nom cap_$passives \
                res_typical__cap_typical res_${rescap}__cap_$rescap] $file]
            set included [file join $folder $file]
            if {![file readable $included]} {
                kearc::fail "kearc: $path section $process includes $included, which cannot be read"
            }
            lappend lines ".include $included"
        } else {
            kearc::fail "kearc: cannot read line '$line' of section $process in $path"
        }
    }
    return $lines
}
