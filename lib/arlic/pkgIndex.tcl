package ifneeded arlic 0.1 [list source [file join $dir arlic.tcl]]
