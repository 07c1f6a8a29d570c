package ifneeded mat 0.1 [list source [file join $dir mat.tcl]]
