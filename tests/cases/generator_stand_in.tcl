# A stand-in for the bias generator's built cell: five port squares on met4
# in one column, 4 um apart, inside a met1 frame of 90 x 120 um, and two
# free rectangles in its property free_region. The test sets skip_port,
# metal3_port, obstacle_gap_um and free_region before it sources this file.
wake::begin bias_generator
units internal
snap internal
wake::paint_box metal1 0 0 18000 200
wake::paint_box metal1 0 23800 18000 24000
set y 1000
foreach net {vdd vss vg1 sink_gate env_ref} {
    set layer [expr {$net eq $metal3_port ? "metal3" : "metal4"}]
    if {$net eq $skip_port} {
        wake::paint_box $layer 900 $y 988 [expr {$y + 88}]
        label $net c $layer
    } else {
        wake::label_port $net $layer 900 $y 988 [expr {$y + 88}]
    }
    set port_y($net) $y
    incr y 800
}

# met4 bar right of the vg1 port, its lower edge the given gap above the
# top of the run, which has the port's height
if {$obstacle_gap_um ne ""} {
    set low [expr {$port_y(vg1) + 88 + [wake::internal $obstacle_gap_um]}]
    wake::paint_box metal4 2000 $low 3000 [expr {$low + 100}]
}
if {$free_region ne ""} {
    property free_region $free_region
}
wake::finish bias_generator
