lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake
source [file join [file dirname [info script]] .. sizing sizes.tcl]

# The bias generator stands at the top left as an instance of its built
# cell, placed from its bounding box, port labels and free region only. A
# channel of vertical met3 lines runs down its right side, with RB and Xrp
# on the ground beneath the lines. M1 and the two rows of M2 stand on a
# shelf under the generator, and the three banks stand stacked in the
# generator's free region. Every port, track, ring and bank joins its line
# in the channel, and a p-tap ring on vss surrounds the block.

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

# banks, each in a free rectangle of the generator from its lower or upper
# edge
# CF stands lowest in the rectangle over the generator's column and CP
# above it. CR fills the top of the other rectangle, so that its run passes
# over CP on its way to the channel.
set banks [dict create \
    cf [list 1 lower -kind [dict get $cf kind] -w [dict get $cf w] -l [dict get $cf l] -rows [dict get $cf rows] \
        -columns [dict get $cf columns] -top detect -bottom vss -prefix cf] \
    cp [list 1 lower -kind stacked -w 22 -l 4.54 -rows 1 -columns 1 -top env -bottom vss -prefix cp] \
    cr [list 0 upper -kind stacked -w 20.4 -l 25.8 -rows 1 -columns 2 -top env_ref -bottom vss -prefix cr]]

# spacing, in internal units
set channel_gap 120
set column_gap 120
set part_gap 120
set ring_clearance 100
set line_pitch 150
set line_width 88
set feed_width 60
set run_width 80
set metal4_spacing 60
set via1_size 52
set via2_size 56
set via3_size 64
set metal1_pad 80
set metal2_pad 92
set metal3_pad 100
set metal2_spacing 28
set metal4_pad 80
set ring_middle [expr {$wake::ring_diffusion / 2}]

# Met4 of another net keeps 1.34 um from a stacked bank's capm2, which
# lies 0.14 um inside its middle plate, and met5 sheets keep the kit's
# 1.6 um from the generator's, which the free region clears by 1.2 um only.
set plate_keepout 240
set metal5_margin 80
set metal5_width 360
set via4_size 236
set metal4_via4_pad 316

# channel lines, left to right
# The generator's nets come first, so that their runs cross no core line
# on the way. rf_in and env lie farthest right, each on a short line, so
# that the carrier on rf_in runs beside env for no more than a few microns.
set nets {vss vdd vg1 sink_gate env_ref detect vdd_det rf_in env}

