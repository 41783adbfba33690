namespace eval wake {
    # bank limits and sizes, in um
    variable mim_unit_grid_um 0.01
    variable mim_count_max 16

    # The gap between units is wider than the kit's 1.2 um, so that the top
    # bus passes between bottom contacts with 0.46 um of met4 spacing.
    variable mim_gap_um 1.4
    variable mim_bus_width_um 0.6
    variable mim_strap_width_um 2.0
    variable mim_shield_margin_um 0.5
    variable mim_label_um 0.6
    variable mim_tie_width_um 0.3
    variable mim_tie_clearance_um 0.1
    variable mim_tie_overlap_um 0.05

    # A bank claims met2 and the layers above it only, so that it may stand
    # over rows and resistor arrays whose met2 lies outside its shield.
    variable mim_layers {metal2 via1 via2 metal3 via3 metal4 via4 mimcap mimcapcontact mimcap2 mimcap2contact}
}

proc wake::mim_array {args} {
    set caller wake::mim_array
    if {[info commands ::sky130::sky130_fd_pr__cap_mim_m3_1_draw] eq ""} {
        wake::fail $caller "the kit's cap_mim_m3_1 generator is not loaded, start Magic with the kit's sky130A.magicrc"
    }
    set kit [::sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set settings [wake::options $caller {
        -w 11.7 -l 11.7 -rows 4 -columns 4 -top top -bottom bottom -shield shield -dummies 0
        -origin {0 0} -prefix ""
    } $args]

    # checks before anything is drawn
    set site [wake::check_site $caller $settings]
    foreach option {-w -l -rows -columns -dummies -top -bottom -shield} {
        set [string range $option 1 end] [dict get $settings $option]
    }
    # Unit sizes stay on twice the layout grid, because the kit's generator
    # draws each plate from its centre out by half the size.
    foreach option {-w -l} key {w l} {
        wake::check_real $caller $option [dict get $settings $option] \
            [wake::mim_number [dict get $kit ${key}min]] [wake::mim_number [dict get $kit ${key}max]] \
            um $wake::mim_unit_grid_um
    }
    wake::check_integer $caller -rows $rows 1 $wake::mim_count_max
    wake::check_integer $caller -columns $columns 1 $wake::mim_count_max
    wake::check_integer $caller -dummies $dummies 0 1
    foreach option {-top -bottom -shield} {
        wake::check_net $caller $option [dict get $settings $option]
    }
    if {$top eq $bottom} {
        wake::fail $caller "-bottom must be a net other than -top, got $bottom for both"
    }
    if {$shield eq $top} {
        wake::fail $caller "-shield may not be the top net $top, tie it to the bottom net or a net of its own, or make $top the bottom net"
    }

    set unit [wake::mim_unit $w $l]
    return [wake::at $site {
        wake::mim_draw $unit $rows $columns $dummies $top $bottom $shield
    }]
}

proc wake::mim_number {value} {
    return [format %g $value]
}

# unit capacitor from the kit's generator, with its plates read back
proc wake::mim_unit {w l} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $w l $l nx 1 ny 1 m 1]
    lassign [wake::cell_layers $cell] layers bbox
    foreach layer {metal3 metal4 via3 mimcap mimcapcontact} {
        if {![dict exists $layers $layer]} {
            error "wake: unit $cell has no $layer"
        }
    }
    set plate [wake::touching_bounds [lindex [dict get $layers mimcapcontact] 0] [dict get $layers metal4]]
    set pad [wake::touching_bounds [lindex [dict get $layers via3] 0] [dict get $layers metal4]]
    return [dict create cell $cell bbox $bbox plate $plate pad $pad]
}

