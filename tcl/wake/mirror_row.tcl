proc wake::mirror_row {args} {
    set caller wake::mirror_row
    set settings [wake::options $caller {
        -device nfet_01v8 -w 1 -l 4 -nf 1 -reference 1 -ratios {1} -counts {}
        -gate gate -drains {output} -source auto -bulk auto -dummies 1 -origin {0 0} -prefix ""
    } $args]

    # checks before anything is drawn
    set settings [wake::check_size $caller $settings]
    set site [wake::check_site $caller $settings]
    # Explicit unit counts replace the ratios, and then the row may go
    # without a reference, as a bank of outputs on a gate line from elsewhere.
    set by_count [expr {"-counts" in $args}]
    if {$by_count && "-ratios" in $args} {
        wake::fail $caller "-counts and -ratios exclude each other, give one of them"
    }
    set reference [dict get $settings -reference]
    wake::check_integer $caller -reference $reference [expr {$by_count ? 0 : 1}] 16
    if {$by_count} {
        set counts [dict get $settings -counts]
        if {[catch {llength $counts} count] || $count < 1 || $count > 8} {
            wake::fail $caller "-counts must be a list of 1 to 8 whole numbers from 1 to 64, got '$counts'"
        }
        foreach units $counts {
            wake::check_integer $caller -counts $units 1 64
        }
    } else {
        set ratios [dict get $settings -ratios]
        if {[catch {llength $ratios} count] || $count < 1 || $count > 8} {
            wake::fail $caller "-ratios must be a list of 1 to 8 whole numbers from 1 to 32, got '$ratios'"
        }
        set counts {}
        foreach ratio $ratios {
            wake::check_integer $caller -ratios $ratio 1 32
            lappend counts [expr {$ratio * $reference}]
        }
    }
    set drains [dict get $settings -drains]
    if {[llength $drains] != [llength $counts]} {
        set each [expr {$by_count ? "count" : "ratio"}]
        wake::fail $caller "-drains must name [llength $counts] nets, one for each $each, got '$drains'"
    }
    set bulk [dict get $settings -bulk]
    set source [dict get $settings -source]
    if {$source eq "auto"} {set source $bulk}
    set gate [dict get $settings -gate]
    foreach option {-gate -source} value [list $gate $source] {
        wake::check_net $caller $option $value
    }
    if {$gate eq $bulk} {
        wake::fail $caller "-bulk $bulk may not be the gate net that -gate names"
    }
    if {$gate eq $source} {
        wake::fail $caller "-source $source may not be the gate net that -gate names and the reference drains to"
    }
    foreach drain $drains {
        wake::check_net $caller -drains $drain
        if {$drain eq $gate || [llength [lsearch -all -exact $drains $drain]] > 1} {
            wake::fail $caller "-drains must be distinct from each other and from -gate $gate, got '$drains'"
        }
        if {$drain eq $source} {
            wake::fail $caller "-drains may not name the source net $source, got '$drains'"
        }
    }

    # reference diode-connected, outputs by their counts
    set nets {}
    set dealt {}
    if {$reference > 0} {
        dict set nets reference [dict create gate $gate drain $gate source $source]
        lappend dealt reference $reference
    }
    set index 1
    foreach units $counts drain $drains {
        dict set nets output$index [dict create gate $gate drain $drain source $source]
        lappend dealt output$index $units
        incr index
    }
    set order [wake::deal $dealt]

    set device [dict get $settings -device]
    set unit [wake::unit_cell $device [dict get $settings -w] [dict get $settings -l] [dict get $settings -nf]]
    set rows [list [dict create order $order flip 0]]
    set drawn [wake::at $site {
        wake::draw_rows $caller $unit $rows $nets $bulk [wake::well $device] [dict get $settings -dummies]
    }]
    return [dict merge $drawn [dict create orders [list $order]]]
}
