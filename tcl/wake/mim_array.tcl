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

    # An m3_2 or stacked bank claims met3 and above, so that rows may run
    # their met1 and met2 wiring beneath it.
    variable mim_upper_layers {via2 metal3 via3 metal4 via4 metal5 mimcap mimcapcontact mimcap2 mimcap2contact}
    variable mim_kinds {m3_1 m3_2 stacked}

    # m3_2 bank
    # Units stand 1.6 um apart, the met5 spacing, since each unit's bottom
    # contact carries a met5 pad beside the next unit's top plate.
    variable mim2_gap_um 1.6
    variable mim2_bus_width_um 1.6
    variable mim2_bus_space_um 1.6
    variable mim2_tie_width_um 0.32
    variable mim2_tie_clearance_um 0.1
    variable mim2_tie_overlap_um 0.06

    # stacked unit, from the edge of its capm
    variable stack_gap_um 1.2
    variable stack_surround_um 0.14
    variable stack_contact_inset_um 0.2
    variable stack_contact_width_um 0.32
    variable stack_cap2_inset_um 0.2
    variable stack_top_surround_um 0.12
    # The capm contacts stand beside capm2, never under it, because Magic
    # keeps mimcc and capm2 on one plane. 0.3 um of met4 parts the two.
    variable stack_cap2_clearance_um 0.3

    # edge tie of the stacked bank, met3 up to the met5 sheet
    # The island stays 1.34 um from every capm2 (cap2m.11 in Magic's deck).
    # Its vias stand 0.3 um inside it, more than met5's 0.12 um overlap of via4.
    variable stack_island_space_um 0.5
    variable stack_via3_width_um 0.32
    variable stack_via4_width_um 1.18
    variable stack_via_inset_um 0.3
    variable stack_via_gap_um 0.3
}

proc wake::mim_array {args} {
    set caller wake::mim_array
    set settings [wake::options $caller {
        -kind m3_1 -w 11.7 -l 11.7 -rows 4 -columns 4 -top top -bottom bottom -shield shield -dummies 0
        -origin {0 0} -prefix ""
    } $args]

    # checks before anything is drawn
    set kind [dict get $settings -kind]
    wake::check_choice $caller -kind $kind $wake::mim_kinds
    foreach generator [expr {$kind eq "m3_1" ? "m3_1" : "m3_1 m3_2"}] {
        if {[info commands ::sky130::sky130_fd_pr__cap_mim_${generator}_draw] eq ""} {
            wake::fail $caller "the kit's cap_mim_$generator generator is not loaded, start Magic with the kit's sky130A.magicrc"
        }
    }
    set kit [::sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set kit2 [::sky130::sky130_fd_pr__cap_mim_m3_2_defaults]
    set site [wake::check_site $caller $settings]
    foreach option {-w -l -rows -columns -dummies -top -bottom -shield} {
        set [string range $option 1 end] [dict get $settings $option]
    }
    # Unit sizes stay on twice the layout grid, because the kit's generator
    # draws each plate from its centre out by half the size.
    foreach option {-w -l} key {w l} {
        set minimum [wake::mim_number [dict get $kit ${key}min]]
        set maximum [wake::mim_number [dict get $kit ${key}max]]
        if {$kind eq "m3_2"} {
            set minimum [wake::mim_number [dict get $kit2 ${key}min]]
            set maximum [wake::mim_number [dict get $kit2 ${key}max]]
        } elseif {$kind eq "stacked" && $key eq "w"} {
            set minimum [wake::mim_number [expr {max([dict get $kit wmin], [dict get $kit2 wmin] + [wake::stack_narrowing_um])}]]
            set maximum [wake::mim_number [expr {min([dict get $kit wmax], [dict get $kit2 wmax] + [wake::stack_narrowing_um])}]]
        } elseif {$kind eq "stacked"} {
            set minimum [wake::mim_number [expr {max([dict get $kit lmin], [dict get $kit2 lmin])}]]
            set maximum [wake::mim_number [expr {min([dict get $kit lmax], [dict get $kit2 lmax])}]]
        }
        wake::check_real $caller $option [dict get $settings $option] $minimum $maximum \
            um $wake::mim_unit_grid_um
    }
    wake::check_integer $caller -rows $rows 1 $wake::mim_count_max
    wake::check_integer $caller -columns $columns 1 $wake::mim_count_max
    if {$kind eq "m3_1"} {
        wake::check_integer $caller -dummies $dummies 0 1
    } elseif {$dummies ne "0"} {
        wake::fail $caller "-dummies must be 0 with -kind $kind, only an m3_1 bank has a dummy ring, got '$dummies'"
    }
    foreach option {-top -bottom} {
        wake::check_net $caller $option [dict get $settings $option]
    }
    if {$kind eq "stacked" && "-shield" in $args} {
        wake::fail $caller "-shield is refused with -kind stacked, whose met3 and met5 plates on -bottom are its shield"
    }
    if {$kind ne "stacked"} {
        wake::check_net $caller -shield $shield
    }
    if {$top eq $bottom} {
        wake::fail $caller "-bottom must be a net other than -top, got $bottom for both"
    }
    if {$kind ne "stacked" && $shield eq $top} {
        wake::fail $caller "-shield may not be the top net $top, tie it to the bottom net or a net of its own, or make $top the bottom net"
    }
    if {$kind eq "m3_1" && $shield eq "none"} {
        wake::fail $caller "-shield none leaves the shield out, which only -kind m3_2 allows, an m3_1 bank always has its met2 shield"
    }

    switch -- $kind {
        m3_1 {
            set unit [wake::mim_unit $w $l]
            set script {wake::mim_draw $unit $rows $columns $dummies $top $bottom $shield}
        }
        m3_2 {
            set unit [wake::mim2_unit $w $l]
            set script {wake::mim2_draw $unit $rows $columns $top $bottom $shield}
        }
        stacked {
            set unit [wake::stack_unit $w $l]
            set script {wake::stack_draw $unit $rows $columns $top $bottom}
        }
    }
    return [wake::at $site $script]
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

# units of an m3_2 or stacked bank
# The extent is claimed on the upper layers before the first unit is placed.
proc wake::mim_place_units {cell extent rows columns pitch_x pitch_y x y} {
    set names {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend names unit_$row\_$column
        }
    }
    wake::claim $extent $wake::mim_upper_layers $names $cell

    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            wake::place $cell [expr {$column * $pitch_x + $x}] [expr {$row * $pitch_y + $y}] \
                [lindex $names $index]
            incr index
        }
    }
    return $names
}

