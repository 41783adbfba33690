namespace eval wake {
    # width and spacing rules of the kit, in um
    variable diffusion_spacing 0.27
    variable metal_spacing 0.14
    variable poly_spacing 0.21
    variable well_width 0.84
    variable diffusion_well_spacing 0.34

    # routing sizes, in internal units
    variable via_size 52
    variable via_overhang 30
    variable track_width 60
    variable track_pitch 120
    variable column_pitch 120
    variable device_gap 60
    variable ring_clearance 100
    variable ring_diffusion 82
    variable ring_contact 34
    variable ring_metal 46
    variable well_overlap 40

    # Magic's deck grows tap contacts by 14.915 um for the 15 um latch-up
    # rules, in internal units
    variable latchup_reach 2983
}

# Draw rows of unit devices into the edit cell. Each row is a dict with
# order (tokens, dummies excluded) and flip (1 for a row mirrored about the
# gate channel). nets maps each token to its gate, drain and source. Rows
# whose diffusion would lie beyond the latch-up reach of the ring stop with
# an error for caller before anything is drawn.
proc wake::draw_rows {caller unit rows nets bulk well dummies} {
    variable via_size
    variable via_overhang
    variable track_width
    variable track_pitch
    variable column_pitch
    variable device_gap
    variable ring_clearance
    variable ring_diffusion
    variable well_overlap

    lassign [dict get $unit bbox] bx1 by1 bx2 by2
    set strips [dict get $unit strips]
    set pads [dict get $unit pads]
    set half_via [expr {$via_size / 2}]

    # unit pitch
    lassign [dict get $unit active] active_x1 active_x2
    set active_width [expr {$active_x2 - $active_x1}]
    set first_strip [expr {([lindex $strips 0 0] + [lindex $strips 0 2]) / 2}]
    set last_strip [expr {([lindex $strips end 0] + [lindex $strips end 2]) / 2}]
    set metal_width [expr {$last_strip - $first_strip + $via_size}]
    set gate_length [dict get $unit gate_length]
    set pitch [expr {max($active_width + [wake::internal $wake::diffusion_spacing],
                         $metal_width + [wake::internal $wake::metal_spacing],
                         $gate_length + [wake::internal $wake::poly_spacing])}]
    set pitch [expr {$pitch + $pitch % 2}]

    # nets on tracks
    set gate_nets {}
    set channel_nets {}
    foreach row $rows {
        foreach token [dict get $row order] {
            set gate [dict get $nets $token gate]
            if {$gate ne $bulk && $gate ni $gate_nets} {lappend gate_nets $gate}
            foreach key {source drain} {
                set net [dict get $nets $token $key]
                if {$net ne $bulk && $net ni $channel_nets} {lappend channel_nets $net}
            }
        }
    }

    # rows and tracks, row 0 on y = 0
    # A mirrored row keeps gate tracks of its own below those of row 0, one
    # pitch apart, so that gate stubs of the two rows never meet in one column.
    set pad_bottom [expr {min($by1, [lindex [lsort -integer -index 1 $pads] 0 1])}]
    set strip_top [expr {max($by2, [lindex [lsort -integer -index 3 $strips] end 3])}]
    set gate_first [expr {$pad_bottom - $device_gap - $track_width / 2}]
    set gate_last [expr {$gate_first - ([llength $gate_nets] - 1) * $track_pitch}]
    set mirror_line [expr {$gate_last - $track_pitch}]

    set row_y {}
    set gate_tracks {}
    set side_tracks {}
    foreach row $rows {
        set flip [dict get $row flip]
        set sign [expr {$flip ? -1 : 1}]
        set y [expr {$flip ? 2 * $mirror_line : 0}]
        lappend row_y $y
        set tracks {}
        set index 0
        foreach net $gate_nets {
            dict set tracks $net [expr {$y + $sign * ($gate_first - $index * $track_pitch)}]
            incr index
        }
        lappend gate_tracks $tracks
        set tracks {}
        set index 0
        foreach net $channel_nets {
            set local [expr {$strip_top + $device_gap + $track_width / 2 + $index * $track_pitch}]
            dict set tracks $net [expr {$y + $sign * $local}]
            incr index
        }
        lappend side_tracks $tracks
    }

    # columns joining tracks of one net
    set slots [expr {[llength [dict get [lindex $rows 0] order]] + 2 * $dummies}]
    set row_left 0
    set row_right [expr {($slots - 1) * $pitch}]
    set ends {}
    foreach tracks [concat $gate_tracks $side_tracks] {
        dict for {net y} $tracks {dict lappend ends $net $y}
    }
    set column_x [expr {$row_right + $bx2 + $device_gap + $half_via}]
    set columns {}
    dict for {net net_ends} $ends {
        if {[llength $net_ends] < 2} continue
        lappend columns $net $column_x $net_ends
        incr column_x $column_pitch
    }
    set all_tracks [concat {*}[dict values $ends]]

    # extent of everything inside the ring
    set left [expr {$row_left + $bx1 - $via_overhang - $half_via}]
    set right [expr {max($row_right + $bx2, $column_x - $column_pitch + $half_via) + $via_overhang + $half_via}]
    set bottom 1e9
    set top -1e9
    foreach y $all_tracks {
        set bottom [expr {min($bottom, $y - $half_via - $via_overhang)}]
        set top [expr {max($top, $y + $half_via + $via_overhang)}]
    }
    foreach y $row_y row $rows {
        if {[dict get $row flip]} {
            set bottom [expr {min($bottom, $y - $by2)}]
            set top [expr {max($top, $y - $by1)}]
        } else {
            set bottom [expr {min($bottom, $y + $by1)}]
            set top [expr {max($top, $y + $by2)}]
        }
    }
    set ring_inner [list [expr {int($left - $ring_clearance)}] [expr {int($bottom - $ring_clearance)}] \
        [expr {int($right + $ring_clearance)}] [expr {int($top + $ring_clearance)}]]
    set ring_middle [expr {$ring_diffusion / 2}]
    set ring_top [expr {[lindex $ring_inner 3] + $ring_middle}]
    set ring_bottom [expr {[lindex $ring_inner 1] - $ring_middle}]

    # latch-up reach of the ring
    set height [wake::latchup_height $unit $rows $row_y $pitch $slots $ring_inner]
    lassign [dict get $unit diffusion] diffusion_bottom diffusion_top
    if {$height ne "" && $diffusion_top - $diffusion_bottom > $height} {
        wake::drop_unit [dict get $unit cell]
        # The kit draws each half of the width on the grid, so a width of an
        # odd number of grid steps comes out one step wider.
        set width [format %g [expr {($height - $height % 2) * $wake::grid_um}]]
        if {$well eq "nwell"} {
            set rule "every p-diffusion lies within 15 um of an n-tap (latch-up rule LU.3)"
        } else {
            set rule "every n-diffusion lies within 15 um of a p-tap (latch-up rule LU.2)"
        }
        set count [llength $rows]
        wake::fail $caller "-w must be at most $width um on [expr {$count == 1 ? "one row" : "$count rows"}]\
            of $slots units at -l [dict get $unit l], dummies included, so that $rule, got [dict get $unit w]"
    }

    # unit names, by token and count
    set names {}
    set placed {}
    foreach row $rows {
        foreach token [concat [lrepeat $dummies dummy] [dict get $row order] [lrepeat $dummies dummy]] {
            lappend names [string tolower $token]_[expr {[dict exists $placed $token] ? [dict get $placed $token] : 0}]
            dict incr placed $token
        }
    }

    # room for the ring and its well, before anything is drawn
    set cell [dict get $unit cell]
    set extent [wake::grow $ring_inner [expr {$ring_diffusion + ($well eq "nwell" ? $well_overlap : 0)}]]
    wake::claim $extent {} $names $cell

    # units
    set row_index 0
    set index 0
    foreach row $rows y $row_y {
        set flip [dict get $row flip]
        set order [concat [lrepeat $dummies dummy] [dict get $row order] [lrepeat $dummies dummy]]
        set slot 0
        foreach token $order {
            set x [expr {$slot * $pitch}]
            set name [lindex $names $index]
            if {$flip} {
                wake::place $cell [expr {$x + $bx1}] [expr {$y - $by2}] $name v
            } else {
                wake::place $cell [expr {$x + $bx1}] [expr {$y + $by1}] $name
            }
            wake::route_unit $x $y $flip $token $nets $unit $bulk \
                [lindex $gate_tracks $row_index] [lindex $side_tracks $row_index] \
                [expr {$flip ? $ring_bottom : $ring_top}] [expr {$flip ? $ring_top : $ring_bottom}]
            incr slot
            incr index
        }
        incr row_index
    }

    # tracks and columns
    set track_left [expr {int($left)}]
    set track_right [expr {int($right)}]
    set half_track [expr {$track_width / 2}]
    set track_boxes {}
    foreach tracks [concat $gate_tracks $side_tracks] {
        foreach {net y} $tracks {
            set box [list $track_left [expr {$y - $half_track}] $track_right [expr {$y + $half_track}]]
            wake::paint_box metal2 {*}$box
            lappend track_boxes $net [wake::moved $box]
        }
    }
    foreach {net x ends} $columns {
        set low [tcl::mathfunc::min {*}$ends]
        set high [tcl::mathfunc::max {*}$ends]
        wake::paint_box metal1 [expr {$x - $half_via}] [expr {$low - $half_via - $via_overhang}] \
            [expr {$x + $half_via}] [expr {$high + $half_via + $via_overhang}]
        foreach y $ends {wake::via $x $y}
    }

    # tap ring on the bulk net
    wake::ring $ring_inner $well $bulk

    # ports, one label a net
    foreach {net y} [lindex $gate_tracks 0] {
        wake::label_track $net $track_left $y
    }
    foreach {net y} [lindex $side_tracks 0] {
        if {[dict exists [lindex $gate_tracks 0] $net]} continue
        wake::label_track $net $track_left $y
    }
    wake::label_ring $bulk $ring_inner

    return [dict create pitch $pitch ring [wake::moved $ring_inner] extent [wake::moved $extent] \
                instances [lmap name $names {wake::instance_name $name}] tracks $track_boxes]
}

