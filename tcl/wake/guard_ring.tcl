namespace eval wake {
    # deep n-well pocket, in internal units
    variable pocket_tap_gap 60
    variable pocket_well_margin 140
    variable pocket_deep_enclosure 90

    # clearance of a ring from the instances it encloses, in um
    variable ring_clearance_min_um 0.34
    variable ring_clearance_max_um 20
    variable ring_clearance_default_um 0.5
}

proc wake::guard_ring {args} {
    set caller wake::guard_ring
    set settings [wake::options $caller {
        -instances "" -type p -net "" -well_net auto -clearance auto
    } $args]

    # checks before anything is drawn
    set type [dict get $settings -type]
    wake::check_choice $caller -type $type {p n deep}
    set net [dict get $settings -net]
    wake::check_net $caller -net $net
    set well_net [dict get $settings -well_net]
    if {$type ne "deep"} {
        if {$well_net ne "auto"} {
            wake::fail $caller "-well_net applies to -type deep only, got '$well_net' for -type $type"
        }
    } else {
        if {$well_net eq "auto"} {set well_net vdd}
        wake::check_net $caller -well_net $well_net
        if {$well_net eq $net} {
            wake::fail $caller "-well_net must differ from -net $net for -type deep"
        }
    }
    set clearance [dict get $settings -clearance]
    set minimum [wake::ring_clearance_minimum $type]
    if {$clearance eq "auto"} {
        set clearance [expr {max($wake::ring_clearance_default_um, $minimum)}]
    }
    wake::check_real $caller -clearance $clearance $minimum $wake::ring_clearance_max_um \
        [expr {$type eq "n" ? "um for -type n" : "um"}]
    set instances [dict get $settings -instances]
    if {[catch {llength $instances} count] || $count == 0} {
        wake::fail $caller "-instances must list 1 or more instances of the edit cell, got '$instances'"
    }
    foreach instance $instances {
        if {[instance list celldef $instance] eq ""} {
            wake::fail $caller "-instances names $instance, which is not an instance of the edit cell"
        }
    }
    set bounds [wake::instance_bounds $instances]

    set margin [wake::internal $clearance]
    lassign $bounds x1 y1 x2 y2
    set inner [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    if {$type eq "n"} {
        wake::check_inner_tap $caller $instances $inner
    }
    switch $type {
        p {
            wake::ring $inner none $net
            set rings [list $net $inner]
        }
        n {
            wake::ring $inner band $net $wake::well_overlap
            set rings [list $net $inner]
        }
        deep {
            set rings [wake::pocket $inner $net $well_net]
        }
    }

    foreach {ring_net ring_inner} $rings {
        wake::label_ring $ring_net $ring_inner
    }
    return [dict create rings $rings]
}

# The n-well band of an n-tap ring reaches inwards past the tap, and must
# keep the kit's spacing from n-diffusion at the edge of the instances.
proc wake::ring_clearance_minimum {type} {
    if {$type ne "n"} {
        return $wake::ring_clearance_min_um
    }
    set margin [expr {$wake::well_overlap + [wake::internal $wake::diffusion_well_spacing]}]
    return [expr {max($wake::ring_clearance_min_um, $margin * $wake::grid_um)}]
}

# The n-well band of an n-tap ring cuts the substrate inside it off from
# taps outside, so n-diffusion that the ring encloses needs a contacted p-tap
# within the band, drawn before the ring, to meet the latch-up rule LU.2.
# Whether that tap lies within the rule's 15 um is left to Magic's rules.
proc wake::check_inner_tap {caller instances inner} {
    if {[wake::occupied [wake::grow $inner -$wake::well_overlap] {psc mvpsc}] ne ""} {
        return
    }
    foreach instance $instances {
        if {[wake::occupied [wake::instance_bounds $instance] allnactivenontap] ne ""} {
            wake::fail $caller "-type n would enclose the n-diffusion of $instance with no p-tap inside the ring, against the latch-up rule LU.2; draw a p-tap inside first or use -type deep"
        }
    }
}

# Deep n-well pocket: an inner p-tap ring on the body net, an n-tap ring on
# the well net in an n-well band over the edge of the deep n-well.
proc wake::pocket {inner net well_net} {
    variable ring_diffusion
    variable pocket_tap_gap
    variable pocket_well_margin
    variable pocket_deep_enclosure
    wake::ring $inner none $net

    set step [expr {$ring_diffusion + $pocket_tap_gap + $pocket_well_margin}]
    set well_inner [wake::grow $inner $step]
    wake::ring $well_inner band $well_net $pocket_well_margin

    set well_outer [expr {$ring_diffusion + $pocket_well_margin - $pocket_deep_enclosure}]
    wake::paint_box dnwell {*}[wake::grow $well_inner $well_outer]
    return [list $net $inner $well_net $well_inner]
}

proc wake::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}
