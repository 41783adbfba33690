lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake
source [file join [file dirname [info script]] .. sizing sizes.tcl]

# The cell is two columns with a routing channel between them. The left
# column starts with the three resistor arrays, each under one 30 x 30 um MiM
# bank whose met2 shield lies between the bank and the segments. The
# transistor groups follow from the bottom up, nfets before pfets, each in
# whichever column is lower, and the gate-bias unit and the replica come
# first in the right column, each in its own deep n-well pocket. Every track
# and ring of a primitive feeds on met2 into the channel, where each net has
# one vertical met3 line. A p-tap ring on vss surrounds the whole cell, and
# the ports are labelled on their met3 lines in the schematic's order.

set cell bias_generator
set wake::label_ports 0
wake::begin $cell

# sizes from the sizing
set m1 [dict get $wake::sizes m1]
set reference [dict get $wake::sizes reference]
set m2 [dict get $wake::sizes m2]
if {[dict get $reference w] != [dict get $m2 w] || [dict get $reference l] != [dict get $m2 l]} {
    error "bias_generator: the reference unit and the replica's sink share one pair, so they need one size, got [dict get $reference w]/[dict get $reference l] and [dict get $m2 w]/[dict get $m2 l]"
}

# spacing, in internal units
# The pocket gap keeps the two deep n-wells the kit's 6.3 um apart.
set row_gap 300
set pocket_gap 1280
set column_gap 300
set line_pitch 180
set line_width 88
set feed_width 60
set via1_size 52
set via2_size 56
set via3_size 64
set metal1_pad 80
set metal2_pad 92
set metal4_pad 80
set feed_spacing 120
set ring_middle [expr {$wake::ring_diffusion / 2}]

# channel lines, left to right
# ctat_miller comes first, because the Miller bank's bottom plate reaches it
# on met3 and must cross no other line. The start-up node lies between it
# and vss, both low while the supply rises. Beside ctat_gate and env_ref,
# which rise with the supply, its line took up enough charge through about
# 40 fF to hold the extracted generator dead for 900 us at ss_cold.
set nets {ctat_miller startup vss ptat_source level ctat_top reference_gate sink_gate ctat_drive vg1
          vdd ptat_gate ptat_bias ctat_gate env_ref}