# Largest drawn diffusion height at which every diffusion of the rows lies
# within the latch-up reach of the ring's contacts, or "" when the left and
# right sides of the ring reach all of them. The contacts run along each
# side, so a diffusion is out of reach only where it enters the box beyond
# the reach of all four sides. A row stays out of that box while the top
# contacts reach its lower edge, the bottom contacts its upper edge, or the
# two reaches meet. Each distance grows by one diffusion height for every
# row that it spans.
proc wake::latchup_height {unit rows row_y pitch slots ring_inner} {
    variable latchup_reach
    variable ring_diffusion
    variable ring_contact
    lassign $ring_inner x1 y1 x2 y2
    set inset [expr {$ring_diffusion / 2 - $ring_contact / 2}]
    set top_contact [expr {$y2 + $inset}]
    set bottom_contact [expr {$y1 - $inset}]

    # units beyond the reach of the sides
    set far_left [expr {$x1 - $inset + $latchup_reach}]
    set far_right [expr {$x2 + $inset - $latchup_reach}]
    set far 0
    for {set slot 0} {$slot < $slots && $far_left < $far_right} {incr slot} {
        foreach rect [dict get $unit diffusions] {
            lassign $rect left - right -
            if {$slot * $pitch + $right > $far_left && $slot * $pitch + $left < $far_right} {
                set far 1
            }
        }
    }
    if {!$far} {
        return ""
    }

    # spans of the rows, each one diffusion high
    lassign [dict get $unit diffusion] low high
    set height [expr {$high - $low}]
    set spans {}
    foreach row $rows y $row_y {
        if {[dict get $row flip]} {
            lappend spans [list [expr {$y - $high}] [expr {$y - $low}]]
        } else {
            lappend spans [list [expr {$y + $low}] [expr {$y + $high}]]
        }
    }
    set count [llength $spans]
    set limit ""
    foreach span $spans {
        lassign $span bottom top
        set above 0
        set below 0
        foreach other $spans {
            if {[lindex $other 0] >= $bottom} {incr above}
            if {[lindex $other 1] <= $top} {incr below}
        }
        set to_top [expr {$top_contact - $bottom - $above * $height}]
        set to_bottom [expr {$top - $bottom_contact - $below * $height}]
        set across [expr {$top_contact - $bottom_contact - $count * $height}]
        set row_limit [expr {max(($latchup_reach - $to_top) / $above,
                                 ($latchup_reach - $to_bottom) / $below,
                                 (2 * $latchup_reach - $across) / $count)}]
        set limit [expr {$limit eq "" ? $row_limit : min($limit, $row_limit)}]
    }
    return $limit
}

