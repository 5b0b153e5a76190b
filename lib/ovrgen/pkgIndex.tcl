package ifneeded ovrgen 0.1 [list source [file join $dir ovrgen.tcl]]
