package ifneeded lodica 0.1 [list source [file join $dir lodica.tcl]]