# primitive drawn at the origin of a scratch cell, for its extent and the
# bounds of its instances
proc measure {call} {
    global cell
    wake::begin bias_probe
    set drawn [uplevel #0 [concat $call -origin {{0 0}}]]
    if {[dict exists $drawn instances]} {
        dict set drawn bounds [wake::instance_bounds [dict get $drawn instances]]
    }
    load $cell
    cellname delete bias_probe
    return $drawn
}

proc um {value} {
    return [expr {$value * $wake::grid_um}]
}

proc origin_of {x y} {
    return [list [um $x] [um $y]]
}

proc line_x {net} {
    global nets channel_left line_pitch
    set index [lsearch -exact $nets $net]
    if {$index < 0} {error "bias_generator: no channel line for $net"}
    return [expr {$channel_left + $line_pitch / 2 + $index * $line_pitch}]
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    wake::paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# met2 from x at height y to the net's line, with via2 onto the line
set feeds {}
proc feed {net x y} {
    global feed_width metal2_pad via2_size feeds
    set line [line_x $net]
    set half [expr {$feed_width / 2}]
    wake::paint_box metal2 $x [expr {$y - $half}] $line [expr {$y + $half}]
    square metal2 $line $y $metal2_pad
    square via2 $line $y $via2_size
    lappend feeds [list $net $y]
}

# the end of each track nearest the channel
proc feed_tracks {drawn side} {
    foreach {net box} [dict get $drawn tracks] {
        lassign $box x1 y1 x2 y2
        feed $net [expr {$side eq "left" ? $x2 : $x1}] [expr {($y1 + $y2) / 2}]
    }
}

# via1 on the ring's lower corner nearest the channel, then a feed
proc feed_ring {net inner side} {
    global ring_middle metal1_pad metal2_pad via1_size
    lassign $inner x1 y1 x2 y2
    set x [expr {$side eq "left" ? $x2 + $ring_middle : $x1 - $ring_middle}]
    set y [expr {$y1 - $ring_middle}]
    square metal1 $x $y $metal1_pad
    square metal2 $x $y $metal2_pad
    square via1 $x $y $via1_size
    feed $net $x $y
}

# heights at which a primitive's feeds would run, before its move
proc feed_heights {drawn rings} {
    global ring_middle
    set heights {}
    foreach {net box} [dict get $drawn tracks] {
        lassign $box x1 y1 x2 y2
        lappend heights [expr {($y1 + $y2) / 2}]
    }
    foreach inner $rings {
        lappend heights [expr {[lindex $inner 1] - $ring_middle}]
    }
    return $heights
}

# Feeds of the two columns meet in the channel, so a row moves up until its
# feeds keep clear of every feed already drawn.
proc clashes {heights shift} {
    global feeds feed_spacing metal2_pad
    set reach [expr {$metal2_pad + $feed_spacing}]
    foreach height $heights {
        foreach placed $feeds {
            if {abs($height + $shift - [lindex $placed 1]) < $reach} {return 1}
        }
    }
    return 0
}

# left column, arrays from the bottom up, right edges on the channel
set left_edge 0
set cursor 0
set arrays {
    miller {-first ctat_miller -taps {4 ctat_top} -last vss -segments 49}
    level {-first ptat_source -taps {9 vss} -last level -segments 29}
    gate {-first reference_gate -last sink_gate -segments 26}
}
set bank_nets {
    miller {-top ctat_drive -bottom ctat_miller -shield vss}
    level {-top vg1 -bottom vss -shield vss}
    gate {-top sink_gate -bottom vss -shield vss}
}
set left_drawn {}
foreach {name options} $arrays {
    set call [concat wake::resistor_array -width 0.35 -length 50 -bulk vss -dummies 1 -prefix r$name $options]
    lassign [dict get [measure $call] extent] x1 y1 x2 y2
    set x [expr {$left_edge - $x2}]
    set y [expr {$cursor - $y1}]
    dict set left_drawn $name [uplevel #0 [concat $call -origin [list [origin_of $x $y]]]]
    set cursor [expr {$cursor + $y2 - $y1 + $row_gap}]
}
set left_top [expr {$cursor - $row_gap}]
set channel_left [expr {$left_edge + $column_gap}]
set channel_right [expr {$channel_left + [llength $nets] * $line_pitch}]

# banks over the arrays, between their tracks, right edges on the arrays'
set banks {}
foreach {name options} $bank_nets {
    set array [dict get $left_drawn $name]
    lassign [dict get $array extent] ax1 ay1 ax2 ay2
    set low $ay1
    set high $ay2
    set middle [expr {($ay1 + $ay2) / 2}]
    foreach {net box} [dict get $array tracks] {
        lassign $box x1 y1 x2 y2
        if {$y1 < $middle} {set low [expr {max($low, $y2)}]} else {set high [expr {min($high, $y1)}]}
    }
    set call [concat wake::mim_array -w 30 -l 30 -rows 1 -columns 1 -prefix c$name $options]
    lassign [dict get [measure $call] extent] x1 y1 x2 y2
    if {$y2 - $y1 > $high - $low - 2 * $feed_spacing} {
        error "bias_generator: bank $name does not fit between the tracks of its array"
    }
    set x [expr {$ax2 - 200 - $x2}]
    set y [expr {($low + $high) / 2 - ($y1 + $y2) / 2}]
    dict set banks $name [uplevel #0 [concat $call -origin [list [origin_of $x $y]]]]
}

# feeds of the left column
foreach {name options} $arrays {
    set array [dict get $left_drawn $name]
    feed_tracks $array left
    feed_ring vss [dict get $array ring] left
}
foreach {name options} $bank_nets {
    set bank [dict get $banks $name]
    set top [dict get $options -top]
    lassign [dict get $bank bus] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    set line [line_x $top]
    wake::paint_box metal4 $x1 $y1 $line $y2
    square metal4 $line $y $metal4_pad
    square via3 $line $y $via3_size
    lappend feeds [list $top $y]
    lassign [dict get $bank shield] x1 y1 x2 y2
    feed vss $x2 [expr {$y1 + 200}]
}

# The Miller bank's bottom plate is the only one off vss, and its sheet runs
# on met3 straight to the first line.
set miller [dict get $banks miller]
lassign [dict get $miller bank] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2}]
wake::paint_box metal3 $x2 [expr {$y - 60}] [line_x ctat_miller] [expr {$y + 60}]
lappend feeds [list ctat_miller $y]

# rows from the bottom up, each in the column that is lower at the time
# The left column takes a row above the arrays only while the row is no
# wider than the arrays, so that the cell keeps its width.
set right_edge [expr {$channel_right + $column_gap}]
set right_top 0
set left_width [expr {[lindex [dict get [dict get $left_drawn miller] extent] 2] - [lindex [dict get [dict get $left_drawn miller] extent] 0]}]
set rows {}
proc place_row {name bulk call {pocket ""}} {
    global right_edge right_top left_edge left_top left_width row_gap pocket_gap rows
    set probe [measure $call]
    lassign [dict get $probe extent] x1 y1 x2 y2
    set rings [list [dict get $probe ring]]
    if {$pocket eq ""} {
        set outer [dict get $probe extent]
        set gap $row_gap
    } else {
        # the pocket clears the row's own ring by half a micron
        lassign [dict get $probe bounds] b1 c1 b2 c2
        set reach [tcl::mathfunc::max [expr {$b1 - $x1}] [expr {$c1 - $y1}] [expr {$x2 - $b2}] [expr {$y2 - $c2}]]
        set clearance [expr {$reach + 100}]
        set inner [wake::grow [dict get $probe bounds] $clearance]
        set step [expr {$wake::ring_diffusion + $wake::pocket_tap_gap + $wake::pocket_well_margin}]
        set well_inner [wake::grow $inner $step]
        set outer [wake::grow $well_inner [expr {$wake::ring_diffusion + $wake::pocket_well_margin}]]
        lappend rings $inner $well_inner
        set gap $pocket_gap
    }
    lassign $outer o1 p1 o2 p2
    if {$pocket eq "" && $left_top < $right_top && $o2 - $o1 <= $left_width} {
        set side left
        set x [expr {$left_edge - $o2}]
        set y [expr {$left_top + $gap - $p1}]
    } else {
        set side right
        set x [expr {$right_edge - $o1}]
        set y [expr {$right_top + $gap - $p1}]
    }
    set heights [feed_heights $probe $rings]
    while {[clashes $heights $y]} {incr y 20}
    set drawn [uplevel #0 [concat $call -origin [list [origin_of $x $y]]]]
    feed_tracks $drawn $side
    feed_ring $bulk [dict get $drawn ring] $side
    if {$pocket ne ""} {
        lassign $pocket net well_net
        set rings [dict get [wake::guard_ring -instances [dict get $drawn instances] -type deep \
            -net $net -well_net $well_net -clearance [um $clearance]] rings]
        feed_ring $net [dict get $rings $net] $side
        feed_ring $well_net [dict get $rings $well_net] $side
    }
    dict set rows $name $drawn
    if {$side eq "left"} {
        set left_top [expr {$y + $p2}]
    } else {
        set right_top [expr {$y + $p2}]
    }
    return $drawn
}

# pockets first, at the foot of the right column
place_row gate_unit level [list wake::device -device nfet_01v8 -w [dict get $m1 w] -l [dict get $m1 l] \
    -gate vg1 -drain vg1 -source level -bulk level -prefix gate_unit] {level vdd}
place_row replica env_ref [list wake::device -device nfet_01v8 -w [dict get $m1 w] -l [dict get $m1 l] \
    -gate vg1 -drain vdd -source env_ref -bulk env_ref -prefix replica] {env_ref vdd}

# nfets on vss
place_row reference vss [list wake::pair -device nfet_01v8 -w [dict get $reference w] -l [dict get $reference l] \
    -units_a 1 -units_b 1 -gate_a reference_gate -drain_a reference_gate -source_a vss \
    -gate_b sink_gate -drain_b env_ref -source_b vss -bulk vss -prefix reference]
place_row ptat vss [list wake::pair -device nfet_01v8 -w 2 -l 2 -units_a 1 -units_b 8 \
    -gate_a ptat_bias -drain_a ptat_bias -source_a vss \
    -gate_b ptat_bias -drain_b ptat_gate -source_b ptat_source -bulk vss -prefix ptat]
place_row ctat_sense vss [list wake::device -device nfet_01v8 -w 10 -l 1 -units 8 \
    -gate ctat_top -drain ctat_drive -source vss -bulk vss -prefix ctat_sense]
place_row ctat_gain vss [list wake::device -device nfet_01v8 -w 1 -l 1 \
    -gate ctat_drive -drain ctat_gate -source vss -bulk vss -prefix ctat_gain]
place_row startup_hold vss [list wake::device -device nfet_01v8 -w 5 -l 5 \
    -gate startup -drain vss -source vss -bulk vss -prefix startup_hold]
place_row startup_leak vss [list wake::device -device nfet_01v8 -w 0.42 -l 2 \
    -gate vss -drain startup -source vss -bulk vss -prefix startup_leak]

# pfets on vdd
place_row ptat_mirror vdd [list wake::mirror_row -device pfet_01v8 -w 4 -l 2 -reference 4 -ratios {1 2} \
    -gate ptat_gate -drains {ptat_bias ctat_drive} -source vdd -bulk vdd -prefix ptat_mirror]
place_row ptat_copy vdd [list wake::pair -device pfet_01v8 -w 4 -l 2 -units_a 1 -units_b 1 \
    -gate_a ptat_gate -drain_a reference_gate -source_a vdd \
    -gate_b ptat_gate -drain_b vg1 -source_b vdd -bulk vdd -prefix ptat_copy]
place_row ctat_diode vdd [list wake::pair -device pfet_01v8 -w 4 -l 2 -units_a 4 -units_b 1 \
    -gate_a ctat_gate -drain_a ctat_gate -source_a vdd \
    -gate_b ptat_gate -drain_b startup -source_b vdd -bulk vdd -prefix ctat_diode]
place_row sum_ctat vdd [list wake::device -device pfet_01v8 -w 8 -l 4 -units 7 \
    -gate ctat_gate -drain reference_gate -source vdd -bulk vdd -prefix sum_ctat]
place_row gate_ctat vdd [list wake::device -device pfet_01v8 -w 8 -l 4 -units 7 \
    -gate ctat_gate -drain vg1 -source vdd -bulk vdd -prefix gate_ctat]
place_row ctat_out vdd [list wake::device -device pfet_01v8 -w 8 -l 4 -units 4 \
    -gate ctat_gate -drain ctat_top -source vdd -bulk vdd -prefix ctat_out]
place_row ctat_hold vdd [list wake::device -device pfet_01v8 -w 10 -l 10 \
    -gate ctat_drive -drain vdd -source vdd -bulk vdd -prefix ctat_hold]
place_row startup_inject vdd [list wake::device -device pfet_01v8 -w 0.42 -l 8 \
    -gate startup -drain ptat_bias -source vdd -bulk vdd -prefix startup_inject]

# channel lines from each net's lowest feed to its highest
set bottom 0
set top [expr {max($left_top, $right_top)}]
set spans {}
foreach placed $feeds {
    lassign $placed net y
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}
foreach net $nets {
    if {![dict exists $spans $net]} {error "bias_generator: the line of $net has no feed"}
    lassign [dict get $spans $net] low high
    set x [line_x $net]
    wake::paint_box metal3 [expr {$x - $line_width / 2}] [expr {$low - $metal2_pad / 2}] \
        [expr {$x + $line_width / 2}] [expr {$high + $metal2_pad / 2}]
}

# vss ring round the cell, clear of every ring and well inside it
set instances [cellname list childinst $cell]
lassign [wake::instance_bounds $instances] x1 y1 x2 y2
set reach [tcl::mathfunc::max [expr {$x1 - ($left_edge - 20000)}] 0]
set extents [list [list 0 $bottom $channel_right $top]]
foreach {name drawn} [concat $left_drawn $banks $rows] {
    lappend extents [dict get $drawn extent]
}
lassign [lindex $extents 0] e1 f1 e2 f2
foreach extent $extents {
    lassign $extent a1 b1 a2 b2
    set e1 [expr {min($e1, $a1)}]
    set f1 [expr {min($f1, $b1)}]
    set e2 [expr {max($e2, $a2)}]
    set f2 [expr {max($f2, $b2)}]
}
set reach [tcl::mathfunc::max [expr {$x1 - $e1}] [expr {$y1 - $f1}] [expr {$e2 - $x2}] [expr {$f2 - $y2}]]
set clearance [expr {$reach + 200}]
set rings [dict get [wake::guard_ring -instances $instances -type p -net vss -clearance [um $clearance]] rings]
lassign [dict get $rings vss] r1 r2 r3 r4

# the vss line down onto the ring
set x [line_x vss]
set ring_y [expr {$r2 - $ring_middle}]
set via_y [expr {$ring_y + 150}]
square metal1 $x $ring_y $metal1_pad
square via1 $x $ring_y $via1_size
wake::paint_box metal2 [expr {$x - $metal2_pad / 2}] [expr {$ring_y - $metal2_pad / 2}] \
    [expr {$x + $metal2_pad / 2}] [expr {$via_y + $metal2_pad / 2}]
square via2 $x $via_y $via2_size
wake::paint_box metal3 [expr {$x - $line_width / 2}] [expr {$via_y - $line_width / 2}] \
    [expr {$x + $line_width / 2}] [lindex [dict get $spans vss] 0]

# ports on their lines, in the schematic's order
set wake::label_ports 1
foreach net {vdd vss vg1 sink_gate env_ref} {
    set x [line_x $net]
    set low [expr {[lindex [dict get $spans $net] 0] - $metal2_pad / 2}]
    wake::label_port $net metal3 [expr {$x - $line_width / 2}] $low [expr {$x + $line_width / 2}] \
        [expr {$low + $line_width}]
}

lassign [wake::grow [dict get $rings vss] $wake::ring_diffusion] a1 b1 a2 b2
puts "bias_generator: [um [expr {$a2 - $a1}]] x [um [expr {$b2 - $b1}]] um, [format %.1f [expr {[um [expr {$a2 - $a1}]] * [um [expr {$b2 - $b1}]]}]] um2"
# area of the parts, for the notes
proc area_um2 {box} {
    lassign $box x1 y1 x2 y2
    return [expr {[um [expr {$x2 - $x1}]] * [um [expr {$y2 - $y1}]]}]
}
set arrays_um2 0
foreach {name drawn} $left_drawn {set arrays_um2 [expr {$arrays_um2 + [area_um2 [dict get $drawn extent]]}]}
set rows_um2 0
foreach {name drawn} $rows {set rows_um2 [expr {$rows_um2 + [area_um2 [dict get $drawn extent]]}]}
set channel_um2 [area_um2 [list $left_edge $bottom $right_edge $top]]
puts [format "bias_generator: arrays %.0f um2, rows inside their own rings %.0f um2, channel %.0f um2" \
    $arrays_um2 $rows_um2 $channel_um2]
puts "bias_generator: left column [um $left_top] um, right column [um $right_top] um high"
wake::finish $cell
quit -noprompt
