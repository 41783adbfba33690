lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake
source [file join [file dirname [info script]] .. sizing sizes.tcl]

# The bias generator stands at the lower left as an instance of its built
# cell, placed from its own bounding box and port labels only. A channel of
# vertical met3 lines runs up its right side. The core has two parts: a
# column right of the channel for M1, RB with CR over it, Xrp and Xcp, and
# a shelf over the generator for the sink row and CF, which face the channel
# from its left. Each port of the generator runs right on its own met4 band
# line to the channel, and every track, ring, bus and shield of the core
# feeds sideways on met2 or met4 into it. A p-tap ring on vss surrounds the
# block, and the ports are labelled on their lines.

set cell envelope_detector
set generator bias_generator
set wake::label_ports 0
set built [file join build mag]
path search [concat $built [path search]]
wake::begin $cell

# sizes from the sizing
set m1 [dict get $wake::sizes m1]
set m2 [dict get $wake::sizes m2]
set cf [dict get $wake::sizes cf]

# floorplan
# Parts of the column from the bottom up, a pair being a bank over a part,
# then the parts of the shelf over the generator. RB lies next to M1, so
# that rf_in stays short, and Xcp next to Xrp for env. CR stands over RB's
# segments, and CF has nothing beneath it but its shield.
set column_order {m1 {rb cr} rp cp}
set shelf_order {m2 cf}
set cr_rows 3
set cr_columns 1

# spacing, in internal units
# The gaps and the channel keep M1's pocket 11.6 um from the generator's
# edge, more than the kit's 6.3 um between deep n-wells.
set channel_gap 400
set column_gap 300
set part_gap 300
set line_pitch 180
set line_width 88
set feed_width 60
set metal4_spacing 60
set via1_size 52
set via2_size 56
set via3_size 64
set metal1_pad 80
set metal2_pad 92
set metal2_spacing 28
set metal4_pad 80
set ring_middle [expr {$wake::ring_diffusion / 2}]

# channel lines, left to right
# The generator's nets come first, so that their runs cross no core line
# on the way, and rf_in and env lie farthest from the generator.
set nets {vss vdd vg1 sink_gate env_ref detect vdd_det rf_in env}

