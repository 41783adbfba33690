namespace eval wake {
    # widths of the kit's res_xhigh_po generators, with their name tags
    variable resistor_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

    # The kit allows l from 0.5 um, but its generator draws the body 0.16 um
    # shorter than l, and Magic's rules want 0.35 um of body at least.
    variable resistor_length_min_um 0.51
    variable resistor_length_max_um 100
    variable resistor_segments_max 64

    # The kit's own generator keeps 0.48 um between the heads of the
    # resistors it repeats, and the array uses the same spacing.
    variable resistor_spacing 0.48
}

proc wake::resistor_array {args} {
    set caller wake::resistor_array
    set settings [wake::options $caller {
        -width 0.35 -length 10 -segments 2 -taps none -first first -last last
        -bulk vss -dummies 1 -origin {0 0} -prefix ""
    } $args]

    # checks before anything is drawn
    set site [wake::check_site $caller $settings]
    lassign [wake::resistor_width $caller [dict get $settings -width]] width tag
    if {[info commands ::sky130::sky130_fd_pr__res_xhigh_po_${tag}_draw] eq ""} {
        wake::fail $caller "-width $width has no generator loaded, start Magic with the kit's sky130A.magicrc"
    }
    set length [dict get $settings -length]
    wake::check_real $caller -length $length \
        $wake::resistor_length_min_um $wake::resistor_length_max_um um
    set segments [dict get $settings -segments]
    wake::check_integer $caller -segments $segments 1 $wake::resistor_segments_max
    set dummies [dict get $settings -dummies]
    wake::check_integer $caller -dummies $dummies 1 4
    foreach option {-first -last -bulk} {
        wake::check_net $caller $option [dict get $settings $option]
    }
    set joints [wake::resistor_joints $caller [dict get $settings -taps] $segments]

    # nets of the joints, 0 and the segment count being the free ends
    set nets [dict create 0 [dict get $settings -first] $segments [dict get $settings -last]]
    set nets [dict merge $nets $joints]
    set named {}
    foreach joint [lsort -integer [dict keys $nets]] {
        set net [dict get $nets $joint]
        if {$net in $named} {
            wake::fail $caller "-first, -last and -taps must name distinct nets, $net is named twice"
        }
        lappend named $net
    }

    set unit [wake::resistor_unit $tag $width $length]
    return [wake::at $site {
        wake::draw_resistors $unit $segments $nets [dict get $settings -bulk] $dummies
    }]
}

# kit width and name tag of a width, compared as a number
proc wake::resistor_width {caller value} {
    set allowed [join [dict keys $wake::resistor_widths] {, }]
    if {[regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        dict for {width tag} $wake::resistor_widths {
            if {abs($value - $width) < 1e-9} {return [list $width $tag]}
        }
    }
    wake::fail $caller "-width must be one of $allowed um, got '$value'"
}

# taps as a dict of joint to net
proc wake::resistor_joints {caller taps segments} {
    set last [expr {$segments - 1}]
    if {$last < 1} {
        set allowed "none with one segment"
    } else {
        set allowed "none, or pairs of a joint from 1 to $last and a net name"
    }
    if {$taps eq "none"} {
        return {}
    }
    if {$last < 1 || [catch {llength $taps} count] || $count == 0 || $count % 2 != 0} {
        wake::fail $caller "-taps must be $allowed, got '$taps'"
    }
    set joints {}
    foreach {joint net} $taps {
        wake::check_integer $caller "-taps joint" $joint 1 $last
        if {[dict exists $joints $joint]} {
            wake::fail $caller "-taps names joint $joint twice, allowed are $allowed"
        }
        wake::check_net $caller -taps $net
        dict set joints $joint $net
    }
    return $joints
}

# one segment from the kit's generator, with its heads read back
proc wake::resistor_unit {tag width length} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_$tag \
        w $width l $length m 1 nx 1 guard 0 full_metal 1 vias 1]
    lassign [wake::cell_layers $cell] layers bbox
    set pads {}
    if {[dict exists $layers viali] && [dict exists $layers metal1]} {
        foreach contact [lsort -integer -index 1 [dict get $layers viali]] {
            lappend pads [wake::touching_bounds $contact [dict get $layers metal1]]
        }
    }
    if {[llength $pads] != 2} {
        error "wake: segment $cell has no recognisable heads"
    }
    return [dict create cell $cell bbox $bbox bottom [lindex $pads 0] top [lindex $pads 1]]
}

