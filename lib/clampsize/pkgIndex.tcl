package ifneeded clampsize 0.1 [list source [file join $dir clampsize.tcl]]