# Remove a refused unit unless an earlier row placed it.
# Route one placed unit: drains and sources to their tracks or to the ring,
# gates to the channel. A dummy's gate is tied to its own source.
proc wake::route_unit {x y flip token nets unit bulk gate_tracks tracks ring_y gate_ring_y} {
    variable via_size
    variable via_overhang
    set sign [expr {$flip ? -1 : 1}]
    set half_via [expr {$via_size / 2}]
    set dummy [expr {$token eq "dummy"}]

    set index 0
    foreach strip [dict get $unit strips] {
        lassign $strip x1 y1 x2 y2
        set centre [expr {$x + ($x1 + $x2) / 2}]
        set anchor [expr {$y + $sign * (($y1 + $y2) / 2)}]
        if {$dummy} {
            set net $bulk
        } else {
            set net [dict get $nets $token [expr {$index % 2 == 0 ? "source" : "drain"}]]
        }
        if {$net eq $bulk} {
            wake::paint_box metal1 [expr {$centre - $half_via}] $anchor [expr {$centre + $half_via}] $ring_y
        } else {
            set track [dict get $tracks $net]
            wake::paint_box metal1 [expr {$centre - $half_via}] $anchor [expr {$centre + $half_via}] \
                [expr {$track + $sign * ($half_via + $via_overhang)}]
            wake::via $centre $track
        }
        incr index
    }

    set index 0
    foreach pad [dict get $unit pads] {
        lassign $pad x1 y1 x2 y2
        set centre [expr {$x + ($x1 + $x2) / 2}]
        set anchor [expr {$y + $sign * (($y1 + $y2) / 2)}]
        if {$dummy} {
            # tie to the source strip beside this finger
            lassign [lindex [dict get $unit strips] [expr {$index % 2 == 0 ? $index : $index + 1}]] \
                source_x1 source_y1 source_x2 source_y2
            set edge [expr {$source_x1 < $x1 ? $source_x1 : $source_x2}]
            wake::paint_box metal1 [expr {$x + $edge}] [expr {$y + $sign * $y1}] \
                $centre [expr {$y + $sign * $y2}]
            wake::paint_box metal1 [expr {$x + $source_x1}] [expr {$y + $sign * $y1}] \
                [expr {$x + $source_x2}] [expr {$y + $sign * (($source_y1 + $source_y2) / 2)}]
        } elseif {[dict get $nets $token gate] eq $bulk} {
            # an off device, its gate on the ring beyond the gate tracks
            wake::paint_box metal1 [expr {$centre - $half_via}] $anchor [expr {$centre + $half_via}] $gate_ring_y
        } else {
            set track [dict get $gate_tracks [dict get $nets $token gate]]
            wake::paint_box metal1 [expr {$centre - $half_via}] $anchor [expr {$centre + $half_via}] \
                [expr {$track - $sign * ($half_via + $via_overhang)}]
            wake::via $centre $track
        }
        incr index
    }
}