# m3_2 unit from the kit's generator, with its plates read back
proc wake::mim2_unit {w l} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 \
        w $w l $l nx 1 ny 1 m 1]
    lassign [wake::cell_layers $cell] layers bbox
    foreach layer {metal4 metal5 via4 mimcap2 mimcap2contact} {
        if {![dict exists $layers $layer]} {
            error "wake: unit $cell has no $layer"
        }
    }
    set plate [wake::touching_bounds [lindex [dict get $layers mimcap2contact] 0] [dict get $layers metal5]]
    set pad [wake::touching_bounds [lindex [dict get $layers via4] 0] [dict get $layers metal5]]
    return [dict create cell $cell bbox $bbox plate $plate pad $pad]
}

proc wake::mim2_draw {unit rows columns top bottom shield} {
    set gap [wake::internal $wake::mim2_gap_um]
    set half_bus [expr {[wake::internal $wake::mim2_bus_width_um] / 2}]
    set bus_space [wake::internal $wake::mim2_bus_space_um]
    set label [wake::internal $wake::mim_label_um]
    set margin [wake::internal $wake::mim_shield_margin_um]
    lassign [dict get $unit bbox] bx1 by1 bx2 by2
    lassign [dict get $unit plate] px1 py1 px2 py2
    set pitch_x [expr {$bx2 - $bx1 + $gap}]
    set pitch_y [expr {$by2 - $by1 + $gap}]
    set plate_x [expr {($px1 + $px2) / 2}]
    set plate_y [expr {($py1 + $py2) / 2}]
    set half_strap [expr {min([wake::internal $wake::mim_strap_width_um], $px2 - $px1) / 2}]

    # extent of the bank, its top bus above the bottom pads, the shield
    set left $bx1
    set lower $by1
    set right [expr {($columns - 1) * $pitch_x + $bx2}]
    set upper [expr {($rows - 1) * $pitch_y + $by2}]
    set bus_y [expr {$upper + $bus_space + $half_bus}]
    set last_x [expr {($columns - 1) * $pitch_x + $plate_x + $half_strap}]
    set outline [list $left $lower $right [expr {$bus_y + $half_bus}]]
    if {$shield eq "none"} {
        set extent $outline
    } else {
        set extent [list [expr {$left - $margin}] [expr {$lower - $margin}] \
            [expr {$right + $margin}] [expr {$bus_y + $half_bus + $margin}]]
    }

    set names [wake::mim_place_units [dict get $unit cell] $extent $rows $columns \
        $pitch_x $pitch_y $bx1 $by1]

    # bottom plates as one met4 sheet
    wake::paint_box metal4 $left $lower $right $upper

    # top plates joined by column straps into a met5 bus
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x + $plate_x}]
        wake::paint_box metal5 [expr {$x - $half_strap}] $plate_y [expr {$x + $half_strap}] [expr {$bus_y + $half_bus}]
    }
    wake::paint_box metal5 $left [expr {$bus_y - $half_bus}] $last_x [expr {$bus_y + $half_bus}]

    # met3 shield, tied to the sheet by a via3 column when it is the bottom net
    if {$shield ne "none"} {
        wake::paint_box metal3 {*}$extent
        if {$shield eq $bottom} {
            set tie_right [expr {$left - [wake::internal $wake::mim2_tie_clearance_um]}]
            set tie_left [expr {$tie_right - [wake::internal $wake::mim2_tie_width_um]}]
            set overlap [wake::internal $wake::mim2_tie_overlap_um]
            wake::paint_box metal4 [expr {$tie_left - $overlap}] $lower $left $upper
            wake::paint_box via3 $tie_left [expr {$lower + $overlap}] $tie_right [expr {$upper - $overlap}]
        }
    }

    # ports at the left edge
    wake::label_port $top metal5 $left [expr {$bus_y - $half_bus}] [expr {$left + $label}] [expr {$bus_y + $half_bus}]
    wake::label_port $bottom metal4 $left $lower [expr {$left + $label}] [expr {$lower + $label}]
    if {$shield ne "none"} {
        lassign $extent sx1 sy1
        wake::label_port $shield metal3 $sx1 $sy1 [expr {$sx1 + $label}] [expr {$sy1 + $label}]
    }

    set result [dict create units [llength $names] dummies 0 pitch [list $pitch_x $pitch_y] \
        bank [wake::moved [list $left $lower $right $upper]] \
        bus [wake::moved [list $left [expr {$bus_y - $half_bus}] $last_x [expr {$bus_y + $half_bus}]]] \
        extent [wake::moved $extent] instances [lmap name $names {wake::instance_name $name}]]
    if {$shield ne "none"} {
        dict set result shield [wake::moved $extent]
    }
    return $result
}

