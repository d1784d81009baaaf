package ifneeded kiesel 0.1 [list source [file join $dir kiesel.tcl]]
