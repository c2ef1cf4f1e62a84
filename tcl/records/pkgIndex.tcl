package ifneeded wimqfg::records 1.0 [list source [file join $dir records.tcl]]
