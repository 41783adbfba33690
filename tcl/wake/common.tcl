namespace eval wake {
    # layout grid of sky130A in Magic, 5 nm per internal unit
    variable grid_um 0.005

    # devices the row primitives draw, with the well they need
    variable devices {
        nfet_01v8     {well none}
        nfet_01v8_lvt {well none}
        pfet_01v8     {well nwell}
        pfet_01v8_lvt {well nwell}
        pfet_01v8_hvt {well nwell}
    }

    variable width_max_um 50
    variable length_max_um 20
    variable split_contact_length_um 0.26

    # placement of the primitive being drawn, set by wake::at
    variable origin_max_um 10000
    variable site {caller "" origin {0 0} offset {0 0} prefix ""}

    # A block turns this off while it draws its primitives, whose track and
    # ring labels then name inner nets rather than ports of the block.
    variable label_ports 1
}

proc wake::fail {caller message} {
    return -code error -errorcode [list WAKE OPTION] "$caller: $message"
}

# option parsing
# A missing value is left empty, so that the option's own check names its
# allowed range. A known option name in a value's place starts a new option.
proc wake::options {caller defaults arguments} {
    set result $defaults
    set given {}
    set index 0
    while {$index < [llength $arguments]} {
        set option [lindex $arguments $index]
        if {![dict exists $defaults $option]} {
            wake::fail $caller "unknown option $option, allowed are [join [lsort [dict keys $defaults]] {, }]"
        }
        if {$option in $given} {
            wake::fail $caller "$option is given twice, give each option once"
        }
        lappend given $option
        set value [lindex $arguments [expr {$index + 1}]]
        if {$index + 1 >= [llength $arguments] || [dict exists $defaults $value]} {
            dict set result $option ""
            incr index
        } else {
            dict set result $option $value
            incr index 2
        }
    }
    return $result
}

proc wake::check_device {caller option value} {
    variable devices
    set allowed [join [dict keys $devices] {, }]
    if {![dict exists $devices $value]} {
        wake::fail $caller "$option $value is not a device of the kit that this primitive draws, allowed are $allowed"
    }
    if {[info commands ::sky130::sky130_fd_pr__${value}_draw] eq ""} {
        wake::fail $caller "$option $value has no generator loaded, start Magic with the kit's sky130A.magicrc"
    }
}

# the kit's own minimum width and length of a device
proc wake::device_minimum {device key} {
    set defaults [::sky130::sky130_fd_pr__${device}_defaults]
    return [dict get $defaults $key]
}

proc wake::check_real {caller option value minimum maximum unit {grid ""}} {
    if {$grid eq ""} {set grid $wake::grid_um}
    if {![regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        wake::fail $caller "$option must be a number from $minimum to $maximum $unit, got '$value'"
    }
    if {$value < $minimum - 1e-9 || $value > $maximum + 1e-9} {
        wake::fail $caller "$option must be from $minimum to $maximum $unit, got $value"
    }
    if {abs(round($value / $grid) * $grid - $value) > 1e-9} {
        wake::fail $caller "$option must lie on the $grid um grid, from $minimum to $maximum $unit, got $value"
    }
}

# Leading zeros are refused, because Tcl reads them as octal.
proc wake::check_integer {caller option value minimum maximum} {
    if {![regexp {^-?(0|[1-9][0-9]*)$} $value]} {
        wake::fail $caller "$option must be a whole number from $minimum to $maximum, got '$value'"
    }
    if {$value < $minimum || $value > $maximum} {
        wake::fail $caller "$option must be from $minimum to $maximum, got $value"
    }
}

proc wake::check_choice {caller option value choices} {
    if {$value ni $choices} {
        wake::fail $caller "$option must be one of [join $choices {, }], got '$value'"
    }
}

proc wake::check_net {caller option value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        wake::fail $caller "$option must be a net name of letters, digits and underscores starting with a letter, got '$value'"
    }
}

