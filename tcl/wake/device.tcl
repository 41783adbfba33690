proc wake::device {args} {
    set caller wake::device
    set settings [wake::options $caller {
        -device nfet_01v8 -w 1 -l 0.5 -nf 1 -units 1 -dummies 1
        -gate gate -drain drain -source auto -bulk auto -origin {0 0} -prefix ""
    } $args]

    # checks before anything is drawn
    # A gate capacitor matches nothing, so it may go without dummies.
    set bare [expr {[dict get $settings -dummies] eq "0"}]
    if {$bare} {dict set settings -dummies 1}
    set settings [wake::check_size $caller $settings]
    set site [wake::check_site $caller $settings]
    set units [dict get $settings -units]
    wake::check_integer $caller -units $units 1 64
    set bulk [dict get $settings -bulk]
    set source [dict get $settings -source]
    if {$source eq "auto"} {set source $bulk}
    set gate [dict get $settings -gate]
    set drain [dict get $settings -drain]
    foreach option {-gate -drain -source} value [list $gate $drain $source] {
        wake::check_net $caller $option $value
    }
    # A drain on its own source is a gate capacitor, which the row draws
    # only with both on the bulk net, where they run to the ring.
    if {$drain eq $source && $drain ne $bulk} {
        wake::fail $caller "-drain $drain may be the source net only when both are the bulk net $bulk"
    }
    if {$bare && ($drain ne $bulk || $source ne $bulk)} {
        wake::fail $caller "-dummies must be from 1 to 4, or 0 for a gate capacitor with -drain and -source on the bulk net $bulk, got 0"
    }
    if {$bare} {dict set settings -dummies 0}

    set nets [dict create D [dict create gate $gate drain $drain source $source]]
    set order [lrepeat $units D]
    set device [dict get $settings -device]
    set unit [wake::unit_cell $device [dict get $settings -w] [dict get $settings -l] [dict get $settings -nf]]
    set rows [list [dict create order $order flip 0]]
    set drawn [wake::at $site {
        wake::draw_rows $caller $unit $rows $nets $bulk [wake::well $device] [dict get $settings -dummies]
    }]
    return [dict merge $drawn [dict create orders [list [join $order ""]]]]
}