# width that a stacked unit's capm2 gives up to the capm contacts beside it
proc wake::stack_narrowing_um {} {
    return [expr {2 * ($wake::stack_contact_inset_um + $wake::stack_contact_width_um + $wake::stack_cap2_clearance_um)}]
}

# Stacked unit, drawn here rather than by the kit's generators, whose
# contacts would land the m3_1 bottom via3 under the m3_2 met4 plate. capm
# is w by l with its contacts in two strips at its sides, and capm2 is as
# long and narrower, centred on it. The cell is made once for each size.
proc wake::stack_unit {w l} {
    set cell [string map {. p} "wake_mim_stacked_${w}_$l"]
    set width [wake::internal $w]
    set length [wake::internal $l]
    set surround [wake::internal $wake::stack_surround_um]
    set inset [wake::internal $wake::stack_contact_inset_um]
    set contact [wake::internal $wake::stack_contact_width_um]
    set cap2_x [expr {$inset + $contact + [wake::internal $wake::stack_cap2_clearance_um]}]
    set cap2_inset [wake::internal $wake::stack_cap2_inset_um]
    set top_surround [wake::internal $wake::stack_top_surround_um]
    set bbox [list [expr {-$surround}] [expr {-$surround}] [expr {$width + $surround}] [expr {$length + $surround}]]
    set plate [list $cap2_x 0 [expr {$width - $cap2_x}] $length]

    if {$cell ni [cellname list allcells]} {
        set edit [cellname list self]
        set site $wake::site
        set wake::site {caller "" origin {0 0} offset {0 0} prefix ""}
        cellname create $cell
        load $cell
        units internal
        snap internal

        # lower unit, contacts at both sides of capm
        wake::paint_box metal3 {*}$bbox
        wake::paint_box mimcap 0 0 $width $length
        wake::paint_box metal4 {*}$bbox
        wake::paint_box mimcapcontact $inset $inset [expr {$inset + $contact}] [expr {$length - $inset}]
        wake::paint_box mimcapcontact [expr {$width - $inset - $contact}] $inset [expr {$width - $inset}] [expr {$length - $inset}]

        # upper unit on the middle plate
        wake::paint_box mimcap2 {*}$plate
        lassign $plate cx1 cy1 cx2 cy2
        wake::paint_box metal5 [expr {$cx1 + $cap2_inset - $top_surround}] [expr {$cy1 + $cap2_inset - $top_surround}] \
            [expr {$cx2 - $cap2_inset + $top_surround}] [expr {$cy2 - $cap2_inset + $top_surround}]
        wake::paint_box mimcap2contact [expr {$cx1 + $cap2_inset}] [expr {$cy1 + $cap2_inset}] \
            [expr {$cx2 - $cap2_inset}] [expr {$cy2 - $cap2_inset}]

        set wake::site $site
        load $edit
    }
    return [dict create cell $cell bbox $bbox plate $plate]
}