# device size options shared by the row primitives
proc wake::check_size {caller settings} {
    set device [dict get $settings -device]
    wake::check_device $caller -device $device
    wake::check_real $caller -w [dict get $settings -w] \
        [wake::device_minimum $device wmin] $wake::width_max_um um
    wake::check_real $caller -l [dict get $settings -l] \
        [wake::device_minimum $device lmin] $wake::length_max_um um
    wake::check_integer $caller -nf [dict get $settings -nf] 1 2
    # Below this length the kit's generator alternates gate contacts above
    # and below the fingers, where the rows route drains and sources.
    if {[dict get $settings -nf] == 2 && [dict get $settings -l] < $wake::split_contact_length_um} {
        wake::fail $caller "-l must be from $wake::split_contact_length_um to $wake::length_max_um um with -nf 2, got [dict get $settings -l]"
    }
    wake::check_integer $caller -dummies [dict get $settings -dummies] 1 4
    set bulk [dict get $settings -bulk]
    if {$bulk eq "auto"} {
        dict set settings -bulk [expr {[wake::well $device] eq "nwell" ? "vdd" : "vss"}]
    }
    wake::check_net $caller -bulk [dict get $settings -bulk]
    return $settings
}

# -origin and -prefix of a primitive, checked and kept for wake::at
proc wake::check_site {caller settings} {
    set origin [dict get $settings -origin]
    set limit $wake::origin_max_um
    set allowed "x and y from -$limit to $limit um on the $wake::grid_um um grid"
    if {[catch {llength $origin} count] || $count != 2} {
        wake::fail $caller "-origin must be a list of $allowed, got '$origin'"
    }
    foreach value $origin {
        wake::check_real $caller -origin $value -$limit $limit um
    }
    set prefix [dict get $settings -prefix]
    if {$prefix ne "" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $prefix]} {
        wake::fail $caller "-prefix must be empty or a name of letters, digits and underscores starting with a letter, got '$prefix'"
    }
    return [dict create caller $caller origin $origin \
                offset [lmap value $origin {wake::internal $value}] prefix $prefix]
}

# Run a drawing script with every coordinate moved to the site's origin and
# every instance name led by its prefix.
proc wake::at {placement script} {
    set before $wake::site
    set wake::site $placement
    try {
        return [uplevel 1 $script]
    } finally {
        set wake::site $before
    }
}

proc wake::moved {box} {
    lassign [dict get $wake::site offset] dx dy
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc wake::instance_name {name} {
    set prefix [dict get $wake::site prefix]
    return [expr {$prefix eq "" ? $name : "${prefix}_$name"}]
}

# instance of cell with its lower left corner at x y, before the move
proc wake::place {cell x y name {orientation ""}} {
    lassign [dict get $wake::site offset] dx dy
    box values [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    getcell $cell {*}$orientation
    identify [wake::instance_name $name]
}

# Stop before drawing when the extent, moved to the origin, overlaps or
# touches what the edit cell already holds on the given layers (all layers
# when none are given), or when one of the names is taken. The unit cell
# that was made for the primitive is dropped again when nothing uses it.
proc wake::claim {extent layers names unit} {
    set caller [dict get $wake::site caller]
    lassign [wake::moved $extent] x1 y1 x2 y2
    set found [wake::occupied [list [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]] $layers]
    if {$found ne ""} {
        wake::drop_unit $unit
        set span [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $wake::grid_um}}]
        wake::fail $caller "-origin {[dict get $wake::site origin]} puts its extent {$span} um over $found already in the edit cell, choose an origin where it touches nothing"
    }
    set taken [cellname list childinst [cellname list self]]
    foreach name $names {
        set name [wake::instance_name $name]
        if {$name in $taken} {
            wake::drop_unit $unit
            wake::fail $caller "-prefix '[dict get $wake::site prefix]' names an instance $name, which the edit cell already holds, give each primitive of a cell its own -prefix"
        }
    }
}

