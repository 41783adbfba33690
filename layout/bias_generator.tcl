lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake
source [file join [file dirname [info script]] .. sizing sizes.tcl]

# The three resistor arrays stand side by side along the top of the cell,
# with the three 30 x 30 um MiM banks over their upper part and the met2
# shields between. The transistor groups fill shelves below the arrays, and
# the pockets of the gate-bias unit and the replica share one deep n-well.
# Every net has one horizontal met4 line in a band over the lower part of
# the arrays, below the banks. Each track, ring, bus and shield reaches its
# line on a vertical met3 stub, which may cross any row, since the rows use
# met2 and below. A p-tap ring on vss surrounds the whole cell, and the
# ports are labelled on their met4 lines in the schematic's order.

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
# The arrays stand wider apart than the rules need, because the banks over
# them are wider together than the arrays, with room right of the last one
# for the level stub, 1.2 um clear of its bottom plate.
set array_gap 340
set bank_gap 60
set bottom_plate_spacing 240
set stub_width 88
set line_pitch 150
set via1_size 52
set via2_size 56
set via3_size 64
set metal1_pad 80
set metal2_pad 92
set metal4_pad 80
set metal2_spacing 120
set metal3_spacing 62
set metal4_spacing 60
set ring_middle [expr {$wake::ring_diffusion / 2}]

# Spacing between the extents of two neighbours, by the kind of each: p for
# p-tap rings, n for n-tap rings in their n-well, d for a deep n-well
# pocket. N-wells keep the kit's 1.27 um apart, and a deep n-well keeps
# 4.5 um from any other n-well, which the pocket's own band reaches to
# within 0.45 um.
set spacing {p,p 60 p,n 60 n,p 60 n,n 260 d,p 60 p,d 60 d,n 840 n,d 840 d,d 1100}

# band lines, top to bottom
# The start-up node keeps to the lower edge of the band beside vss, both low
# while the supply rises. In an earlier floorplan a start-up line beside
# lines that rise with the supply took up enough charge through about 40 fF
# to hold the extracted generator dead for 900 us at ss_cold.
set nets {env_ref ctat_gate ptat_bias ptat_gate vdd vg1 ctat_drive sink_gate reference_gate
          ctat_top level ptat_source vss startup}

proc um {value} {
    return [expr {$value * $wake::grid_um}]
}

