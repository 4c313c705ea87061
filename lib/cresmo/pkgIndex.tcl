package ifneeded cresmo 1.0 [list apply {{dir} {
    foreach part {wave decimate offset report corner netlist model blocks conversion} {
        source [file join $dir $part.tcl]
    }
    package provide cresmo 1.0
}} $dir]