proc wake::stack_draw {unit rows columns top bottom} {
    set gap [wake::internal $wake::stack_gap_um]
    set label [wake::internal $wake::mim_label_um]
    set surround [wake::internal $wake::stack_surround_um]
    set island_space [wake::internal $wake::stack_island_space_um]
    set via3_width [wake::internal $wake::stack_via3_width_um]
    set via4_width [wake::internal $wake::stack_via4_width_um]
    set via_inset [wake::internal $wake::stack_via_inset_um]
    set via_gap [wake::internal $wake::stack_via_gap_um]
    set island_width [expr {2 * $via_inset + $via3_width + $via_gap + $via4_width}]
    lassign [dict get $unit bbox] bx1 by1 bx2 by2
    set width [expr {$bx2 - $bx1 - 2 * $surround}]
    set length [expr {$by2 - $by1 - 2 * $surround}]
    set pitch_x [expr {$width + $gap}]
    set pitch_y [expr {$length + $gap}]

    # middle plate, and the island left of it that joins met3 to met5
    set left $bx1
    set lower $by1
    set right [expr {($columns - 1) * $pitch_x + $bx2}]
    set upper [expr {($rows - 1) * $pitch_y + $by2}]
    set island_right [expr {$left - $island_space}]
    set island_left [expr {$island_right - $island_width}]
    set extent [list $island_left $lower $right $upper]

    set names [wake::mim_place_units [dict get $unit cell] $extent $rows $columns \
        $pitch_x $pitch_y $bx1 $by1]

    # bottom plates as met3 and met5 sheets, the middle plate on met4
    wake::paint_box metal3 {*}$extent
    wake::paint_box metal5 {*}$extent
    wake::paint_box metal4 $left $lower $right $upper

    # met3 sheet up to the met5 sheet at the bank's edge only
    set via3_left [expr {$island_left + $via_inset}]
    set via4_left [expr {$via3_left + $via3_width + $via_gap}]
    wake::paint_box metal4 $island_left $lower $island_right $upper
    wake::paint_box via3 $via3_left [expr {$lower + $via_inset}] [expr {$via3_left + $via3_width}] [expr {$upper - $via_inset}]
    wake::paint_box via4 $via4_left [expr {$lower + $via_inset}] [expr {$via4_left + $via4_width}] [expr {$upper - $via_inset}]

    # ports at the left edge
    wake::label_port $top metal4 $left $lower [expr {$left + $label}] [expr {$lower + $label}]
    wake::label_port $bottom metal5 $island_left $lower [expr {$island_left + $label}] [expr {$lower + $label}]

    return [dict create units [llength $names] dummies 0 pitch [list $pitch_x $pitch_y] \
        bank [wake::moved [list $left $lower $right $upper]] \
        bus [wake::moved [list $left $lower $right $upper]] \
        shield [wake::moved $extent] extent [wake::moved $extent] \
        instances [lmap name $names {wake::instance_name $name}]]
}
