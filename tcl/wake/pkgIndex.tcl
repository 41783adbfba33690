package ifneeded wake 0.1 [list apply {{dir} {
    foreach file {common.tcl row.tcl pair.tcl mirror_row.tcl placement.tcl} {
        source [file join $dir $file]
    }
    package provide wake 0.1
}} $dir]
