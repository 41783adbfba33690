namespace eval wake {
    variable tap_layers {
        p {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        n {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    }
    variable tap_contacts {
        p {psubdiffcont mvpsubdiffcont}
        n {nsubdiffcont mvnsubdiffcont}
    }
}

# Guard-ring check of a built layout. Each set names instances of the top
# cell, the ring type (p, n or deep) and the net, and deep sets a well net.
# RC extraction cannot see a missing ring, so the rings are found from the
# tap geometry of the flattened cell and their nets from its labels.
proc wake::check_guard_rings {args} {
    set caller wake::check_guard_rings
    set settings [wake::options $caller {-layout "" -sets ""} $args]
    set path [dict get $settings -layout]
    set sets [wake::ring_sets $caller [dict get $settings -sets]]
    if {$path eq "" || ![file readable $path]} {
        error "$caller: cannot read layout '$path'"
    }
    set handle [open $path]
    set first [gets $handle]
    close $handle
    if {$first ne "magic"} {
        error "$caller: $path is not a Magic layout"
    }

    # top cell and the bounds of each set
    set cell [file rootname [file tail $path]]
    set folder [file dirname [file normalize $path]]
    path search [concat $folder [path search]]
    load $cell
    if {[cellname list self] ne $cell} {
        error "$caller: Magic could not load $path"
    }
    units internal
    set children [cellname list childinst $cell]
    set bounds {}
    foreach set $sets {
        set name [dict get $set name]
        foreach instance [dict get $set instances] {
            if {$instance ni $children} {
                error "$caller: set $name names $instance, which is not an instance of $cell"
            }
        }
        dict set bounds $name [wake::instance_bounds [dict get $set instances]]
    }

    # flat copy of the layers
    set flat ${cell}_rings_flat
    flatten $flat
    load $flat
    units internal
    lassign [wake::cell_layers $flat] layers flat_bounds
    set window [wake::grow $flat_bounds 100]

    set failures {}
    set report {}
    foreach set $sets {
        set name [dict get $set name]
        set box [dict get $bounds $name]
        set rings {}
        switch [dict get $set type] {
            p {lappend rings p [dict get $set net]}
            n {lappend rings n [dict get $set net]}
            deep {lappend rings p [dict get $set net] n [dict get $set well_net]}
        }
        foreach {type net} $rings {
            set problem [wake::ring_problem $layers $window $box $type $net]
            if {$problem ne ""} {
                lappend failures "set $name: the $type-tap ring on $net $problem"
            } else {
                lappend report [list $name $type $net]
            }
        }
        if {[dict get $set type] eq "deep" && ![wake::covers $layers dnwell $box]} {
            lappend failures "set $name: the deep n-well does not cover the set"
        }
    }
    load $cell
    cellname delete $flat
    wake::drop_scratch
    if {[llength $failures] > 0} {
        error "$caller: [join $failures {; }]"
    }
    return $report
}

# sets as a list of dicts, each checked in full
proc wake::ring_sets {caller sets} {
    if {[catch {llength $sets} count] || $count == 0} {
        error "$caller: -sets must list 1 or more sets, got '$sets'"
    }
    set names {}
    foreach set $sets {
        if {[catch {dict size $set}]} {
            error "$caller: set '$set' is not a list of keys and values"
        }
        foreach key {name instances type net} {
            if {![dict exists $set $key] || [dict get $set $key] eq ""} {
                error "$caller: set '$set' has no $key"
            }
        }
        set name [dict get $set name]
        if {$name in $names} {
            error "$caller: set $name is given twice"
        }
        lappend names $name
        set type [dict get $set type]
        if {$type ni {p n deep}} {
            error "$caller: set $name has type '$type', allowed are p, n, deep"
        }
        if {$type eq "deep" && (![dict exists $set well_net] || [dict get $set well_net] eq "")} {
            error "$caller: set $name of type deep has no well_net"
        }
        foreach key [dict keys $set] {
            if {$key ni {name instances type net well_net}} {
                error "$caller: set $name has unknown key '$key'"
            }
        }
    }
    return $sets
}

# Empty when a closed ring of the tap type on the net encloses the box and
# carries contacts on all four sides, otherwise what is wrong.
proc wake::ring_problem {layers window box type net} {
    variable tap_layers
    variable tap_contacts
    set rects {}
    foreach layer [dict get $tap_layers $type] {
        if {![dict exists $layers $layer]} continue
        foreach rect [dict get $layers $layer] {lappend rects [linsert $rect end $layer]}
    }
    set contacts {}
    foreach layer [dict get $tap_contacts $type] {
        if {[dict exists $layers $layer]} {lappend contacts {*}[dict get $layers $layer]}
    }

    set other_nets {}
    set open_around 0
    set open_on_net 0
    foreach piece [wake::pieces $rects] {
        if {![wake::encloses $piece $window $box]} {
            if {[wake::surrounds $piece $box]} {
                set open_around 1
                if {$net in [wake::net_labels [lindex $piece 0]]} {set open_on_net 1}
            }
            continue
        }
        set labels [wake::net_labels [lindex $piece 0]]
        if {$net ni $labels} {
            lappend other_nets {*}[expr {[llength $labels] ? $labels : {no labelled net}}]
            continue
        }
        set missing_sides [wake::uncontacted_sides $piece $contacts $box]
        if {[llength $missing_sides] == 0} {
            return ""
        }
        return "has no contacts on its [join $missing_sides { and }] side"
    }
    # an open ring on the net outranks closed rings on other nets
    if {$open_on_net} {
        return "has a gap"
    }
    if {[llength $other_nets] > 0} {
        return "is missing; the closed $type-tap rings around the set are on [join [lsort -unique $other_nets] {, }]"
    }
    if {$open_around} {
        return "has a gap"
    }
    return "is missing"
}

# connected pieces of a rectangle list, touching counts
proc wake::pieces {rects} {
    set count [llength $rects]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {lappend parent $index}
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $rects $first] ax1 ay1 ax2 ay2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $rects $second] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set root_first [wake::root $parent $first]
                set root_second [wake::root $parent $second]
                lset parent $root_first $root_second
            }
        }
    }
    set groups {}
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [wake::root $parent $index] [lindex $rects $index]
    }
    return [dict values $groups]
}

