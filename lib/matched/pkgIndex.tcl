package ifneeded matched 0.1 [list apply {{dir} {
    foreach part {common guard_ring caps maps finger mos rows assembly} {
        source [file join $dir $part.tcl]
    }
    package provide matched 0.1
}} $dir]
