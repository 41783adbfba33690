# marker lines for magic_batch.py
proc report {body} {
    if {[catch {uplevel 1 $body} result]} {
        puts "ERROR [join [split $result \n] { }]"
    } else {
        puts "RESULT ok [join [split $result \n] { }]"
    }
}

# Magic has no query for the paint of a cell, so the cell is saved into the
# working folder and its rectangles, instances and labels are counted there.
proc report_cell {cell} {
    set others [lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
    set others [lsearch -all -inline -not -exact $others $cell]
    load $cell
    save $cell
    set handle [open $cell.mag]
    set lines [split [read $handle] \n]
    close $handle

    set paint 0
    set instances 0
    set labels 0
    set layer ""
    foreach line $lines {
        regexp {^<< (\S+) >>$} $line -> layer
        switch -glob -- $line {
            "rect *" {if {$layer ne "checkpaint"} {incr paint}}
            "use *" {incr instances}
            "rlabel *" - "flabel *" {incr labels}
        }
    }
    puts "CELL paint $paint instances $instances labels $labels others [llength $others]"
}

# orders of a drawn row cell, spelled as wake::check_placement spells them
proc row_orders {drawn} {
    lmap order [dict get $drawn orders] {string toupper [join $order ""]}
}

# check result as one flat line, the centroid only for common centroid
proc placement {args} {
    set found [wake::check_placement {*}$args]
    set words [list orders {*}[dict get $found orders]]
    if {[dict exists $found centroid]} {
        lappend words centroid {*}[dict get $found centroid]
    }
    return $words
}

# origin that sets a copy of a primitive drawn at the origin beside it, to
# the right or with side -1 to the left, gap grid units apart
proc beside {drawn {gap 0} {side 1}} {
    lassign [dict get $drawn extent] x1 y1 x2 y2
    return [list [expr {$side * ($x2 - $x1 + $gap) * $wake::grid_um}] 0]
}

# origin at the centre of a drawn primitive, on the 0.01 um grid
proc centre {drawn} {
    lassign [dict get $drawn extent] x1 y1 x2 y2
    return [lmap value [list [expr {$x1 + $x2}] [expr {$y1 + $y2}]] {
        expr {round($value * $wake::grid_um * 50) / 100.0}
    }]
}

# Magic's full rules on a cell, as a count and a reason for each rule that
# fails, joined by semicolons, empty when clean
proc drc_marks {cell} {
    load $cell
    select top cell
    expand
    drc euclidean on
    drc style drc(full)
    box grow c 10um
    drc check
    drc catchup
    set marks {}
    foreach {why boxes} [drc listall why] {
        lappend marks "[llength $boxes] $why"
    }
    return [join $marks "; "]
}