proc wake::root {parent index} {
    while {[lindex $parent $index] != $index} {set index [lindex $parent $index]}
    return $index
}

# Flood the free cells of a grid cut at every rectangle edge, from inside
# the box. The piece encloses the box when the flood never reaches the window.
proc wake::encloses {rects window box} {
    set xs [list [lindex $window 0] [lindex $window 2] [lindex $box 0] [lindex $box 2]]
    set ys [list [lindex $window 1] [lindex $window 3] [lindex $box 1] [lindex $box 3]]
    foreach rect $rects {
        lappend xs [lindex $rect 0] [lindex $rect 2]
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set blocked {}
    set start ""
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    dict set blocked $i,$j 1
                    break
                }
            }
            if {$start eq "" && ![dict exists $blocked $i,$j]
                && $x > [lindex $box 0] && $x < [lindex $box 2]
                && $y > [lindex $box 1] && $y < [lindex $box 3]} {
                set start [list $i $j]
            }
        }
    }
    if {$start eq ""} {
        return 0
    }
    set seen [dict create [join $start ,] 1]
    set queue [list $start]
    while {[llength $queue] > 0} {
        lassign [lindex $queue 0] i j
        set queue [lrange $queue 1 end]
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            return 0
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set key [expr {$i + $di}],[expr {$j + $dj}]
            if {[dict exists $seen $key] || [dict exists $blocked $key]} continue
            dict set seen $key 1
            lappend queue [list [expr {$i + $di}] [expr {$j + $dj}]]
        }
    }
    return 1
}

# a piece with parts on all four sides of the box
proc wake::surrounds {rects box} {
    lassign $box bx1 by1 bx2 by2
    set sides {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $bx1} {dict set sides left 1}
        if {$x1 >= $bx2} {dict set sides right 1}
        if {$y2 <= $by1} {dict set sides bottom 1}
        if {$y1 >= $by2} {dict set sides top 1}
    }
    return [expr {[dict size $sides] == 4}]
}

proc wake::uncontacted_sides {piece contacts box} {
    lassign $box bx1 by1 bx2 by2
    set found {}
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        set inside 0
        foreach rect $piece {
            lassign $rect rx1 ry1 rx2 ry2
            if {$x1 >= $rx1 && $x2 <= $rx2 && $y1 >= $ry1 && $y2 <= $ry2} {set inside 1; break}
        }
        if {!$inside} continue
        if {$x2 <= $bx1} {dict set found left 1}
        if {$x1 >= $bx2} {dict set found right 1}
        if {$y2 <= $by1} {dict set found bottom 1}
        if {$y1 >= $by2} {dict set found top 1}
    }
    set missing {}
    foreach side {left right bottom top} {
        if {![dict exists $found $side]} {lappend missing $side}
    }
    return $missing
}

# Label names on the net through one rectangle of the flat cell, whose
# layer is named so that a deep n-well under it is not taken instead.
proc wake::net_labels {rect} {
    lassign $rect x1 y1 x2 y2 layer
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    select clear
    box values $x $y $x $y
    select net $layer
    set labels {}
    foreach label [lindex [what -list] 1] {
        lappend labels [lindex $label 0]
    }
    select clear
    return [lsort -unique $labels]
}

proc wake::covers {layers layer box} {
    if {![dict exists $layers $layer]} {
        return 0
    }
    lassign $box bx1 by1 bx2 by2
    foreach rect [dict get $layers $layer] {
        lassign $rect x1 y1 x2 y2
        if {$x1 <= $bx1 && $y1 <= $by1 && $x2 >= $bx2 && $y2 >= $by2} {
            return 1
        }
    }
    return 0
}
