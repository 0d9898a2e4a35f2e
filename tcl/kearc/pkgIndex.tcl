package ifneeded kearc 0.1 [list source [file join $dir kearc.tcl]]