proc wake::mim_draw {unit rows columns dummies top bottom shield} {
    set gap [wake::internal $wake::mim_gap_um]
    set half_bus [expr {[wake::internal $wake::mim_bus_width_um] / 2}]
    set label [wake::internal $wake::mim_label_um]
    set margin [wake::internal $wake::mim_shield_margin_um]
    lassign [dict get $unit bbox] bx1 by1 bx2 by2
    lassign [dict get $unit plate] px1 py1 px2 py2
    lassign [dict get $unit pad] dx1 dy1 dx2 dy2
    set pitch_x [expr {$bx2 - $bx1 + $gap}]
    set pitch_y [expr {$by2 - $by1 + $gap}]
    set plate_x [expr {($px1 + $px2) / 2}]
    set plate_y [expr {($py1 + $py2) / 2}]
    set strap [wake::internal $wake::mim_strap_width_um]
    set half_strap [expr {min($strap, $px2 - $px1) / 2}]
    set half_tie [expr {min($strap, $py2 - $py1) / 2}]

    # extent of the bank, its top bus and the shield under both
    # The bus runs in the gap above the top row of the bank, which stays
    # clear of every plate and bottom contact, dummies included, out to
    # the bank's left edge.
    set slots_x [expr {$columns + 2 * $dummies}]
    set slots_y [expr {$rows + 2 * $dummies}]
    set left $bx1
    set lower $by1
    set right [expr {($slots_x - 1) * $pitch_x + $bx2}]
    set upper [expr {($slots_y - 1) * $pitch_y + $by2}]
    set bus_y [expr {($rows + $dummies - 1) * $pitch_y + $by2 + $gap / 2}]
    set shield_box [list [expr {$left - $margin}] [expr {$lower - $margin}] \
        [expr {$right + $margin}] [expr {max($upper, $bus_y + $half_bus) + $margin}]]

    # unit names, then room for the shield before anything is drawn
    set names {}
    for {set row 0} {$row < $slots_y} {incr row} {
        for {set column 0} {$column < $slots_x} {incr column} {
            if {$row < $dummies || $row >= $rows + $dummies ||
                $column < $dummies || $column >= $columns + $dummies} {
                lappend names dummy_$row\_$column
            } else {
                lappend names unit_[expr {$row - $dummies}]_[expr {$column - $dummies}]
            }
        }
    }
    set cell [dict get $unit cell]
    wake::claim $shield_box $wake::mim_layers $names $cell

    # units, dummy ring outside the bank
    set placed 0
    set index 0
    for {set row 0} {$row < $slots_y} {incr row} {
        for {set column 0} {$column < $slots_x} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            set name [lindex $names $index]
            wake::place $cell [expr {$x + $bx1}] [expr {$y + $by1}] $name
            if {[string match dummy_* $name]} {
                # top plate onto the bottom contact of the same unit
                wake::paint_box metal4 [expr {$x + $px2}] [expr {$y + $plate_y - $half_tie}] \
                    [expr {$x + $dx1}] [expr {$y + $plate_y + $half_tie}]
            } else {
                incr placed
            }
            incr index
        }
    }

    # bottom plates as one met3 sheet
    wake::paint_box metal3 $left $lower $right $upper

    # top plates joined by column straps into a met4 bus
    set first_y [expr {$dummies * $pitch_y + $plate_y}]
    set last_x [expr {($columns + $dummies - 1) * $pitch_x + $plate_x + $half_strap}]
    for {set column $dummies} {$column < $columns + $dummies} {incr column} {
        set x [expr {$column * $pitch_x + $plate_x}]
        wake::paint_box metal4 [expr {$x - $half_strap}] $first_y [expr {$x + $half_strap}] [expr {$bus_y + $half_bus}]
    }
    wake::paint_box metal4 $left [expr {$bus_y - $half_bus}] $last_x [expr {$bus_y + $half_bus}]

    # shield under everything drawn
    wake::paint_box metal2 {*}$shield_box

    # shield tied to the sheet when both are the bottom net
    # The via2 column stands in the shield margin, left of the sheet, where
    # it keeps clear of the capacitors' own spacing rule to via2. It stops
    # short of the sheet's ends, so that met3 surrounds it on every side.
    if {$shield eq $bottom} {
        set tie_right [expr {$left - [wake::internal $wake::mim_tie_clearance_um]}]
        set tie_left [expr {$tie_right - [wake::internal $wake::mim_tie_width_um]}]
        set overlap [wake::internal $wake::mim_tie_overlap_um]
        wake::paint_box metal3 [expr {$tie_left - $overlap}] $lower $left $upper
        wake::paint_box via2 $tie_left [expr {$lower + $overlap}] $tie_right [expr {$upper - $overlap}]
    }

    # ports at the left edge
    wake::label_port $top metal4 $left [expr {$bus_y - $half_bus}] [expr {$left + $label}] [expr {$bus_y + $half_bus}]
    wake::label_port $bottom metal3 $left $lower [expr {$left + $label}] [expr {$lower + $label}]
    lassign $shield_box sx1 sy1
    wake::label_port $shield metal2 $sx1 $sy1 [expr {$sx1 + $label}] [expr {$sy1 + $label}]

    return [dict create units $placed dummies [expr {$slots_x * $slots_y - $placed}] \
                pitch [list $pitch_x $pitch_y] bank [wake::moved [list $left $lower $right $upper]] \
                bus [wake::moved [list $left [expr {$bus_y - $half_bus}] $last_x [expr {$bus_y + $half_bus}]]] \
                shield [wake::moved $shield_box] extent [wake::moved $shield_box] \
                instances [lmap name $names {wake::instance_name $name}]]
}
