package ifneeded naptile 0.1 [list source [file join $dir naptile.tcl]]
