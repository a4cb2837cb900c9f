package ifneeded slarin 0.1 [list source [file join $dir slarin.tcl]]
