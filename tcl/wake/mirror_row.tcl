proc wake::mirror_row {args} {
    set caller wake::mirror_row
    set settings [wake::options $caller {
        -device nfet_01v8 -w 1 -l 4 -nf 1 -reference 1 -ratios {1}
        -gate gate -drains {output} -source auto -bulk auto -dummies 1 -origin {0 0} -prefix ""
    } $args]

    # checks before anything is drawn
    set settings [wake::check_size $caller $settings]
    set site [wake::check_site $caller $settings]
    set reference [dict get $settings -reference]
    wake::check_integer $caller -reference $reference 1 16
    set ratios [dict get $settings -ratios]
    if {[catch {llength $ratios} count] || $count < 1 || $count > 8} {
        wake::fail $caller "-ratios must be a list of 1 to 8 whole numbers from 1 to 32, got '$ratios'"
    }
    foreach ratio $ratios {
        wake::check_integer $caller -ratios $ratio 1 32
    }
    set drains [dict get $settings -drains]
    if {[llength $drains] != [llength $ratios]} {
        wake::fail $caller "-drains must name [llength $ratios] nets, one for each ratio, got '$drains'"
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

    # reference diode-connected, outputs by ratio
    set nets [dict create reference [dict create gate $gate drain $gate source $source]]
    set counts [list reference $reference]
    set index 1
    foreach ratio $ratios drain $drains {
        dict set nets output$index [dict create gate $gate drain $drain source $source]
        lappend counts output$index [expr {$ratio * $reference}]
        incr index
    }
    set order [wake::deal $counts]

    set device [dict get $settings -device]
    set unit [wake::unit_cell $device [dict get $settings -w] [dict get $settings -l] [dict get $settings -nf]]
    set rows [list [dict create order $order flip 0]]
    set drawn [wake::at $site {
        wake::draw_rows $caller $unit $rows $nets $bulk [wake::well $device] [dict get $settings -dummies]
    }]
    return [dict merge $drawn [dict create orders [list $order]]]
}
