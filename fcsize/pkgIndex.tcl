package ifneeded fcsize 0.1 [list source [file join $dir fcsize.tcl]]