# Paint of the edit cell and its subcells in the area, as a phrase. Subcells
# are expanded for the query, so that their own paint is what is found.
proc wake::occupied {area layers} {
    box values {*}$area
    expand
    if {$layers eq ""} {
        select area
    } else {
        select area [join $layers ,]
    }
    lassign [what -list] paint labels cells
    select clear
    box values {*}$area
    unexpand
    set found {}
    if {$paint ne ""} {lappend found "paint of [join [lsort -unique $paint] {, }]"}
    if {$labels ne ""} {lappend found "labels [join [lsort -unique [lmap label $labels {lindex $label 0}]] {, }]"}
    if {$cells ne ""} {lappend found "instances [join [lsort -unique [lmap cell $cells {lindex $cell 0}]] {, }]"}
    return [join $found " and "]
}

proc wake::drop_unit {cell} {
    if {[cellname list parents $cell] eq ""} {
        cellname delete $cell
        file delete [file join [wake::scratch_folder] $cell.mag]
    }
}

proc wake::well {device} {
    variable devices
    return [dict get $devices $device well]
}

proc wake::internal {um} {
    return [expr {int(round($um / $wake::grid_um))}]
}

proc wake::paint_box {layer x1 y1 x2 y2} {
    lassign [dict get $wake::site offset] dx dy
    box values [expr {min($x1, $x2) + $dx}] [expr {min($y1, $y2) + $dy}] \
        [expr {max($x1, $x2) + $dx}] [expr {max($y1, $y2) + $dy}]
    paint $layer
}

# unit device from the kit's generator
proc wake::unit_cell {device w l nf} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device \
        w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 full_metal 1]
    return [list cell $cell w $w l $l {*}[wake::unit_geometry $cell]]
}

# Magic has no query for the rectangles of a layer, so the unit is saved
# to a scratch file and its contacts and first metal are read back.
proc wake::unit_geometry {cell} {
    lassign [wake::cell_layers $cell] layers bbox

    set contacts {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $layers $layer]} {lappend contacts {*}[dict get $layers $layer]}
    }
    set contacts [lsort -integer -index 0 $contacts]
    set metal [dict get $layers metal1]
    set strips {}
    foreach contact $contacts {
        lappend strips [wake::touching_bounds $contact $metal]
    }
    set pads {}
    foreach contact [lsort -integer -index 0 [dict get $layers polycont]] {
        lappend pads [wake::touching_bounds $contact $metal]
    }
    set active {1e9 1e9 -1e9 -1e9}
    set gate_length 0
    foreach layer {ndiff pdiff nmos pmos nmoslvt pmoslvt pmoshvt} {
        if {![dict exists $layers $layer]} continue
        foreach rect [dict get $layers $layer] {
            set active [wake::union $active $rect]
            if {[string match *mos* $layer]} {
                set gate_length [expr {[lindex $rect 2] - [lindex $rect 0]}]
            }
        }
    }

    # source and drain diffusion, which the latch-up rules measure
    set diffusions {}
    set spread {1e9 1e9 -1e9 -1e9}
    foreach layer {ndiff ndiffc pdiff pdiffc} {
        if {![dict exists $layers $layer]} continue
        foreach rect [dict get $layers $layer] {
            lappend diffusions $rect
            set spread [wake::union $spread $rect]
        }
    }
    if {[llength $strips] < 2 || [llength $pads] < 1 || $gate_length == 0 || [llength $diffusions] == 0} {
        error "wake: unit $cell has no recognisable terminals"
    }
    return [list bbox $bbox strips $strips pads $pads \
                active [list [lindex $active 0] [lindex $active 2]] gate_length $gate_length \
                diffusions $diffusions diffusion [list [lindex $spread 1] [lindex $spread 3]]]
}

# common bounds of instances of the edit cell, in internal units
proc wake::instance_bounds {instances} {
    set bounds ""
    foreach instance $instances {
        select clear
        select cell $instance
        set bounds [expr {$bounds eq "" ? [select bbox] : [wake::union $bounds [select bbox]]}]
    }
    select clear
    return $bounds
}

# rectangles of each layer of a generated cell, and their bounds
proc wake::cell_layers {cell} {
    cellname filepath $cell [wake::scratch_folder]
    writeall force $cell
    set layers [wake::read_mag_layers [file join [wake::scratch_folder] $cell.mag]]
    set bbox {1e9 1e9 -1e9 -1e9}
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} continue
        foreach rect $rects {
            set bbox [wake::union $bbox $rect]
        }
    }
    return [list $layers $bbox]
}

