package ifneeded mercs 0.1 [list source [file join $dir mercs.tcl]]
