package ifneeded otrfold 1.0 [list source [file join $dir otrfold.tcl]]