proc wake::scratch_folder {} {
    variable scratch
    if {![info exists scratch]} {
        set scratch [file join [pwd] build scratch [pid]]
        file mkdir $scratch
    }
    return $scratch
}

# Magic leaves out the magscale line of a cell whose corners all lie on its
# lambda grid, and then writes the cell in lambda, not in internal units.
proc wake::read_mag_layers {path} {
    lassign [tech lambda] lambda_numerator lambda_denominator
    set numerator 1
    set denominator 1
    set layers {}
    set layer ""
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} continue
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set rect {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend rect [expr {$value * $numerator * $lambda_denominator / ($denominator * $lambda_numerator)}]
            }
            dict lappend layers $layer $rect
        }
    }
    close $handle
    return $layers
}

proc wake::union {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                 [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# bounds of the contact and every rectangle touching it
proc wake::touching_bounds {contact rects} {
    set bounds $contact
    lassign $contact cx1 cy1 cx2 cy2
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 <= $cx2 && $x2 >= $cx1 && $y1 <= $cy2 && $y2 >= $cy1} {
            set bounds [wake::union $bounds $rect]
        }
    }
    return $bounds
}

# Deal units to slots from the centre outwards: odd units first, one a device,
# then pairs placed symmetrically, the device with most units left first.
proc wake::deal {counts} {
    set total 0
    foreach {token count} $counts {incr total $count}
    set centre [expr {($total - 1) / 2.0}]
    set slots {}
    for {set slot 0} {$slot < $total} {incr slot} {
        lappend slots [list $slot [expr {abs($slot - $centre)}]]
    }
    set free {}
    foreach entry [lsort -real -index 1 [lsort -integer -index 0 $slots]] {
        lappend free [lindex $entry 0]
    }
    set order [lrepeat $total ""]
    set left $counts
    foreach {token count} $counts {
        if {$count % 2 == 1} {
            lset order [lindex $free 0] $token
            set free [lrange $free 1 end]
            dict incr left $token -1
        }
    }
    while {[llength $free] > 0} {
        set best ""
        foreach {token count} $left {
            if {$count > 0 && ($best eq "" || $count > [dict get $left $best])} {
                set best $token
            }
        }
        set take [expr {min(2, [llength $free])}]
        foreach slot [lrange $free 0 [expr {$take - 1}]] {
            lset order $slot $best
        }
        set free [lrange $free $take end]
        dict incr left $best -$take
    }
    return $order
}

# labels and ports, in the order given
proc wake::label_port {net layer x1 y1 x2 y2} {
    wake::paint_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
    if {$wake::label_ports} {
        port make [expr {[port last] + 1}]
    }
}

# cell set-up and output for the build scripts
proc wake::begin {name} {
    cellname create $name
    load $name
    units internal
    snap internal
    box values 0 0 0 0
}

# primitive drawn at the origin of a scratch cell, for its extent and the
# bounds of its instances, before the given cell is loaded again
proc wake::measure {call cell} {
    wake::begin wake_probe
    set drawn [uplevel #0 [concat $call -origin {{0 0}}]]
    if {[dict exists $drawn instances]} {
        dict set drawn bounds [wake::instance_bounds [dict get $drawn instances]]
    }
    load $cell
    cellname delete wake_probe
    return $drawn
}

proc wake::finish {name} {
    set magic_folder [file join build mag]
    set gds_folder [file join build gds]
    file mkdir $magic_folder $gds_folder
    load $name
    foreach child [cellname list children $name] {
        cellname filepath $child $magic_folder
    }
    cellname filepath $name $magic_folder
    writeall force $name {*}[cellname list children $name]
    gds write [file join $gds_folder $name.gds]
    wake::drop_scratch
}

proc wake::drop_scratch {} {
    file delete -force [wake::scratch_folder]
    unset -nocomplain wake::scratch
}