# Draw the segments side by side and join them head to head, the first
# joint at the top. A net on the bulk net runs to the ring, any other net
# to a met2 track on its own side of the array.
proc wake::draw_resistors {unit segments nets bulk dummies} {
    variable via_size
    variable via_overhang
    variable track_width
    variable track_pitch
    variable device_gap
    variable ring_clearance
    variable ring_diffusion

    lassign [dict get $unit bbox] bx1 by1 bx2 by2
    lassign [dict get $unit bottom] bottom_x1 bottom_y1 bottom_x2 bottom_y2
    lassign [dict get $unit top] top_x1 top_y1 top_x2 top_y2
    set half_via [expr {$via_size / 2}]
    set half_track [expr {$track_width / 2}]
    set pitch [expr {$bx2 - $bx1 + [wake::internal $wake::resistor_spacing]}]
    set pitch [expr {$pitch + $pitch % 2}]

    # joints, segment k running from joint k to joint k + 1
    set places {}
    dict for {joint net} $nets {
        set side [expr {$joint % 2 == 1 ? "top" : "bottom"}]
        lassign [dict get $unit $side] x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2}]
        if {$joint == 0} {
            set x [expr {$dummies * $pitch + $centre}]
        } elseif {$joint == $segments} {
            set x [expr {($dummies + $segments - 1) * $pitch + $centre}]
        } else {
            set x [expr {($dummies + $joint) * $pitch - $pitch / 2 + $centre}]
        }
        dict set places $joint [list $net $side $x]
    }

    # met2 tracks, nearest the array in joint order
    set tracks [dict create top {} bottom {}]
    set count [dict create top 0 bottom 0]
    foreach joint [lsort -integer [dict keys $places]] {
        lassign [dict get $places $joint] net side x
        if {$net eq $bulk} continue
        set offset [expr {$device_gap + $half_track + [dict get $count $side] * $track_pitch}]
        set y [expr {$side eq "top" ? $top_y2 + $offset : $bottom_y1 - $offset}]
        dict set tracks $side $net $y
        dict incr count $side
    }

    # extent of everything inside the ring
    set slots [expr {$segments + 2 * $dummies}]
    set left [expr {$bx1 - $via_overhang - $half_via}]
    set right [expr {($slots - 1) * $pitch + $bx2 + $via_overhang + $half_via}]
    set top $by2
    set bottom $by1
    foreach y [dict values [dict get $tracks top]] {
        set top [expr {max($top, $y + $half_via + $via_overhang)}]
    }
    foreach y [dict values [dict get $tracks bottom]] {
        set bottom [expr {min($bottom, $y - $half_via - $via_overhang)}]
    }
    set ring_inner [list [expr {$left - $ring_clearance}] [expr {$bottom - $ring_clearance}] \
        [expr {$right + $ring_clearance}] [expr {$top + $ring_clearance}]]
    set ring_top [expr {[lindex $ring_inner 3] + $ring_diffusion / 2}]
    set ring_bottom [expr {[lindex $ring_inner 1] - $ring_diffusion / 2}]
    set ring_y [dict create top $ring_top bottom $ring_bottom]

    # segment and dummy names, left to right
    set names {}
    set dummy 0
    for {set slot 0} {$slot < $slots} {incr slot} {
        set segment [expr {$slot - $dummies}]
        if {$segment < 0 || $segment >= $segments} {
            lappend names dummy_$dummy
            incr dummy
        } else {
            lappend names segment_$segment
        }
    }

    # room for the ring, before anything is drawn
    set cell [dict get $unit cell]
    set extent [wake::grow $ring_inner $ring_diffusion]
    wake::claim $extent {} $names $cell

    # segments and dummies
    for {set slot 0} {$slot < $slots} {incr slot} {
        set x [expr {$slot * $pitch}]
        wake::place $cell [expr {$x + $bx1}] $by1 [lindex $names $slot]
        set segment [expr {$slot - $dummies}]
        if {$segment < 0 || $segment >= $segments} {
            foreach side {top bottom} {
                lassign [dict get $unit $side] x1 y1 x2 y2
                set centre [expr {$x + ($x1 + $x2) / 2}]
                set anchor [expr {($y1 + $y2) / 2}]
                wake::paint_box metal1 [expr {$centre - $half_via}] $anchor \
                    [expr {$centre + $half_via}] [dict get $ring_y $side]
            }
        }
    }

    # head-to-head joints in met1
    for {set joint 1} {$joint < $segments} {incr joint} {
        set x [expr {($dummies + $joint - 1) * $pitch}]
        if {$joint % 2 == 1} {
            wake::paint_box metal1 [expr {$x + $top_x1}] [expr {$top_y2 - $via_size}] \
                [expr {$x + $pitch + $top_x2}] $top_y2
        } else {
            wake::paint_box metal1 [expr {$x + $bottom_x1}] $bottom_y1 \
                [expr {$x + $pitch + $bottom_x2}] [expr {$bottom_y1 + $via_size}]
        }
    }

    # stubs from the joints to their tracks or to the ring
    dict for {joint place} $places {
        lassign $place net side x
        set sign [expr {$side eq "top" ? 1 : -1}]
        set anchor [expr {$side eq "top" ? $top_y2 - $half_via : $bottom_y1 + $half_via}]
        if {$net eq $bulk} {
            set end [dict get $ring_y $side]
        } else {
            set track [dict get $tracks $side $net]
            set end [expr {$track + $sign * ($half_via + $via_overhang)}]
            wake::via $x $track
        }
        wake::paint_box metal1 [expr {$x - $half_via}] $anchor [expr {$x + $half_via}] $end
    }

    # tracks
    set track_left [expr {int($left)}]
    set track_right [expr {int($right)}]
    set track_boxes {}
    foreach side {top bottom} {
        dict for {net y} [dict get $tracks $side] {
            set box [list $track_left [expr {$y - $half_track}] $track_right [expr {$y + $half_track}]]
            wake::paint_box metal2 {*}$box
            lappend track_boxes $net [wake::moved $box]
        }
    }

    # tap ring on the bulk net
    wake::ring $ring_inner none $bulk

    # ports in joint order, then the bulk net
    foreach joint [lsort -integer [dict keys $places]] {
        lassign [dict get $places $joint] net side x
        if {$net eq $bulk} continue
        wake::label_track $net $track_left [dict get $tracks $side $net]
    }
    wake::label_ring $bulk $ring_inner

    set joint_nets {}
    foreach joint [lsort -integer [dict keys $nets]] {
        lappend joint_nets $joint [dict get $nets $joint]
    }
    return [dict create pitch $pitch ring [wake::moved $ring_inner] extent [wake::moved $extent] \
                instances [lmap name $names {wake::instance_name $name}] joints $joint_nets \
                tracks $track_boxes]
}
