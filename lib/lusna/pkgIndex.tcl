package ifneeded lusna 0.1 [list source [file join $dir lusna.tcl]]
