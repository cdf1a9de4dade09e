package ifneeded lnameas 1.0 [list source [file join $dir lnameas.tcl]]
