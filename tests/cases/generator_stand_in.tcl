# A stand-in for the bias generator's built cell: five port squares on met4
# in one column, 4 um apart, inside a met1 frame. The test sets skip_port,
# metal3_port and obstacle_gap_um before it sources this file.
wake::begin bias_generator
units internal
snap internal
wake::paint_box metal1 0 0 4000 200
wake::paint_box metal1 0 11800 4000 12000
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
wake::finish bias_generator