proc origin_of {x y} {
    return [list [um $x] [um $y]]
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    wake::paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc area_um2 {box} {
    lassign $box x1 y1 x2 y2
    return [expr {[um [expr {$x2 - $x1}]] * [um [expr {$y2 - $y1}]]}]
}

# arrays, left to right, bottoms level
# The level array comes last, since its last joint lies at the top, where
# its stub passes right of the banks.
set arrays {
    miller {-first ctat_miller -taps {4 ctat_top} -last vss -segments 49}
    gate {-first reference_gate -last sink_gate -segments 26}
    level {-first ptat_source -taps {9 vss} -last level -segments 29}
}
set array_drawn {}
set x 0
foreach {name options} $arrays {
    set call [concat wake::resistor_array -width 0.35 -length 50 -bulk vss -dummies 1 -prefix r$name $options]
    lassign [dict get [wake::measure $call $::cell] extent] x1 y1 x2 y2
    dict set array_drawn $name [uplevel #0 [concat $call -origin [list [origin_of [expr {$x - $x1}] [expr {-$y1}]]]]]
    set x [expr {$x + $x2 - $x1 + $array_gap}]
}
set arrays_right [expr {$x - $array_gap}]

# Room for the banks lies between the tracks of each array. A bank's met2
# shield keeps clear of every track.
set bank_low -1e9
set bank_high 1e9
dict for {name array} $array_drawn {
    lassign [dict get $array extent] ax1 ay1 ax2 ay2
    set middle [expr {($ay1 + $ay2) / 2}]
    set low $ay1
    set high $ay2
    foreach {net box} [dict get $array tracks] {
        lassign $box x1 y1 x2 y2
        if {$y1 < $middle} {set low [expr {max($low, $y2)}]} else {set high [expr {min($high, $y1)}]}
    }
    set bank_low [expr {max($bank_low, $low)}]
    set bank_high [expr {min($bank_high, $high)}]
}
set bank_high [expr {int($bank_high - $metal2_spacing)}]
set bank_low [expr {int($bank_low + $metal2_spacing)}]

# banks, left to right, tops under the top tracks
# The miller bank stands over its own array, where its bottom plate drops
# straight onto the array's first track.
set bank_nets {
    miller {-top ctat_drive -bottom ctat_miller -shield vss}
    level {-top vg1 -bottom vss -shield vss}
    gate {-top sink_gate -bottom vss -shield vss}
}
set banks {}
set x 0
foreach {name options} $bank_nets {
    set call [concat wake::mim_array -w 30 -l 30 -rows 1 -columns 1 -prefix c$name $options]
    lassign [dict get [wake::measure $call $::cell] extent] x1 y1 x2 y2
    dict set banks $name [uplevel #0 [concat $call -origin [list [origin_of [expr {$x - $x1}] [expr {$bank_high - $y2}]]]]]
    set x [expr {$x + $x2 - $x1 + $bank_gap}]
}
set banks_right [expr {$x - $bank_gap}]
if {$banks_right > $arrays_right} {
    error "bias_generator: the banks reach [um [expr {$banks_right - $arrays_right}]] um past the arrays"
}
lassign [dict get [dict get $banks miller] extent] - bank_bottom
if {$bank_bottom < $bank_low} {
    error "bias_generator: the banks do not fit between the tracks of the arrays"
}

# Shelves below the arrays. A shelf places its members side by side and a
# stack places them one over the other, each as close to the ones before as
# the spacing of its kind allows.
set m1_call [list wake::device -device nfet_01v8 -w [dict get $m1 w] -l [dict get $m1 l] -gate vg1]
set groups [dict create \
    reference [list p vss [list wake::pair -device nfet_01v8 -w [dict get $reference w] -l [dict get $reference l] \
        -units_a 1 -units_b 1 -gate_a reference_gate -drain_a reference_gate -source_a vss \
        -gate_b sink_gate -drain_b env_ref -source_b vss -bulk vss -prefix reference]] \
    ptat [list p vss [list wake::pair -device nfet_01v8 -w 2 -l 2 -units_a 1 -units_b 8 \
        -gate_a ptat_bias -drain_a ptat_bias -source_a vss \
        -gate_b ptat_bias -drain_b ptat_gate -source_b ptat_source -bulk vss -prefix ptat]] \
    ctat_sense [list p vss [list wake::device -device nfet_01v8 -w 10 -l 1 -units 8 \
        -gate ctat_top -drain ctat_drive -source vss -bulk vss -prefix ctat_sense]] \
    ctat_gain [list p vss [list wake::device -device nfet_01v8 -w 1 -l 1 \
        -gate ctat_drive -drain ctat_gate -source vss -bulk vss -prefix ctat_gain]] \
    startup_hold [list p vss [list wake::device -device nfet_01v8 -w 5 -l 5 -dummies 0 \
        -gate startup -drain vss -source vss -bulk vss -prefix startup_hold]] \
    startup_leak [list p vss [list wake::device -device nfet_01v8 -w 0.42 -l 2 \
        -gate vss -drain startup -source vss -bulk vss -prefix startup_leak]] \
    ptat_mirror [list n vdd [list wake::mirror_row -device pfet_01v8 -w 4 -l 2 -reference 4 -ratios {1 2} \
        -gate ptat_gate -drains {ptat_bias ctat_drive} -source vdd -bulk vdd -prefix ptat_mirror]] \
    ptat_copy [list n vdd [list wake::pair -device pfet_01v8 -w 4 -l 2 -units_a 1 -units_b 1 \
        -gate_a ptat_gate -drain_a reference_gate -source_a vdd \
        -gate_b ptat_gate -drain_b vg1 -source_b vdd -bulk vdd -prefix ptat_copy]] \
    ctat_diode [list n vdd [list wake::pair -device pfet_01v8 -w 4 -l 2 -units_a 4 -units_b 1 \
        -gate_a ctat_gate -drain_a ctat_gate -source_a vdd \
        -gate_b ptat_gate -drain_b startup -source_b vdd -bulk vdd -prefix ctat_diode]] \
    ctat_outputs [list n vdd [list wake::mirror_row -device pfet_01v8 -w 8 -l 4 -reference 0 -counts {4 7 7} \
        -gate ctat_gate -drains {ctat_top reference_gate vg1} -source vdd -bulk vdd -prefix ctat_outputs]] \
    ctat_hold [list n vdd [list wake::device -device pfet_01v8 -w 10 -l 10 -dummies 0 \
        -gate ctat_drive -drain vdd -source vdd -bulk vdd -prefix ctat_hold]] \
    startup_inject [list n vdd [list wake::device -device pfet_01v8 -w 0.42 -l 8 \
        -gate startup -drain ptat_bias -source vdd -bulk vdd -prefix startup_inject]] \
    gate_unit [list d level [concat $m1_call -drain vg1 -source level -bulk level -prefix gate_unit] {level vdd}] \
    replica [list d env_ref [concat $m1_call -drain vdd -source env_ref -bulk env_ref -prefix replica] {env_ref vdd}]]

set floorplan {
    stack
    {shelf pockets ctat_sense {stack ctat_diode reference ptat_mirror} ctat_hold {stack ptat_copy ctat_gain}}
    {shelf {stack ptat startup_inject ctat_outputs} {stack startup_hold startup_leak}}
}

# extents of the groups before their move
set probes {}
foreach {name group} $groups {
    dict set probes $name [wake::measure [lindex $group 2] $::cell]
}

# A pocket clears its row's own ring by half a micron, and the two pockets
# share the n-tap side between them, so that their deep n-wells merge.
proc pocket_rings {probe} {
    lassign [dict get $probe extent] x1 y1 x2 y2
    lassign [dict get $probe bounds] b1 c1 b2 c2
    set reach [tcl::mathfunc::max [expr {$b1 - $x1}] [expr {$c1 - $y1}] [expr {$x2 - $b2}] [expr {$y2 - $c2}]]
    set clearance [expr {$reach + 100}]
    set inner [wake::grow [dict get $probe bounds] $clearance]
    set step [expr {$wake::ring_diffusion + $wake::pocket_tap_gap + $wake::pocket_well_margin}]
    set well_inner [wake::grow $inner $step]
    set outer [wake::grow $well_inner [expr {$wake::ring_diffusion + $wake::pocket_well_margin}]]
    return [list clearance $clearance well_inner $well_inner outer $outer]
}
set pocket_names {gate_unit replica}
set pocket_shapes {}
set pocket_extents {}
set previous ""
foreach name $pocket_names {
    set shape [pocket_rings [dict get $probes $name]]
    lassign [dict get $shape outer] o1 p1 o2 p2
    lassign [dict get $shape well_inner] w1 - w2
    if {$previous eq ""} {
        set shift [expr {-$o1}]
    } else {
        set shift [expr {$previous + $wake::ring_diffusion - $w1}]
    }
    dict set shape shift $shift
    dict set pocket_shapes $name $shape
    lappend pocket_extents [list [expr {$o1 + $shift}] $p1 [expr {$o2 + $shift}] $p2]
    set previous [expr {$w2 + $shift}]
}
lassign [lindex $pocket_extents 0] e1 f1
lassign [lindex $pocket_extents end] - - e2 f2
dict set probes pockets [dict create extent [list $e1 $f1 $e2 $f2]]

# leaves of a floorplan node, each as {name kind x1 y1 x2 y2} with the
# node's upper left corner at 0 0
proc kind_of {name} {
    global groups
    if {$name eq "pockets"} {return d}
    return [lindex [dict get $groups $name] 0]
}
proc pack {node} {
    global probes spacing
    if {[llength $node] == 1} {
        lassign [dict get [dict get $probes $node] extent] x1 y1 x2 y2
        return [list [list $node [kind_of $node] 0 [expr {$y1 - $y2}] [expr {$x2 - $x1}] 0]]
    }
    set leaves {}
    foreach child [lrange $node 1 end] {
        set added [pack $child]
        set shift 0
        foreach a $leaves {
            lassign $a - kind_a ax1 ay1 ax2 ay2
            foreach b $added {
                lassign $b - kind_b bx1 by1 bx2 by2
                set gap [dict get $spacing $kind_a,$kind_b]
                if {[lindex $node 0] eq "shelf"} {
                    if {$ay1 < $by2 + $gap && $by1 < $ay2 + $gap} {
                        set shift [expr {max($shift, $ax2 + $gap - $bx1)}]
                    }
                } elseif {$ax1 < $bx2 + $gap && $bx1 < $ax2 + $gap} {
                    set shift [expr {min($shift, $ay1 - $gap - $by2)}]
                }
            }
        }
        foreach b $added {
            lassign $b name kind bx1 by1 bx2 by2
            if {[lindex $node 0] eq "shelf"} {
                lappend leaves [list $name $kind [expr {$bx1 + $shift}] $by1 [expr {$bx2 + $shift}] $by2]
            } else {
                lappend leaves [list $name $kind $bx1 [expr {$by1 + $shift}] $bx2 [expr {$by2 + $shift}]]
            }
        }
    }
    return $leaves
}

# The shelves hang below the arrays, as close as their kinds allow.
set array_leaves {}
dict for {name array} $array_drawn {
    lappend array_leaves [concat r$name p [dict get $array extent]]
}
set top 1e9
foreach leaf [pack $floorplan] {
    lassign $leaf - kind x1 y1 x2 y2
    foreach array $array_leaves {
        lassign $array - - ax1 ay1 ax2 ay2
        set gap [dict get $spacing p,$kind]
        if {$ax1 < $x2 + $gap && $x1 < $ax2 + $gap} {
            set top [expr {min($top, $ay1 - $gap - $y2)}]
        }
    }
}
set placed {}
foreach leaf [pack $floorplan] {
    lassign $leaf name kind x1 y1 x2 y2
    dict set placed $name [list [expr {int($x1)}] [expr {int($y1 + $top)}]]
}

# groups at their places
set rows {}
set pockets {}
dict for {name group} $groups {
    lassign $group kind bulk call pocket
    set probe [dict get $probes $name]
    lassign [dict get $probe extent] x1 y1
    if {$kind eq "d"} {
        lassign [dict get $placed pockets] px py
        set shape [dict get $pocket_shapes $name]
        lassign [dict get [dict get $probes pockets] extent] - f1
        set x [expr {$px + [dict get $shape shift]}]
        set y [expr {$py - $f1}]
    } else {
        lassign [dict get $placed $name] px py
        set x [expr {$px - $x1}]
        set y [expr {$py - $y1}]
    }
    set drawn [uplevel #0 [concat $call -origin [list [origin_of $x $y]]]]
    dict set drawn bulk $bulk
    dict set rows $name $drawn
    if {$pocket ne ""} {
        lassign $pocket net well_net
        set clearance [dict get [dict get $pocket_shapes $name] clearance]
        dict set pockets $name [dict get [wake::guard_ring -instances [dict get $drawn instances] -type deep \
            -net $net -well_net $well_net -clearance [um $clearance]] rings]
    }
}

# The vss ring round the cell keeps the tap spacing from every ring and well
# inside it.
lassign [dict get $placed pockets] px py
lassign [dict get [dict get $probes pockets] extent] e1 f1 e2 f2
set extents [list [list $px $py [expr {$px + $e2 - $e1}] [expr {$py + $f2 - $f1}]]]
foreach {name drawn} [concat $array_drawn $banks $rows] {
    lappend extents [dict get $drawn extent]
}
set cell_ring [lindex $extents 0]
foreach extent $extents {
    set cell_ring [wake::union $cell_ring $extent]
}
set cell_ring [wake::grow $cell_ring [dict get $spacing p,p]]
wake::ring $cell_ring none vss
wake::label_ring vss $cell_ring

# Nothing of another net comes within 1.2 um of a bottom plate on met3, so
# each bus comes down on a met4 strap from the middle of its top plate to a
# landing that far below the plate, and its stub starts there. The band
# keeps the met4 spacing below the landings.
lassign [dict get [dict get $banks miller] bank] - plate_bottom
set landing [expr {$plate_bottom - $bottom_plate_spacing - $stub_width / 2 - 10}]
set line_y {}
set y [expr {$landing - $metal4_pad / 2 - $metal4_spacing - $stub_width / 2}]
foreach net $nets {
    dict set line_y $net $y
    set y [expr {$y - $line_pitch}]
}
set band_bottom [expr {$y + $line_pitch}]
if {$band_bottom - $stub_width < $bank_low} {
    error "bias_generator: the band reaches [um [expr {$bank_low - $band_bottom + $stub_width}]] um into the tracks of the arrays"
}

# met3 already drawn, as boxes, each bottom plate with its shield tie grown
# by the spacing that the plates need beyond the usual
set metal3 {}
set tie [wake::internal [expr {$wake::mim_tie_clearance_um + $wake::mim_tie_width_um + $wake::mim_tie_overlap_um}]]
set plate_margin [expr {$bottom_plate_spacing - $metal3_spacing}]
dict for {name bank} $banks {
    lassign [dict get $bank bank] k1 k2 k3 k4
    lappend metal3 [list [wake::grow [list [expr {$k1 - $tie}] $k2 $k3 $k4] $plate_margin] ""]
}

set stubs {}
proc stub {net x y1 y2} {
    global stubs metal3 stub_width
    set half [expr {$stub_width / 2}]
    set box [list [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]]
    wake::paint_box metal3 {*}$box
    lappend metal3 [list $box $net]
    lappend stubs [list $net $x]
}

# buses down their straps
set strap_half [expr {[wake::internal $wake::mim_strap_width_um] / 2}]
dict for {name bank} $banks {
    set net [dict get $bank_nets $name -top]
    lassign [dict get $bank bank] k1 k2 k3 k4
    lassign [dict get $bank bus] b1 b2 b3 b4
    set x [expr {$b3 - $strap_half}]
    wake::paint_box metal4 [expr {$x - $strap_half}] [expr {$landing - $metal4_pad / 2}] \
        [expr {$x + $strap_half}] [expr {($k2 + $k4) / 2}]
    square via3 $x $landing $via3_size
    stub $net $x $landing [dict get $line_y $net]
}

# the level track's stub, right of the last bank
set level_track ""
foreach {net box} [dict get [dict get $array_drawn level] tracks] {
    if {$net eq "level"} {set level_track $box}
}
lassign $level_track t1 t2 t3 t4
lassign [dict get [lindex [dict values $banks] end] bank] - - k3
set x [expr {$k3 + $bottom_plate_spacing + $stub_width / 2}]
lassign [dict get [dict get $array_drawn level] extent] - - level_right
if {$x + $metal2_pad / 2 > $level_right} {
    error "bias_generator: the level stub at [um $x] um stands past the level array"
}
set y [expr {($t2 + $t4) / 2}]
square metal2 $x $y $metal2_pad
# the track runs on over its array's ring to the stub
wake::paint_box metal2 $t3 $t2 $x $t4
square via2 $x $y $via2_size
stub level $x $y [dict get $line_y level]

# The miller bank's bottom plate runs on met3 straight down onto its track,
# and keeps the other stubs as far off as the plate itself.
set miller [dict get $array_drawn miller]
foreach {net box} [dict get $miller tracks] {
    if {$net eq "ctat_miller"} {set miller_track $box}
}
lassign [dict get [dict get $banks miller] bank] k1 k2 k3 k4
lassign $miller_track t1 t2 t3 t4
set x [expr {min($k3, $t3) - 400}]
set y [expr {($t2 + $t4) / 2}]
square metal2 $x $y $metal2_pad
square via2 $x $y $via2_size
set half [expr {$stub_width / 2}]
set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $k2]
wake::paint_box metal3 {*}$box
lappend metal3 [list [wake::grow $box $plate_margin] ""]

# connections to the lines, each a net, the span its stub may stand on, a
# height and the layers to climb there
set joins {}
# A track may run on past its end, up to the limit given, where its row
# leaves room.
proc join_track {net box {limit ""}} {
    global joins
    lassign $box x1 y1 x2 y2
    if {$limit ne ""} {lassign $limit x1 - x2}
    lappend joins [list $net [expr {$x1 + 120}] [expr {$x2 - 120}] [expr {($y1 + $y2) / 2}] metal2 $box]
}
proc join_ring {net inner {side top}} {
    global joins ring_middle
    lassign $inner x1 y1 x2 y2
    set y [expr {$side eq "top" ? $y2 + $ring_middle : $y1 - $ring_middle}]
    lappend joins [list $net [expr {$x1 - $ring_middle}] [expr {$x2 + $ring_middle}] $y metal1]
}

# tracks of the arrays, but the ones the bank stubs serve
dict for {name array} $array_drawn {
    foreach {net box} [dict get $array tracks] {
        if {$net in {level ctat_miller}} continue
        join_track $net $box
    }
    join_ring vss [dict get $array ring] bottom
}

# shields, on a met2 tab down to the landings
dict for {name bank} $banks {
    lassign [dict get $bank shield] s1 s2 s3 s4
    lappend joins [list vss [expr {$s1 + 600}] [expr {$s3 - 600}] $landing shield]
}

# one track a net of each row, the highest, and its rings
dict for {name drawn} $rows {
    set highest {}
    foreach {net box} [dict get $drawn tracks] {
        if {![dict exists $highest $net] || [lindex $box 1] > [lindex [dict get $highest $net] 1]} {
            dict set highest $net $box
        }
    }
    # inside the extent, or inside the pocket's n-tap ring
    set limit [wake::grow [dict get $drawn extent] -50]
    if {[dict exists $pockets $name]} {
        set limit [wake::grow [lindex [dict get $pockets $name] 3] -50]
    }
    dict for {net box} $highest {join_track $net $box $limit}
    join_ring [dict get $drawn bulk] [dict get $drawn ring]
    if {[dict exists $pockets $name]} {
        foreach {net inner} [dict get $pockets $name] {join_ring $net $inner}
    }
}

# Each join takes the place nearest the middle of its span where its stub
# keeps the met3 spacing from every stub and plate already placed. The
# joins with the narrowest spans choose first, and among them the longest
# stubs. A start-up stub keeps 1 um from the stubs of every other net but
# vss, since most of them rise with the supply while the start-up node must
# stay low.
set quiet_spacing 200
proc clear {box net} {
    global metal3 metal3_spacing quiet_spacing
    lassign $box x1 y1 x2 y2
    foreach other $metal3 {
        lassign $other placed other_net
        lassign $placed a1 b1 a2 b2
        set gap $metal3_spacing
        if {$other_net ne "" && $other_net ne $net && "vss" ni [list $net $other_net] &&
            "startup" in [list $net $other_net]} {
            set gap $quiet_spacing
        }
        if {$x1 < $a2 + $gap && $a1 < $x2 + $gap && $y1 < $b2 + $gap && $b1 < $y2 + $gap} {
            return 0
        }
    }
    return 1
}
# A via on a ring keeps clear of the met1 that meets the ring from inside,
# where its pad would leave a notch narrower than the met1 spacing. The
# corners, where the sides meet, always qualify.
proc ring_clear {x y x1 x2} {
    if {$x == $x1 || $x == $x2} {return 1}
    set reach [expr {$::metal1_pad / 2 + 28}]
    set side [expr {$wake::ring_metal / 2 + 1}]
    foreach {low high} [list [expr {$y - $reach}] [expr {$y - $side}] [expr {$y + $side}] [expr {$y + $reach}]] {
        if {[wake::occupied [list [expr {$x - $reach}] $low [expr {$x + $reach}] $high] metal1] ne ""} {
            return 0
        }
    }
    return 1
}
set ordered {}
foreach join $joins {
    lassign $join net x1 x2 y
    lappend ordered [list [expr {$x2 - $x1}] [expr {abs($y - [dict get $line_y $net])}] $join]
}
set half [expr {$stub_width / 2}]
foreach entry [lsort -real -index 0 [lsort -real -decreasing -index 1 $ordered]] {
    lassign [lindex $entry 2] net x1 x2 y layer track
    set target [dict get $line_y $net]
    set low [expr {min($y, $target) - $half}]
    set high [expr {max($y, $target) + $half}]
    set middle [expr {(($x1 + $x2) / 2) / 10 * 10}]
    set found ""
    for {set step 0} {$middle - $step >= $x1 || $middle + $step <= $x2} {incr step 10} {
        foreach x [list [expr {$middle - $step}] [expr {$middle + $step}]] {
            if {$layer eq "metal1"} {
                set x [expr {max($x1, min($x2, $x))}]
            } elseif {$x < $x1 || $x > $x2} continue
            if {[clear [list [expr {$x - $half}] $low [expr {$x + $half}] $high] $net] &&
                ($layer ne "metal1" || [ring_clear $x $y $x1 $x2])} {
                set found $x
                break
            }
        }
        if {$found ne ""} break
    }
    if {$found eq ""} {
        error "bias_generator: no room for the stub of $net at [um $y] um between [um $x1] and [um $x2] um"
    }
    set x $found
    switch $layer {
        metal1 {
            square metal1 $x $y $metal1_pad
            square via1 $x $y $via1_size
            square metal2 $x $y $metal2_pad
        }
        metal2 {
            square metal2 $x $y $metal2_pad
            lassign $track t1 t2 t3 t4
            if {$x < $t1} {wake::paint_box metal2 $x $t2 $t1 $t4}
            if {$x > $t3} {wake::paint_box metal2 $t3 $t2 $x $t4}
        }
        shield {
            wake::paint_box metal2 [expr {$x - $metal2_pad / 2}] [expr {$y - $metal2_pad / 2}] \
                [expr {$x + $metal2_pad / 2}] [expr {$plate_bottom - 50}]
        }
    }
    square via2 $x $y $via2_size
    stub $net $x $y $target
}

# The vss line runs on to the cell ring's left side, where a stack of vias
# meets the ring.
lassign $cell_ring r1 r2 r3 r4
set ring_x [expr {$r1 - $ring_middle}]
set y [dict get $line_y vss]
square metal1 $ring_x $y $metal1_pad
square via1 $ring_x $y $via1_size
square metal2 $ring_x $y $metal2_pad
square via2 $ring_x $y $via2_size
square metal3 $ring_x $y 100
lappend stubs [list vss $ring_x]

# lines from each net's leftmost stub to its rightmost, a via3 on each stub
set spans {}
foreach entry $stubs {
    lassign $entry net x
    square via3 $x [dict get $line_y $net] $via3_size
    square metal4 $x [dict get $line_y $net] $metal4_pad
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
foreach net $nets {
    if {![dict exists $spans $net]} {error "bias_generator: the line of $net has no stub"}
    lassign [dict get $spans $net] low high
    set y [dict get $line_y $net]
    wake::paint_box metal4 [expr {$low - $half}] [expr {$y - $half}] [expr {$high + $half}] [expr {$y + $half}]
}

# ports on their lines, in the schematic's order
set wake::label_ports 1
foreach net {vdd vss vg1 sink_gate env_ref} {
    set low [expr {[lindex [dict get $spans $net] 0] - $half}]
    set y [dict get $line_y $net]
    wake::label_port $net metal4 $low [expr {$y - $half}] [expr {$low + $stub_width}] [expr {$y + $half}]
}

# area of the cell and of its parts, for the notes
lassign [wake::grow $cell_ring $wake::ring_diffusion] a1 b1 a2 b2
puts "bias_generator: [um [expr {$a2 - $a1}]] x [um [expr {$b2 - $b1}]] um, [format %.1f [area_um2 [list $a1 $b1 $a2 $b2]]] um2"
set arrays_um2 0
dict for {name drawn} $array_drawn {set arrays_um2 [expr {$arrays_um2 + [area_um2 [dict get $drawn extent]]}]}
set rows_um2 0
dict for {name drawn} $rows {
    if {![dict exists $pockets $name]} {set rows_um2 [expr {$rows_um2 + [area_um2 [dict get $drawn extent]]}]}
}
set pockets_um2 [area_um2 [lindex $extents 0]]
set shelves [lindex $extents 0]
dict for {name drawn} $rows {set shelves [wake::union $shelves [dict get $drawn extent]]}
set arrays_box [dict get [lindex [dict values $array_drawn] 0] extent]
dict for {name drawn} $array_drawn {set arrays_box [wake::union $arrays_box [dict get $drawn extent]]}
puts [format "bias_generator: arrays %.0f um2 in a block of %.0f um2, rows inside their own rings %.0f um2 and pockets %.0f um2 in shelves of %.0f um2" \
    $arrays_um2 [area_um2 $arrays_box] $rows_um2 $pockets_um2 [area_um2 $shelves]]
wake::finish $cell
quit -noprompt
