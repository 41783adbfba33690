# Rectangles, in internal units, that the edit cell keeps free of the given
# layers with the margin all round, stored in the cell's property
# free_region as a flat list in um.
proc wake::free_region {boxes margin layers} {
    set caller wake::free_region
    if {[llength $boxes] == 0} {
        wake::fail $caller "no rectangles given"
    }
    set values {}
    foreach box $boxes {
        if {[llength $box] != 4 || ![string is list $box]} {
            wake::fail $caller "a rectangle needs four numbers, got {$box}"
        }
        foreach value $box {
            if {![string is integer -strict $value]} {
                wake::fail $caller "a rectangle needs four numbers, got {$box}"
            }
        }
        lassign $box x1 y1 x2 y2
        set span [lmap value $box {expr {$value * $wake::grid_um}}]
        if {$x2 <= $x1 || $y2 <= $y1} {
            wake::fail $caller "the rectangle {$span} um is empty"
        }
        set found [wake::occupied [wake::grow $box $margin] $layers]
        if {$found ne ""} {
            wake::fail $caller "the rectangle {$span} um, with [expr {$margin * $wake::grid_um}] um round it, holds $found"
        }
        lappend values {*}[lmap value $span {format %.3f $value}]
    }
    property free_region $values
    return $values
}