proc um {value} {
    return [expr {$value * $wake::grid_um}]
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    wake::paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# port labels of a built cell, in internal units of its own frame
proc cell_ports {path} {
    lassign [tech lambda] lambda_numerator lambda_denominator
    set numerator 1
    set denominator 1
    set ports {}
    set label ""
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator
        if {[regexp {^[rf]label (\S+)(?: s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            set box {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend box [expr {$value * $numerator * $lambda_denominator / ($denominator * $lambda_numerator)}]
            }
            set label [list $name $layer $box]
        } elseif {[regexp {^port \d+} $line] && $label ne ""} {
            lassign $label name layer box
            dict set ports $name [list $layer $box]
            set label ""
        } else {
            set label ""
        }
    }
    close $handle
    return $ports
}

# stop before painting over the given layers of the cell or its instances
proc clear_of {what box layers} {
    set found [wake::occupied $box $layers]
    if {$found ne ""} {
        set span [lmap value $box {um $value}]
        error "envelope_detector: $what {$span} um would cross $found"
    }
}

# bias generator, its own frame kept
box values 0 0 0 0
getcell $generator child 0 0 parent 0 0
identify bias
lassign [wake::instance_bounds bias] bias_x1 bias_y1 bias_x2 bias_y2
set generator_ports [cell_ports [file join $built $generator.mag]]
foreach net {vdd vss vg1 sink_gate env_ref} {
    if {![dict exists $generator_ports $net]} {
        error "envelope_detector: $generator has no port $net"
    }
    lassign [dict get $generator_ports $net] layer box
    if {$layer ne "metal4"} {
        error "envelope_detector: port $net of $generator is on $layer, the runs go on along its met4 line"
    }
}

set channel_left [expr {$bias_x2 + $channel_gap}]
set channel_right [expr {$channel_left + [llength $nets] * $line_pitch}]
set column_left [expr {$channel_right + $column_gap}]
set shelf_right [expr {$channel_left - $column_gap}]

proc line_x {net} {
    global nets channel_left line_pitch
    set index [lsearch -exact $nets $net]
    if {$index < 0} {error "envelope_detector: no channel line for $net"}
    return [expr {$channel_left + $line_pitch / 2 + $index * $line_pitch}]
}

# met2 from x at height y to the net's line, with via2 onto the line
set feeds {}
proc feed {net x y} {
    global feed_width metal2_pad via2_size feeds
    set line [line_x $net]
    set half [expr {$feed_width / 2}]
    wake::paint_box metal2 $line [expr {$y - $half}] $x [expr {$y + $half}]
    square metal2 $line $y $metal2_pad
    square via2 $line $y $via2_size
    lappend feeds [list $net $y]
}

# A part of the column feeds from the left ends of its tracks and rings, a
# part of the shelf from their right ends.
proc feed_tracks {drawn side} {
    foreach {net box} [dict get $drawn tracks] {
        lassign $box x1 y1 x2 y2
        feed $net [expr {$side eq "column" ? $x1 : $x2}] [expr {($y1 + $y2) / 2}]
    }
}

# via1 on a lower corner of the ring, then a feed
proc feed_ring {net inner side} {
    global ring_middle metal1_pad metal2_pad via1_size
    lassign $inner x1 y1 x2 y2
    set x [expr {$side eq "column" ? $x1 - $ring_middle : $x2 + $ring_middle}]
    set y [expr {$y1 - $ring_middle}]
    square metal1 $x $y $metal1_pad
    square metal2 $x $y $metal2_pad
    square via1 $x $y $via1_size
    feed $net $x $y
}

# met4 from the near end of the bank's top bus to its line
proc feed_bus {net bus side} {
    global metal4_pad via3_size feeds metal4_spacing
    lassign $bus x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    set line [line_x $net]
    set half [expr {$metal4_pad / 2}]
    if {$side eq "column"} {
        set end $x1
        set free [list [expr {$line - $half - $metal4_spacing}] [expr {$y1 - $metal4_spacing}] \
            [expr {$x1 - 1}] [expr {$y2 + $metal4_spacing}]]
    } else {
        set end $x2
        set free [list [expr {$x2 + 1}] [expr {$y1 - $metal4_spacing}] \
            [expr {$line + $half + $metal4_spacing}] [expr {$y2 + $metal4_spacing}]]
    }
    clear_of "the bus of $net" $free {metal4 via3}
    wake::paint_box metal4 $line $y1 $end $y2
    square metal4 $line $y $metal4_pad
    square via3 $line $y $via3_size
    lappend feeds [list $net $y]
}

# generator ports, each on along its band line to the channel
# The run has the line's own width and lies on the line inside the
# generator, so only the strips above and below it must be free of met4.
foreach net {vdd vss vg1 sink_gate env_ref} {
    lassign [dict get $generator_ports $net] layer box
    lassign $box x1 y1 x2 y2
    set line [line_x $net]
    set pad [expr {$metal4_pad / 2}]
    set right [expr {$line + $pad}]
    clear_of "the run of $net" [list $x1 [expr {$y2 + 1}] [expr {$right + $metal4_spacing}] \
        [expr {$y2 + $metal4_spacing}]] {metal4 via3}
    clear_of "the run of $net" [list $x1 [expr {$y1 - $metal4_spacing}] [expr {$right + $metal4_spacing}] \
        [expr {$y1 - 1}]] {metal4 via3}
    clear_of "the run of $net" [list [expr {$bias_x2 + 1}] [expr {$y1 - $metal4_spacing}] \
        [expr {$right + $metal4_spacing}] [expr {$y2 + $metal4_spacing}]] {metal4 via3}
    wake::paint_box metal4 $x1 $y1 $right $y2
    set y [expr {($y1 + $y2) / 2}]
    square metal4 $line $y $metal4_pad
    square via3 $line $y $via3_size
    lappend feeds [list $net $y]
}

# parts of the core
set parts [dict create \
    m1 [list wake::device -device nfet_01v8 -w [dict get $m1 w] -l [dict get $m1 l] -units [dict get $m1 units] \
        -gate rf_in -drain vdd_det -source detect -bulk detect -prefix m1] \
    m2 [list wake::device -device nfet_01v8 -w [dict get $m2 w] -l [dict get $m2 l] -units [dict get $m2 units] \
        -gate sink_gate -drain detect -source vss -bulk vss -prefix m2] \
    rb [list wake::resistor_array -width 0.35 -length 50 -segments 2 -first vg1 -last rf_in -bulk vss -prefix rb] \
    rp [list wake::resistor_array -width 0.35 -length 1.5 -segments 1 -first detect -last env -bulk vss -prefix rp] \
    cf [list wake::mim_array -w [dict get $cf w] -l [dict get $cf l] -rows [dict get $cf rows] \
        -columns [dict get $cf columns] -top detect -bottom vss -shield vss -prefix cf] \
    cp [list wake::mim_array -w 14 -l 14 -rows 1 -columns 1 -top env -bottom vss -shield vss -prefix cp] \
    cr [list wake::mim_array -w 26 -l 26 -rows $cr_rows -columns $cr_columns -top env_ref -bottom vss -shield vss \
        -prefix cr]]
set bulks {m1 detect m2 vss rb vss rp vss}
set tops {cf detect cp env cr env_ref}

# one part with its lower edge at bottom, its feeds and, for M1, its pocket
# A part of the column has its left edge at the column's, a part of the
# shelf its right edge at the shelf's.
set drawn_parts {}
set outers {}
proc place_part {name bottom side} {
    global parts bulks tops column_left shelf_right drawn_parts outers
    set call [dict get $parts $name]
    set probe [wake::measure $call $::cell]
    set outer [dict get $probe extent]
    if {$name eq "m1"} {
        # the pocket clears the row's own ring by half a micron
        lassign $outer x1 y1 x2 y2
        lassign [dict get $probe bounds] b1 c1 b2 c2
        set reach [tcl::mathfunc::max [expr {$b1 - $x1}] [expr {$c1 - $y1}] [expr {$x2 - $b2}] [expr {$y2 - $c2}]]
        set clearance [expr {$reach + 100}]
        set step [expr {$wake::ring_diffusion + $wake::pocket_tap_gap + $wake::pocket_well_margin}]
        set outer [wake::grow [dict get $probe bounds] \
            [expr {$clearance + $step + $wake::ring_diffusion + $wake::pocket_well_margin}]]
    }
    lassign $outer o1 p1 o2 p2
    set x [expr {$side eq "column" ? $column_left - $o1 : $shelf_right - $o2}]
    set y [expr {$bottom - $p1}]
    set drawn [uplevel #0 [concat $call -origin [list [list [um $x] [um $y]]]]]
    dict set drawn_parts $name $drawn
    set outer [list [expr {$x + $o1}] [expr {$y + $p1}] [expr {$x + $o2}] [expr {$y + $p2}]]
    lappend outers $name $outer
    if {[dict exists $drawn tracks]} {
        feed_tracks $drawn $side
        feed_ring [dict get $bulks $name] [dict get $drawn ring] $side
    } else {
        feed_bus [dict get $tops $name] [dict get $drawn bus] $side
        lassign [dict get $drawn shield] s1 t1 s2 t2
        feed vss [expr {$side eq "column" ? $s1 : $s2}] [expr {$t1 + 200}]
    }
    if {$name eq "m1"} {
        set pocket [dict get [wake::guard_ring -instances [dict get $drawn instances] -type deep \
            -net detect -well_net vdd -clearance [um $clearance]] rings]
        feed_ring detect [dict get $pocket detect] $side
        feed_ring vdd [dict get $pocket vdd] $side
    }
    return $outer
}

# parts stacked from a lower edge up
# A bank over a part starts above the part's tracks, which all lie at its
# foot, and claims only met2 and the layers above.
proc stack {order start side} {
    global part_gap drawn_parts
    set cursor $start
    foreach slot $order {
        lassign $slot name over
        set bottom [expr {$cursor + ($cursor == $start ? 0 : $part_gap)}]
        set top_edge [lindex [place_part $name $bottom $side] 3]
        if {$over ne ""} {
            set highest $bottom
            foreach {net box} [dict get $drawn_parts $name tracks] {
                set highest [expr {max($highest, [lindex $box 3])}]
            }
            set top_edge [expr {max($top_edge, [lindex [place_part $over [expr {$highest + $part_gap}] $side] 3])}]
        }
        set cursor $top_edge
    }
    return $cursor
}

set column_top [stack $column_order $bias_y1 column]
set shelf_top [stack $shelf_order [expr {$bias_y2 + $part_gap}] shelf]
set top [tcl::mathfunc::max $column_top $shelf_top $bias_y2]

# channel lines from each net's lowest feed to its highest
# Two pads of one net closer than the kit's met2 spacing are joined along
# their line.
set spans {}
foreach net $nets {
    set heights [lsort -integer [lmap placed $feeds {
        lassign $placed name y
        if {$name ne $net} continue
        set y
    }]]
    if {$heights ne ""} {dict set spans $net [list [lindex $heights 0] [lindex $heights end]]}
    set x [line_x $net]
    foreach low [lrange $heights 0 end-1] high [lrange $heights 1 end] {
        if {$high - $low < $metal2_pad + $metal2_spacing} {
            wake::paint_box metal2 [expr {$x - $metal2_pad / 2}] $low [expr {$x + $metal2_pad / 2}] $high
        }
    }
}

# A line with one feed grows to the kit's 0.24 um2 of met3.
set line_length_min 120
foreach net $nets {
    if {![dict exists $spans $net]} {error "envelope_detector: the line of $net has no feed"}
    lassign [dict get $spans $net] low high
    set x [line_x $net]
    set bottom [expr {$low - $metal2_pad / 2}]
    wake::paint_box metal3 [expr {$x - $line_width / 2}] $bottom \
        [expr {$x + $line_width / 2}] [expr {max($high + $metal2_pad / 2, $bottom + $line_length_min)}]
}

# vss ring round the block, clear of every part, ring and well inside it
set instances [cellname list childinst $cell]
lassign [wake::instance_bounds $instances] x1 y1 x2 y2
lassign [list $bias_x1 $bias_y1 $channel_right $top] e1 f1 e2 f2
foreach {name outer} $outers {
    lassign $outer a1 b1 a2 b2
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
foreach net {vdd vdd_det vss rf_in env env_ref} {
    set x [line_x $net]
    set low [expr {[lindex [dict get $spans $net] 0] - $metal2_pad / 2}]
    wake::label_port $net metal3 [expr {$x - $line_width / 2}] $low [expr {$x + $line_width / 2}] \
        [expr {$low + $line_width}]
}

lassign [wake::grow [dict get $rings vss] $wake::ring_diffusion] a1 b1 a2 b2
puts [format "envelope_detector: %.2f x %.2f um, %.1f um2" [um [expr {$a2 - $a1}]] [um [expr {$b2 - $b1}]] [expr {[um [expr {$a2 - $a1}]] * [um [expr {$b2 - $b1}]]}]]
puts [format "envelope_detector: generator %.2f x %.2f um, column %.1f um and shelf %.1f um high" \
    [um [expr {$bias_x2 - $bias_x1}]] [um [expr {$bias_y2 - $bias_y1}]] [um [expr {$column_top - $bias_y1}]] \
    [um [expr {$shelf_top - $bias_y2}]]]

# area of the parts and length of the signal lines, for the notes
foreach {name outer} $outers {
    lassign $outer x1 y1 x2 y2
    puts [format "envelope_detector: %s %.1f x %.1f um, %.0f um2" $name [um [expr {$x2 - $x1}]] \
        [um [expr {$y2 - $y1}]] [expr {[um [expr {$x2 - $x1}]] * [um [expr {$y2 - $y1}]]}]]
}
foreach net {rf_in env detect env_ref} {
    lassign [dict get $spans $net] low high
    puts [format "envelope_detector: line of %s %.1f um" $net [um [expr {$high - $low}]]]
}
wake::finish $cell
quit -noprompt
