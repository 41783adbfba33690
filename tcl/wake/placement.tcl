# Placement check of a built row cell, read from its .mag file. Unit
# instances are named by their device (a, b, reference, output1, dummy)
# and a count, as wake::draw_rows names them.
proc wake::check_placement {args} {
    set caller wake::check_placement
    set settings [wake::options $caller {-layout "" -style "" -order auto} $args]
    set style [dict get $settings -style]
    wake::check_choice $caller -style $style {interdigitated common_centroid}
    set units [wake::read_units [dict get $settings -layout]]

    if {$style eq "interdigitated"} {
        set rows [wake::unit_rows $units]
        if {[llength $rows] != 1} {
            error "$caller: units lie on [llength $rows] rows, expected one"
        }
        set order [wake::row_order [lindex $rows 0]]
        set expected [dict get $settings -order]
        if {$expected ne "auto" && $order ne $expected} {
            error "$caller: order is $order, expected $expected"
        }
        return [dict create orders [list $order]]
    }

    set rows [wake::unit_rows $units]
    if {[llength $rows] != 2} {
        error "$caller: units lie on [llength $rows] rows, expected two"
    }
    set orders {}
    foreach row $rows {lappend orders [wake::row_order $row]}
    set sums {}
    foreach unit $units {
        lassign $unit token x y
        if {$token eq "dummy"} continue
        dict lappend sums $token [list $x $y]
    }
    if {[dict size $sums] != 2} {
        error "$caller: expected units of two devices, found [join [dict keys $sums] {, }]"
    }
    lassign [dict keys $sums] first second
    set centroid_first [wake::centroid [dict get $sums $first]]
    set centroid_second [wake::centroid [dict get $sums $second]]
    if {$centroid_first ne $centroid_second} {
        error "$caller: centroid of $first is at [wake::in_um $centroid_first] um, of $second at [wake::in_um $centroid_second] um"
    }
    return [dict create orders $orders centroid [wake::in_um $centroid_first]]
}

# units as {token x y}, with x and y twice the centre in internal units
proc wake::read_units {path} {
    if {$path eq "" || ![file readable $path]} {
        error "wake::check_placement: cannot read layout '$path'"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "magic"} {
        error "wake::check_placement: $path is not a Magic layout"
    }
    set units {}
    set name ""
    foreach line $lines {
        if {[regexp {^use \S+ +(\S+)( +\S+)?$} $line -> name]} {
            set transform ""
            continue
        }
        if {$name eq ""} continue
        if {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            set transform [list $a $b $c $d $e $f]
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$transform eq ""} {
                error "wake::check_placement: instance $name has no transform"
            }
            lassign $transform a b c d e f
            set x [expr {$a * ($x1 + $x2) + $b * ($y1 + $y2) + 2 * $c}]
            set y [expr {$d * ($x1 + $x2) + $e * ($y1 + $y2) + 2 * $f}]
            if {![regexp {^([a-z]+[0-9]*)_\d+$} $name -> token]} {
                error "wake::check_placement: instance $name is not a unit of a row primitive"
            }
            if {$token ne "dummy"} {set token [string toupper $token]}
            lappend units [list $token $x $y]
            set name ""
        } elseif {[string match "use *" $line] || [string match "<< *" $line]} {
            error "wake::check_placement: instance $name is cut short"
        }
    }
    if {$name ne ""} {
        error "wake::check_placement: instance $name is cut short"
    }
    if {[lsearch -exact $lines "<< end >>"] < 0} {
        error "wake::check_placement: $path is cut short before its end line"
    }
    if {[llength $units] == 0} {
        error "wake::check_placement: $path holds no unit instances"
    }
    return $units
}

# rows of units sorted by x, each at one pitch with dummies at both ends
proc wake::unit_rows {units} {
    set rows {}
    foreach unit $units {dict lappend rows [lindex $unit 2] $unit}
    set result {}
    foreach y [lsort -integer -decreasing [dict keys $rows]] {
        set row [lsort -integer -index 1 [dict get $rows $y]]
        set pitch ""
        set previous ""
        foreach unit $row {
            lassign $unit token x
            if {$previous ne ""} {
                if {$pitch eq ""} {set pitch [expr {$x - $previous}]}
                if {$x - $previous != $pitch} {
                    error "wake::check_placement: unit $token at [wake::in_um [list $x $y]] um is off the row pitch"
                }
            }
            set previous $x
        }
        if {[lindex $row 0 0] ne "dummy" || [lindex $row end 0] ne "dummy"} {
            error "wake::check_placement: row at y [wake::in_um $y] um lacks a dummy at each end"
        }
        lappend result $row
    }
    return $result
}

proc wake::row_order {row} {
    set order ""
    foreach unit $row {
        set token [lindex $unit 0]
        if {$token ne "dummy"} {append order $token}
    }
    return $order
}

# centroid as exact fractions, so that equal centroids compare equal
proc wake::centroid {points} {
    set count [llength $points]
    set sum_x 0
    set sum_y 0
    foreach point $points {
        incr sum_x [lindex $point 0]
        incr sum_y [lindex $point 1]
    }
    return [list [wake::fraction $sum_x $count] [wake::fraction $sum_y $count]]
}

proc wake::fraction {numerator denominator} {
    set a [expr {abs($numerator)}]
    set b $denominator
    while {$b != 0} {lassign [list $b [expr {$a % $b}]] a b}
    if {$a == 0} {set a 1}
    return [expr {$numerator / $a}]/[expr {$denominator / $a}]
}

# doubled internal units, or fractions of them, in um
proc wake::in_um {values} {
    set result {}
    foreach value $values {
        lassign [split $value /] numerator denominator
        if {$denominator eq ""} {set denominator 1}
        lappend result [format %.4f [expr {$numerator * $wake::grid_um / 2.0 / $denominator}]]
    }
    return $result
}