proc um {value} {
    return [expr {$value * $wake::grid_um}]
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    wake::paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# port labels and the free region of a built cell, in internal units of its
# own frame
proc cell_view {path} {
    lassign [tech lambda] lambda_numerator lambda_denominator
    set numerator 1
    set denominator 1
    set ports {}
    set free {}
    set label ""
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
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
        if {[regexp {^string free_region (.*)$} $line -> values]} {
            if {[llength $values] == 0 || [llength $values] % 4 != 0} {
                error "envelope_detector: the free region of [file rootname [file tail $path]] is garbled: $values"
            }
            foreach {x1 y1 x2 y2} $values {
                set box {}
                foreach value [list $x1 $y1 $x2 $y2] {
                    if {![string is double -strict $value]} {
                        error "envelope_detector: the free region of [file rootname [file tail $path]] is garbled: $values"
                    }
                    lappend box [expr {int(round($value / $wake::grid_um))}]
                }
                lappend free $box
            }
        }
    }
    return [list $ports $free]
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
lassign [cell_view [file join $built $generator.mag]] generator_ports free_region
foreach net {vdd vss vg1 sink_gate env_ref} {
    if {![dict exists $generator_ports $net]} {
        error "envelope_detector: $generator has no port $net"
    }
    lassign [dict get $generator_ports $net] layer box
    if {$layer ne "metal4"} {
        error "envelope_detector: port $net of $generator is on $layer, the runs go on along its met4 line"
    }
}
if {[llength $free_region] < 2} {
    error "envelope_detector: $generator publishes [llength $free_region] free rectangles, the banks need two"
}

set channel_left [expr {$bias_x2 + $channel_gap}]
set channel_right [expr {$channel_left + [llength $nets] * $line_pitch}]
set shelf_right [expr {$channel_left - $column_gap}]

proc line_x {net} {
    global nets channel_left line_pitch
    set index [lsearch -exact $nets $net]
    if {$index < 0} {error "envelope_detector: no channel line for $net"}
    return [expr {$channel_left + $line_pitch / 2 + $index * $line_pitch}]
}

# met2 from x at height y to the net's line, with via2 onto the line
# Each feed is kept as its net and height, and a met4 run with its layer.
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

# via1 on a lower corner of a ring, for a feed or a rise from there
proc ring_corner {inner side} {
    global ring_middle metal1_pad metal2_pad via1_size
    lassign $inner x1 y1 x2 y2
    set x [expr {$side eq "left" ? $x1 - $ring_middle : $x2 + $ring_middle}]
    set y [expr {$y1 - $ring_middle}]
    square metal1 $x $y $metal1_pad
    square metal2 $x $y $metal2_pad
    square via1 $x $y $via1_size
    return [list $x $y]
}

# met4 at height y from x right to the net's line, with via3 onto it
# The run keeps the met4 spacing from everything but its own start.
proc run {net x y {start ""}} {
    global run_width metal4_pad metal4_spacing via3_size feeds
    set line [line_x $net]
    set half [expr {$run_width / 2}]
    set pad [expr {$metal4_pad / 2}]
    set from [expr {$start eq "" ? $x : $start}]
    clear_of "the run of $net" [list [expr {$from + 1}] [expr {$y - $half - $metal4_spacing}] \
        [expr {$line + $pad + $metal4_spacing}] [expr {$y + $half + $metal4_spacing}]] {metal4 via3}
    wake::paint_box metal4 $x [expr {$y - $half}] $line [expr {$y + $half}]
    square metal4 $line $y $metal4_pad
    square via3 $line $y $via3_size
    lappend feeds [list $net $y metal4]
}

# via stack from met2 at x, y up to met4, then a run
proc rise {net x y} {
    global metal2_pad metal3_pad metal4_pad via2_size via3_size metal4_spacing
    set pad [expr {max($metal3_pad, $metal4_pad) / 2}]
    clear_of "the rise of $net" [list [expr {$x - $pad - $metal4_spacing}] [expr {$y - $pad - $metal4_spacing}] \
        [expr {$x + $pad + $metal4_spacing}] [expr {$y + $pad + $metal4_spacing}]] {metal3 via2 metal4 via3}
    square metal2 $x $y $metal2_pad
    square via2 $x $y $via2_size
    square metal3 $x $y $metal3_pad
    square via3 $x $y $via3_size
    square metal4 $x $y $metal4_pad
    run $net $x $y [expr {$x + $pad}]
}

# parts on the ground
# M2 is split into two rows, one over the other, so that the shelf is no
# higher than M1's pocket.
set m2_units [dict get $m2 units]
set m2_lower [expr {($m2_units + 1) / 2}]
set parts [dict create \
    m1 [list wake::device -device nfet_01v8 -w [dict get $m1 w] -l [dict get $m1 l] -units [dict get $m1 units] \
        -gate rf_in -drain vdd_det -source detect -bulk detect -prefix m1] \
    m2_lower [list wake::device -device nfet_01v8 -w [dict get $m2 w] -l [dict get $m2 l] -units $m2_lower \
        -gate sink_gate -drain detect -source vss -bulk vss -prefix m2_lower] \
    m2_upper [list wake::device -device nfet_01v8 -w [dict get $m2 w] -l [dict get $m2 l] \
        -units [expr {$m2_units - $m2_lower}] -gate sink_gate -drain detect -source vss -bulk vss -prefix m2_upper] \
    rb [list wake::resistor_array -width 0.35 -length 50 -segments 2 -first rf_in -last vg1 -bulk vss -prefix rb] \
    rp [list wake::resistor_array -width 0.35 -length 1.5 -segments 1 -first detect -last env -bulk vss -prefix rp]]
set bulks {m1 detect m2_lower vss m2_upper vss rb vss rp vss}

# extent of a part at the origin, and for M1 the clearance of its pocket
# The pocket clears the row's own ring by half a micron.
proc probe {name} {
    global parts
    set probe [wake::measure [dict get $parts $name] $::cell]
    set outer [dict get $probe extent]
    set clearance ""
    if {$name eq "m1"} {
        lassign $outer x1 y1 x2 y2
        lassign [dict get $probe bounds] b1 c1 b2 c2
        set reach [tcl::mathfunc::max [expr {$b1 - $x1}] [expr {$c1 - $y1}] [expr {$x2 - $b2}] [expr {$y2 - $c2}]]
        set clearance [expr {$reach + 100}]
        set step [expr {$wake::ring_diffusion + $wake::pocket_tap_gap + $wake::pocket_well_margin}]
        set outer [wake::grow [dict get $probe bounds] \
            [expr {$clearance + $step + $wake::ring_diffusion + $wake::pocket_well_margin}]]
    }
    return [list $outer $clearance]
}

# a part with the corner of its extent at x, y, by the corner named
set drawn_parts {}
set outers {}
proc place {name x y corner} {
    global parts drawn_parts outers
    lassign [probe $name] outer clearance
    lassign $outer o1 p1 o2 p2
    set dx [expr {[string match *left $corner] ? $x - $o1 : $x - $o2}]
    set dy [expr {[string match lower* $corner] ? $y - $p1 : $y - $p2}]
    set drawn [uplevel #0 [concat [dict get $parts $name] -origin [list [list [um $dx] [um $dy]]]]]
    dict set drawn_parts $name $drawn
    set outer [list [expr {$dx + $o1}] [expr {$dy + $p1}] [expr {$dx + $o2}] [expr {$dy + $p2}]]
    lappend outers $name $outer
    if {$name eq "m1"} {
        dict set drawn_parts m1 pocket [dict get [wake::guard_ring -instances [dict get $drawn instances] -type deep \
            -net detect -well_net vdd -clearance [um $clearance]] rings]
    }
    return $outer
}

# shelf under the generator, M1 at its right beside the channel
set shelf_top [expr {$bias_y1 - $part_gap}]
set m1_outer [place m1 $shelf_right $shelf_top upper_right]
set m2_right [expr {[lindex $m1_outer 0] - $part_gap}]
set upper_outer [place m2_upper $m2_right $shelf_top upper_right]
set lower_outer [place m2_lower $m2_right [expr {[lindex $upper_outer 1] - $part_gap}] upper_right]
set shelf_bottom [tcl::mathfunc::min [lindex $m1_outer 1] [lindex $lower_outer 1]]

# M1 feeds from the right ends of its tracks and rings, straight into the
# channel on met2.
set drawn [dict get $drawn_parts m1]
foreach {net box} [dict get $drawn tracks] {
    lassign $box x1 y1 x2 y2
    feed $net $x2 [expr {($y1 + $y2) / 2}]
}
foreach {net inner} [list detect [dict get $drawn ring] {*}[dict get $drawn pocket]] {
    feed $net {*}[ring_corner $inner right]
}

# The rows of M2 rise at the right ends of their tracks and ring and run
# over M1 on met4.
foreach name {m2_lower m2_upper} {
    set drawn [dict get $drawn_parts $name]
    foreach {net box} [dict get $drawn tracks] {
        lassign $box x1 y1 x2 y2
        rise $net [expr {$x2 - $metal2_pad / 2}] [expr {($y1 + $y2) / 2}]
    }
    rise vss {*}[ring_corner [dict get $drawn ring] right]
}

# RB and Xrp under the channel, RB up from the generator's lower edge
# next to M1, so that rf_in stays short, and Xrp down from its upper edge
# next to CP's run, so that env does.
set column_left $channel_left
set rb_outer [place rb $column_left $bias_y1 lower_left]
set rp_outer [place rp $column_left $bias_y2 upper_left]
if {[lindex $rp_outer 1] < [lindex $rb_outer 3] + $part_gap} {
    error "envelope_detector: RB and Xrp overlap by [um [expr {[lindex $rb_outer 3] + $part_gap - [lindex $rp_outer 1]}]] um beside the generator"
}
foreach name {rb rp} {
    set drawn [dict get $drawn_parts $name]
    foreach {net box} [dict get $drawn tracks] {
        lassign $box x1 y1 x2 y2
        feed $net $x1 [expr {($y1 + $y2) / 2}]
    }
    feed vss {*}[ring_corner [dict get $drawn ring] left]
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
    lappend feeds [list $net $y metal4]
}

# banks in the free region
set placed_banks {}
set cursor {}
foreach {name call} $banks {
    set call [lassign $call index from]
    set rectangle [lindex $free_region $index]
    lassign $rectangle f1 f2 f3 f4
    set probe [wake::measure [concat wake::mim_array $call] $cell]
    lassign [dict get $probe extent] e1 e2 e3 e4
    set x [expr {$f1 - $e1}]
    if {$from eq "lower"} {
        if {![dict exists $cursor $index]} {dict set cursor $index [expr {$f2 + $metal5_margin}]}
        set y [expr {[dict get $cursor $index] - $e2}]
        dict set cursor $index [expr {$y + $e4 + $plate_keepout}]
    } else {
        set y [expr {$f4 - $e4}]
    }
    if {$x + $e3 > $f3 || $y + $e4 > $f4 || $y + $e2 < $f2} {
        error "envelope_detector: $name, [um [expr {$e3 - $e1}]] x [um [expr {$e4 - $e2}]] um, does not fit in free rectangle [expr {$index + 1}] of $generator"
    }
    set drawn [uplevel #0 [concat wake::mim_array $call -origin [list [list [um $x] [um $y]]]]]
    dict set placed_banks $name $drawn
    lappend outers $name [dict get $drawn extent]
}

# Banks one over the other share one met5 sheet, since two sheets closer
# than the met5 spacing would break it.
foreach {lower upper} {cf cp} {
    lassign [dict get $placed_banks $lower extent] a1 a2 a3 a4
    lassign [dict get $placed_banks $upper extent] b1 b2 b3 b4
    wake::paint_box metal5 [expr {max($a1, $b1)}] $a4 [expr {min($a3, $b3)}] $b2
}

# middle plates on met4 to their lines, each from the right edge of its
# plate at a height that its line can take
# CR's run passes above CP, clear of CP's capm2.
set cf_plate [dict get $placed_banks cf bank]
set cp_plate [dict get $placed_banks cp bank]
set cr_plate [dict get $placed_banks cr bank]
set half_run [expr {$run_width / 2}]
run detect [lindex $cf_plate 2] [expr {([lindex $cf_plate 1] + [lindex $cf_plate 3]) / 2}]
run env [lindex $cp_plate 2] [expr {([lindex $cp_plate 1] + [lindex $cp_plate 3]) / 2}]
set cr_y [expr {[lindex $cp_plate 3] + $plate_keepout + $half_run}]
if {$cr_y + $half_run > [lindex $cr_plate 3]} {
    error "envelope_detector: CR's plate ends [um [expr {$cr_y + $half_run - [lindex $cr_plate 3]}]] um below the height of its run over CP"
}
run env_ref [lindex $cr_plate 2] $cr_y

# outer plates to vss on met5, across to CF and CP's sheet and on to the
# vss line
lassign [dict get $placed_banks cr extent] a1 a2 a3 a4
lassign [dict get $placed_banks cf extent] b1 b2 b3 b4
set low [expr {max($a2, $b2)}]
set high [expr {min($a4, $b4)}]
if {$high - $low < $metal5_width} {
    error "envelope_detector: the sheets of CR and CF overlap by [um [expr {$high - $low}]] um in height, the met5 strap needs [um $metal5_width]"
}
wake::paint_box metal5 $a3 $low $b1 [expr {$low + $metal5_width}]
set x [line_x vss]
set y [expr {$b2 + $metal5_width / 2}]
set pad [expr {$metal4_via4_pad / 2}]
clear_of "the vss drop" [list [expr {$b3 + 1}] [expr {$y - $pad - $metal4_spacing}] \
    [expr {$x + $pad + $metal4_spacing}] [expr {$y + $pad + $metal4_spacing}]] {metal4 via3 metal5 via4}
wake::paint_box metal5 $b3 [expr {$y - $metal5_width / 2}] [expr {$x + $metal5_width / 2}] [expr {$y + $metal5_width / 2}]
square via4 $x $y $via4_size
square metal4 $x $y $metal4_via4_pad
square via3 $x $y $via3_size
lappend feeds [list vss $y]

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

# vss ring round the block, clear of every part, ring, well and line
# The ring keeps one clearance from everything drawn, not from the
# instances alone, since M1's pocket, the rows' rings and the lines reach
# past the instances by different amounts on each side.
lassign [list $bias_x1 $shelf_bottom $channel_right $bias_y2] e1 f1 e2 f2
foreach {name outer} $outers {
    lassign $outer a1 b1 a2 b2
    set e1 [expr {min($e1, $a1)}]
    set f1 [expr {min($f1, $b1)}]
    set e2 [expr {max($e2, $a2)}]
    set f2 [expr {max($f2, $b2)}]
}
set inner [wake::grow [list $e1 $f1 $e2 $f2] $ring_clearance]
wake::ring $inner none vss
wake::label_ring vss $inner
set rings [dict create vss $inner]
lassign $inner r1 r2 r3 r4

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

# ports at the right edge, in the schematic's order
# Each port leaves its line on met4 at the lowest height that is free out to
# the outer edge of the vss ring, where its pin stands, so that an abstract
# of the block leaves every pin open from outside.
set edge [expr {$r3 + $wake::ring_diffusion}]
set pad [expr {$metal4_pad / 2}]
set wake::label_ports 1
foreach net {vdd vdd_det vss rf_in env env_ref} {
    set x [line_x $net]
    lassign [dict get $spans $net] low high
    set pin_y ""
    set heights [list]
    for {set y $low} {$y <= $high} {incr y 20} {lappend heights [list $y [expr {$x - $pad - $metal4_spacing}]]}
    # A pin may also go on from a met4 run of its own net that ends on the
    # line, as a line with one feed has no other height.
    foreach placed $feeds {
        lassign $placed name y layer
        if {$name eq $net && $layer eq "metal4"} {lappend heights [list $y [expr {$x + $pad + 1}]]}
    }
    foreach candidate $heights {
        lassign $candidate y from
        set free [list $from [expr {$y - $pad - $metal4_spacing}] $edge [expr {$y + $pad + $metal4_spacing}]]
        if {[wake::occupied $free {metal4 via3}] eq ""} {
            set pin_y $y
            break
        }
    }
    if {$pin_y eq ""} {
        error "envelope_detector: no height of the line of $net is free of met4 out to the block's edge"
    }
    square metal4 $x $pin_y $metal4_pad
    square via3 $x $pin_y $via3_size
    wake::paint_box metal4 $x [expr {$pin_y - $half_run}] $edge [expr {$pin_y + $half_run}]
    wake::label_port $net metal4 [expr {$edge - $run_width}] [expr {$pin_y - $half_run}] $edge \
        [expr {$pin_y + $half_run}]
}

lassign [wake::grow [dict get $rings vss] $wake::ring_diffusion] a1 b1 a2 b2
puts [format "envelope_detector: %.2f x %.2f um, %.1f um2" [um [expr {$a2 - $a1}]] [um [expr {$b2 - $b1}]] [expr {[um [expr {$a2 - $a1}]] * [um [expr {$b2 - $b1}]]}]]
puts [format "envelope_detector: generator %.2f x %.2f um, shelf %.2f um high" \
    [um [expr {$bias_x2 - $bias_x1}]] [um [expr {$bias_y2 - $bias_y1}]] [um [expr {$bias_y1 - $shelf_bottom}]]]

# area of the parts and length of the signal lines, for the notes
foreach {name outer} $outers {
    lassign $outer x1 y1 x2 y2
    puts [format "envelope_detector: %s %.2f x %.2f um, %.0f um2" $name [um [expr {$x2 - $x1}]] \
        [um [expr {$y2 - $y1}]] [expr {[um [expr {$x2 - $x1}]] * [um [expr {$y2 - $y1}]]}]]
}
foreach net {rf_in env detect env_ref} {
    lassign [dict get $spans $net] low high
    puts [format "envelope_detector: line of %s %.1f um" $net [um [expr {$high - $low}]]]
}
wake::finish $cell
quit -noprompt