# port labels at the left end of a track and on the top side of a ring
proc wake::label_track {net left y} {
    variable track_width
    set half [expr {$track_width / 2}]
    wake::label_port $net metal2 $left [expr {$y - $half}] [expr {$left + $track_width}] [expr {$y + $half}]
}

proc wake::label_ring {net inner} {
    variable ring_diffusion
    variable ring_metal
    lassign $inner x1 y1 x2 y2
    set middle [expr {$y2 + $ring_diffusion / 2}]
    set centre [expr {($x1 + $x2) / 2}]
    set half [expr {$ring_metal / 2}]
    wake::label_port $net metal1 [expr {$centre - $half}] [expr {$middle - $half}] \
        [expr {$centre + $half}] [expr {$middle + $half}]
}

proc wake::via {x y} {
    variable via_size
    set half [expr {$via_size / 2}]
    wake::paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Tap ring whose inner edge is the box inner. An n-tap ring lies in an n-well
# that covers all it encloses, or with well "band" in a band that overlaps
# the tap by the given margin. A band too narrow for the kit's n-well width
# grows outwards, so that its inner edge stays where the margin puts it.
proc wake::ring {inner well net {band_margin 0}} {
    variable ring_diffusion
    variable ring_contact
    variable ring_metal
    variable well_overlap
    variable well_width
    lassign $inner x1 y1 x2 y2
    set outer_x1 [expr {$x1 - $ring_diffusion}]
    set outer_y1 [expr {$y1 - $ring_diffusion}]
    set outer_x2 [expr {$x2 + $ring_diffusion}]
    set outer_y2 [expr {$y2 + $ring_diffusion}]
    if {$well eq "nwell"} {
        set tap nsd
        set contact nsc
        wake::paint_box nwell [expr {$outer_x1 - $well_overlap}] [expr {$outer_y1 - $well_overlap}] \
            [expr {$outer_x2 + $well_overlap}] [expr {$outer_y2 + $well_overlap}]
    } elseif {$well eq "band"} {
        set tap nsd
        set contact nsc
        set outer_margin [expr {max($band_margin, [wake::internal $well_width] - $ring_diffusion - $band_margin)}]
        wake::paint_frame nwell [wake::grow $inner -$band_margin] \
            [expr {$band_margin + $ring_diffusion + $outer_margin}]
    } else {
        set tap psd
        set contact psc
    }
    set middle [expr {$ring_diffusion / 2}]
    foreach {layer width} [list $tap $ring_diffusion $contact $ring_contact locali $ring_contact \
                               viali $ring_contact metal1 $ring_metal] {
        set half [expr {$width / 2}]
        set left [expr {$x1 - $middle}]
        set right [expr {$x2 + $middle}]
        set lower [expr {$y1 - $middle}]
        set upper [expr {$y2 + $middle}]
        # contacts stop short of the corners, where the metals need overlap
        set end [expr {$layer in [list $contact viali] ? $ring_diffusion : -$half}]
        wake::paint_box $layer [expr {$left + $end}] [expr {$lower - $half}] [expr {$right - $end}] [expr {$lower + $half}]
        wake::paint_box $layer [expr {$left + $end}] [expr {$upper - $half}] [expr {$right - $end}] [expr {$upper + $half}]
        wake::paint_box $layer [expr {$left - $half}] [expr {$lower + $end}] [expr {$left + $half}] [expr {$upper - $end}]
        wake::paint_box $layer [expr {$right - $half}] [expr {$lower + $end}] [expr {$right + $half}] [expr {$upper - $end}]
    }
}

# four sides of width thickness outside the box inner
proc wake::paint_frame {layer inner thickness} {
    lassign $inner x1 y1 x2 y2
    set outer_x1 [expr {$x1 - $thickness}]
    set outer_y1 [expr {$y1 - $thickness}]
    set outer_x2 [expr {$x2 + $thickness}]
    set outer_y2 [expr {$y2 + $thickness}]
    wake::paint_box $layer $outer_x1 $outer_y1 $outer_x2 $y1
    wake::paint_box $layer $outer_x1 $y2 $outer_x2 $outer_y2
    wake::paint_box $layer $outer_x1 $y1 $x1 $y2
    wake::paint_box $layer $x2 $y1 $outer_x2 $y2
}
