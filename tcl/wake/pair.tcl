proc wake::pair {args} {
    set caller wake::pair
    set settings [wake::options $caller {
        -device nfet_01v8 -w 1 -l 0.5 -nf 1 -style interdigitated
        -units_a 2 -units_b 2 -order auto -dummies 1
        -gate_a gate_a -gate_b gate_b -drain_a drain_a -drain_b drain_b
        -source_a source -source_b source -bulk auto -origin {0 0} -prefix ""
    } $args]

    # checks before anything is drawn
    set settings [wake::check_size $caller $settings]
    set site [wake::check_site $caller $settings]
    set style [dict get $settings -style]
    wake::check_choice $caller -style $style {interdigitated common_centroid}
    set units_a [dict get $settings -units_a]
    set units_b [dict get $settings -units_b]
    wake::check_integer $caller -units_a $units_a 1 64
    wake::check_integer $caller -units_b $units_b 1 64
    foreach option {-gate_a -gate_b -drain_a -drain_b -source_a -source_b} {
        wake::check_net $caller $option [dict get $settings $option]
    }
    set bulk [dict get $settings -bulk]
    foreach option {-gate_a -gate_b} {
        if {[dict get $settings $option] eq $bulk} {
            wake::fail $caller "-bulk $bulk may not be the gate net that $option names"
        }
    }
    foreach device {a b} {
        set drain [dict get $settings -drain_$device]
        if {$drain eq [dict get $settings -source_$device]} {
            wake::fail $caller "-drain_$device $drain may not be the source net that -source_$device names for the same device"
        }
    }
    set order [dict get $settings -order]
    if {$style eq "common_centroid"} {
        foreach option {-units_a -units_b} {
            if {[dict get $settings $option] % 2 != 0} {
                wake::fail $caller "$option must be even for -style common_centroid (2 to 64), got [dict get $settings $option]"
            }
        }
        if {$order ne "auto"} {
            wake::fail $caller "-order applies to -style interdigitated only, got '$order'"
        }
        set first [wake::pair_order [expr {$units_a / 2}] [expr {$units_b / 2}]]
        if {$units_a == $units_b} {
            set second [string map {A B B A} $first]
        } else {
            set second [string reverse $first]
        }
        set rows [list [dict create order [split $first ""] flip 0] \
                       [dict create order [split $second ""] flip 1]]
    } else {
        if {$order eq "auto"} {
            set order [wake::pair_order $units_a $units_b]
        } elseif {![regexp {^[AB]+$} $order]
                  || [regexp -all A $order] != $units_a || [regexp -all B $order] != $units_b} {
            wake::fail $caller "-order must be a string of $units_a A and $units_b B, got '$order'"
        }
        set rows [list [dict create order [split $order ""] flip 0]]
    }

    set nets [dict create \
        A [dict create gate [dict get $settings -gate_a] drain [dict get $settings -drain_a] \
               source [dict get $settings -source_a]] \
        B [dict create gate [dict get $settings -gate_b] drain [dict get $settings -drain_b] \
               source [dict get $settings -source_b]]]

    set device [dict get $settings -device]
    set unit [wake::unit_cell $device [dict get $settings -w] [dict get $settings -l] [dict get $settings -nf]]
    set drawn [wake::at $site {
        wake::draw_rows $caller $unit $rows $nets $bulk [wake::well $device] [dict get $settings -dummies]
    }]
    set orders {}
    foreach row $rows {lappend orders [join [dict get $row order] ""]}
    return [dict merge $drawn [dict create orders $orders]]
}

# ABBA blocks for equal even counts, otherwise dealt from the centre
proc wake::pair_order {units_a units_b} {
    if {$units_a == $units_b && $units_a % 2 == 0} {
        return [string repeat ABBA [expr {$units_a / 2}]]
    }
    if {$units_a == $units_b} {
        return [string repeat AB $units_a]
    }
    return [join [wake::deal [list A $units_a B $units_b]] ""]
}
