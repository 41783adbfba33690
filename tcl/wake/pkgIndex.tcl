package ifneeded wake 0.1 [list apply {{dir} {
    foreach file [lsort [glob -directory $dir *.tcl]] {
        if {[file tail $file] ne "pkgIndex.tcl"} {source $file}
    }
    package provide wake 0.1
}} $dir]
