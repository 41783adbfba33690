lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake
source [file join [file dirname [info script]] .. sizing sizes.tcl]

# The three resistor arrays stand side by side at the left of the cell, all
# but one of their joints at the lower edge, and the transistor groups fill a
# column of shelves right of them and a stack under them. A band of
# horizontal met4 lines, one line a net, crosses the lower part of the
# arrays and the column. Each track, ring, bus and shield reaches its line on
# a vertical met3 stub, which may cross any row, since the rows use met2 and
# below. Over the arrays, above the band, the Miller bank and CG stand one
# over the other, and CV stands over the middle of the column, and the rest
# above them is left free on met3 to met5 for the block's banks. A p-tap
# ring on vss surrounds the whole cell, and the ports are labelled on their
# met4 lines in the schematic's order.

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
set array_gap 60
set bank_gap 240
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
set metal5_spacing 320
set ring_middle [expr {$wake::ring_diffusion / 2}]

# Spacing between the extents of two neighbours, by the kind of each: p for
# p-tap rings, n for n-tap rings in their n-well, d for a deep n-well
# pocket. N-wells keep the kit's 1.27 um apart, and a deep n-well keeps
# 4.5 um from any other n-well, which the pocket's own band reaches to
# within 0.45 um.
set spacing {p,p 60 p,n 60 n,p 60 n,n 2 d,p 60 p,d 60 d,n 840 n,d 840 d,d 1100}

# band lines, top to bottom
# The start-up node keeps to the lower edge of the band beside vss, both low
# while the supply rises. In an earlier floorplan a start-up line beside
# lines that rise with the supply took up enough charge through about 40 fF
# to hold the extracted generator dead for 900 us at ss_cold.
set nets {env_ref ctat_gate ptat_bias ptat_gate vdd vg1 ctat_drive sink_gate reference_gate
          ctat_top level level_source ptat_source vss startup}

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
# Every joint but the Miller array's last, on vss, lies at the lower edge,
# next to the band. That one meets its array's ring at the upper edge.
set arrays {
    miller {-first ctat_miller -taps {2 ctat_top} -last vss -segments 25}
    gate {-first reference_gate -last sink_gate -segments 8}
    level {-first level_source -taps {4 vss} -last ptat_source -segments 8}
}
set array_drawn {}
set x 0
foreach {name options} $arrays {
    set call [concat wake::resistor_array -width 0.35 -length 100 -bulk vss -dummies 1 -prefix r$name $options]
    lassign [dict get [wake::measure $call $::cell] extent] x1 y1 x2 y2
    dict set array_drawn $name [uplevel #0 [concat $call -origin [list [origin_of [expr {$x - $x1}] [expr {-$y1}]]]]]
    set x [expr {$x + $x2 - $x1 + $array_gap}]
}
set arrays_right [expr {$x - $array_gap}]
set arrays_box [dict get [lindex [dict values $array_drawn] 0] extent]
dict for {name array} $array_drawn {set arrays_box [wake::union $arrays_box [dict get $array extent]]}
lassign $arrays_box arrays_left - - arrays_top

# The band starts above the highest track of any array.
set tracks_top -1e9
dict for {name array} $array_drawn {
    foreach {net box} [dict get $array tracks] {
        set tracks_top [expr {max($tracks_top, [lindex $box 3])}]
    }
}
set band_bottom [expr {int($tracks_top + $metal2_spacing + $stub_width / 2)}]

# band lines, bottom up, and the landings of the bank straps above them
set line_y {}
set y $band_bottom
foreach net [lreverse $nets] {
    dict set line_y $net $y
    set y [expr {$y + $line_pitch}]
}
set band_top [expr {$y - $line_pitch}]
set landing [expr {$band_top + $stub_width / 2 + $metal4_spacing + $metal4_pad / 2}]

# Nothing of another net comes within 1.2 um of a bottom plate on met3, so
# a bank's lowest met3 keeps that far above the landings.
set row_bottom [expr {$landing + $stub_width / 2 + 10 + $bottom_plate_spacing}]

# banks over the arrays, bottom up from above the landings
# The Miller bank stands lowest at the left, so that its bottom plate drops
# straight onto its track. CG, stacked, stands over it, and its strap comes
# down on met4 right of the Miller bank. CV stands over the column.
set bank_nets {
    miller {-top ctat_drive -bottom ctat_miller -shield vss}
    gate {-top sink_gate -bottom vss}
    vg1 {-top vg1 -bottom vss}
}
set bank_sizes {
    miller {-w 30 -l 30 -rows 1 -columns 1}
    gate {-kind stacked -w 19 -l 20 -rows 1 -columns 2}
    vg1 {-kind stacked -w 13.5 -l 17.5 -rows 2 -columns 1}
}
proc bank_call {name} {
    global bank_nets bank_sizes
    return [concat wake::mim_array [dict get $bank_sizes $name] -prefix c$name \
        [dict get $bank_nets $name]]
}
set banks {}
set bottom $row_bottom
foreach {name side} {miller left gate left} {
    lassign [dict get [wake::measure [bank_call $name] $::cell] extent] x1 y1 x2 y2
    set x [expr {$side eq "left" ? $arrays_left - $x1 : $arrays_right - $x2}]
    dict set banks $name [uplevel #0 [concat [bank_call $name] -origin [list [origin_of $x [expr {$bottom - $y1}]]]]]
    lassign [dict get [dict get $banks $name] extent] e1 e2 e3 e4
    if {$e3 > $arrays_right || $e4 > $arrays_top} {
        error "bias_generator: bank $name reaches past the arrays"
    }
    set bottom [expr {$e4 + $bank_gap}]
}
lassign [dict get [dict get $banks miller] extent] miller_left miller_bottom miller_right miller_top
lassign [dict get [dict get $banks gate] extent] gate_left gate_bottom gate_right gate_top

# Shelves in a column right of the arrays. A shelf places its members side
# by side and a stack places them one over the other, each as close to the
# ones before as the spacing of its kind allows. The PTAT mirror and the
# CTAT outputs each take two or three rows on one gate line, so that the
# column stays narrow.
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
    ptat_mirror_a [list n vdd [list wake::mirror_row -device pfet_01v8 -w 4 -l 2 -reference 2 -ratios {1 2} \
        -gate ptat_gate -drains {ptat_bias ctat_drive} -source vdd -bulk vdd -prefix ptat_mirror_a]] \
    ptat_mirror_b [list n vdd [list wake::mirror_row -device pfet_01v8 -w 4 -l 2 -reference 2 -ratios {1 2} \
        -gate ptat_gate -drains {ptat_bias ctat_drive} -source vdd -bulk vdd -prefix ptat_mirror_b]] \
    ptat_copy [list n vdd [list wake::pair -device pfet_01v8 -w 4 -l 2 -units_a 1 -units_b 1 \
        -gate_a ptat_gate -drain_a reference_gate -source_a vdd \
        -gate_b ptat_gate -drain_b vg1 -source_b vdd -bulk vdd -prefix ptat_copy]] \
    ctat_diode [list n vdd [list wake::pair -device pfet_01v8 -w 4 -l 2 -units_a 4 -units_b 1 \
        -gate_a ctat_gate -drain_a ctat_gate -source_a vdd \
        -gate_b ptat_gate -drain_b startup -source_b vdd -bulk vdd -prefix ctat_diode]] \
    ctat_outputs_a [list n vdd [list wake::mirror_row -device pfet_01v8 -w 8 -l 4 -reference 0 -counts {2 2 2} \
        -gate ctat_gate -drains {ctat_top reference_gate vg1} -source vdd -bulk vdd -prefix ctat_outputs_a]] \
    ctat_outputs_b [list n vdd [list wake::mirror_row -device pfet_01v8 -w 8 -l 4 -reference 0 -counts {1 3 2} \
        -gate ctat_gate -drains {ctat_top reference_gate vg1} -source vdd -bulk vdd -prefix ctat_outputs_b]] \
    ctat_outputs_c [list n vdd [list wake::mirror_row -device pfet_01v8 -w 8 -l 4 -reference 0 -counts {1 2 3} \
        -gate ctat_gate -drains {ctat_top reference_gate vg1} -source vdd -bulk vdd -prefix ctat_outputs_c]] \
    ctat_hold [list n vdd [list wake::device -device pfet_01v8 -w 10 -l 10 -dummies 0 \
        -gate ctat_drive -drain vdd -source vdd -bulk vdd -prefix ctat_hold]] \
    startup_inject [list n vdd [list wake::device -device pfet_01v8 -w 0.42 -l 8 \
        -gate startup -drain ptat_bias -source vdd -bulk vdd -prefix startup_inject]] \
    level_gate [list p vss [list wake::device -device nfet_01v8 -w 0.42 -l 8 \
        -gate vg1 -drain level -source level_source -bulk vss -prefix level_gate]] \
    gate_unit [list d level [concat $m1_call -drain vg1 -source level -bulk level -prefix gate_unit] {level vdd}] \
    replica [list d env_ref [concat $m1_call -drain vdd -source env_ref -bulk env_ref -prefix replica] {env_ref vdd}]]

# The column's shelves, top down. The last member of a shelf of several
# stands at the column's right edge, so that the stubs of the first members
# run down its left edge and those of the last down its right edge, and the
# middle of the column stays free from met3 up.
set column_shelves {
    ctat_outputs_a
    ctat_outputs_b
    ctat_outputs_c
    {shelf ptat_mirror_a startup_hold}
    {shelf ptat_mirror_b ctat_gain}
    {shelf ctat_diode ptat_copy}
    {shelf startup_inject}
    {shelf ctat_sense ctat_hold}
    {shelf pockets startup_leak}
    {shelf ptat}
}
set floorplan_below {
    stack
    {shelf reference}
    {shelf level_gate}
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
# The shift that moves leaves added to a shelf right, or to a stack down,
# until they keep the spacing of their kinds from the leaves already placed.
proc clearing {mode leaves added} {
    global spacing
    set shift 0
    foreach a $leaves {
        lassign $a - kind_a ax1 ay1 ax2 ay2
        foreach b $added {
            lassign $b - kind_b bx1 by1 bx2 by2
            set gap [dict get $spacing $kind_a,$kind_b]
            if {$mode eq "shelf"} {
                if {$ay1 < $by2 + $gap && $by1 < $ay2 + $gap} {
                    set shift [expr {max($shift, $ax2 + $gap - $bx1)}]
                }
            } elseif {$ax1 < $bx2 + $gap && $bx1 < $ax2 + $gap} {
                set shift [expr {min($shift, $ay1 - $gap - $by2)}]
            }
        }
    }
    return $shift
}
proc pack {node} {
    global probes
    if {[llength $node] == 1} {
        lassign [dict get [dict get $probes $node] extent] x1 y1 x2 y2
        return [list [list $node [kind_of $node] 0 [expr {$y1 - $y2}] [expr {$x2 - $x1}] 0]]
    }
    set leaves {}
    foreach child [lrange $node 1 end] {
        set added [pack $child]
        set shift [clearing [lindex $node 0] $leaves $added]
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

# The column stands right of the arrays, its top level with theirs.
proc column {shelves} {
    set packed {}
    set width 0
    foreach node $shelves {
        if {[llength $node] == 1} {set node [list shelf $node]}
        set children [lrange $node 1 end]
        set leaves [pack $node]
        foreach leaf $leaves {set width [expr {max($width, [lindex $leaf 4])}]}
        lappend packed [list $children $leaves]
    }
    set placed {}
    foreach entry $packed {
        lassign $entry children leaves
        set last [lindex $children end]
        set last_names [lmap leaf [pack $last] {lindex $leaf 0}]
        set right -1e9
        foreach leaf $leaves {
            if {[lindex $leaf 0] in $last_names} {set right [expr {max($right, [lindex $leaf 4])}]}
        }
        set moved {}
        foreach leaf $leaves {
            lassign $leaf name kind x1 y1 x2 y2
            set side left
            if {[llength $children] > 1 && $name in $last_names} {
                set x1 [expr {$x1 + $width - $right}]
                set x2 [expr {$x2 + $width - $right}]
                set side right
            }
            lappend moved [list $name $kind $x1 $y1 $x2 $y2 $side]
        }
        set shift [clearing stack $placed $moved]
        foreach b $moved {
            lassign $b name kind bx1 by1 bx2 by2 side
            lappend placed [list $name $kind $bx1 [expr {$by1 + $shift}] $bx2 [expr {$by2 + $shift}] $side]
        }
    }
    return $placed
}
set left [expr {$arrays_right + [dict get $spacing p,p]}]
set placed {}
set sides {}
set column_leaves [column $column_shelves]
foreach leaf $column_leaves {
    lassign $leaf name kind x1 y1 x2 y2 side
    dict set placed $name [list [expr {int($x1 + $left)}] [expr {int($y1 + $arrays_top)}]]
    dict set sides $name $side
}
set column_right $left
foreach leaf $column_leaves {set column_right [expr {max($column_right, int([lindex $leaf 4] + $left))}]}

# shelves below the arrays
set below [expr {[lindex $arrays_box 1] - [dict get $spacing p,n]}]
foreach leaf [pack $floorplan_below] {
    lassign $leaf name kind x1 y1 x2 y2
    dict set placed $name [list [expr {int($x1 + $arrays_left)}] [expr {int($y1 + $below)}]]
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

# CV, stacked, over the middle of the column right above the landings,
# after the rows beneath it
lassign [dict get [wake::measure [bank_call vg1] $::cell] extent] x1 y1 x2 y2
set x [expr {($left + $column_right - ($x2 - $x1)) / 2 / 10 * 10 - $x1}]
dict set banks vg1 [uplevel #0 [concat [bank_call vg1] -origin [list [origin_of $x [expr {$row_bottom - $y1}]]]]]
lassign [dict get [dict get $banks vg1] extent] vg1_left vg1_bottom vg1_right vg1_top

# N-wells on vdd closer than the kit's 1.27 um merge through a strip of
# n-well over the span that they share. The rows stand 0.01 um apart,
# since a primitive will not touch what the cell holds.
set well_spacing 254
set wells {}
dict for {name drawn} $rows {
    if {[lindex [dict get $groups $name] 0] eq "n"} {lappend wells [dict get $drawn extent]}
}
foreach a $wells {
    lassign $a ax1 ay1 ax2 ay2
    foreach b $wells {
        lassign $b bx1 by1 bx2 by2
        if {$a eq $b} continue
        set dx [expr {$bx1 - $ax2}]
        set dy [expr {$by1 - $ay2}]
        set share_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
        set share_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
        if {$dy >= 0 && $dy < $well_spacing && $share_x > 0} {
            wake::paint_box nwell [expr {max($ax1, $bx1)}] $ay2 [expr {min($ax2, $bx2)}] $by1
        } elseif {$dx >= 0 && $dx < $well_spacing && $share_y > 0} {
            wake::paint_box nwell $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}]
        } elseif {$dx >= 0 && $dy >= 0 && hypot($dx, $dy) < $well_spacing} {
            error "bias_generator: two n-wells meet at a corner [um $dx] by [um $dy] um apart"
        }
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

# met3 already drawn, as boxes, each bottom plate grown by the spacing that
# the plates need beyond the usual
set metal3 {}
set tie [wake::internal [expr {$wake::mim_tie_clearance_um + $wake::mim_tie_width_um + $wake::mim_tie_overlap_um}]]
set plate_margin [expr {$bottom_plate_spacing - $metal3_spacing}]
dict for {name bank} $banks {
    if {$name eq "miller"} {
        lassign [dict get $bank bank] k1 k2 k3 k4
        set box [list [expr {$k1 - $tie}] $k2 $k3 $k4]
    } else {
        set box [dict get $bank extent]
    }
    lappend metal3 [list [wake::grow $box $plate_margin] ""]
}

set stubs {}
# A stub shorter than the kit's 0.24 um2 of met3 grows about its middle.
proc stub {net x y1 y2} {
    global stubs metal3 stub_width
    set half [expr {$stub_width / 2}]
    set low [expr {min($y1, $y2) - $half}]
    set high [expr {max($y1, $y2) + $half}]
    if {$high - $low < 120} {
        set middle [expr {($low + $high) / 2}]
        set low [expr {$middle - 60}]
        set high [expr {$middle + 60}]
    }
    set box [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
    wake::paint_box metal3 {*}$box
    lappend metal3 [list $box $net]
    lappend stubs [list $net $x]
}

# CG down its strap right of the Miller bank, CV straight down, and CV's
# outer plates on a stub of their own to vss
set strap_half [expr {[wake::internal $wake::mim_strap_width_um] / 2}]
set tie_width [wake::internal [expr {2 * $wake::stack_via_inset_um + $wake::stack_via3_width_um + $wake::stack_via_gap_um + $wake::stack_via4_width_um}]]
set strap_x [dict create \
    gate [expr {($gate_right - $strap_half - 200) / 10 * 10}] \
    vg1 [expr {($vg1_right - $strap_half - 200) / 10 * 10}]]
if {[dict get $strap_x gate] - $strap_half < $miller_right + $metal4_spacing} {
    error "bias_generator: no room for the strap of sink_gate right of the Miller bank"
}
foreach name {gate vg1} {
    set bank [dict get $banks $name]
    set net [dict get $bank_nets $name -top]
    lassign [dict get $bank bank] k1 k2 k3 k4
    set x [dict get $strap_x $name]
    wake::paint_box metal4 [expr {$x - $strap_half}] [expr {$landing - $metal4_pad / 2}] \
        [expr {$x + $strap_half}] [expr {$k2 + $strap_half}]
    square via3 $x $landing $via3_size
    stub $net $x $landing [dict get $line_y $net]
}
stub vss [expr {($vg1_left + $tie_width / 2) / 10 * 10}] $vg1_bottom [dict get $line_y vss]

# CG's outer plates meet the Miller array's ring on vss through a via
# stack under CG's edge tie.
lassign [dict get [dict get $array_drawn miller] ring] r1 r2 r3 r4
set ring_x [expr {$r1 - $ring_middle}]
if {$ring_x < $gate_left + 40 || $ring_x > $gate_left + $tie_width - 40} {
    error "bias_generator: CG's edge tie misses the Miller array's ring"
}
foreach y [list [expr {$gate_bottom + 300}] [expr {($gate_bottom + $gate_top) / 2}] [expr {$gate_top - 300}]] {
    square metal1 $ring_x $y $metal1_pad
    square via1 $ring_x $y $via1_size
    square metal2 $ring_x $y $metal2_pad
    square via2 $ring_x $y $via2_size
}

# The Miller bank's bus comes down on a met4 strap from its right end to a
# landing, over its own top plate, and its bottom plate drops on met3
# straight onto its track, keeping the other stubs as far off as the plate
# itself.
set bank [dict get $banks miller]
lassign [dict get $bank bank] k1 k2 k3 k4
lassign [dict get $bank bus] b1 b2 b3 b4
set x [expr {$b3 - $strap_half}]
wake::paint_box metal4 [expr {$x - $strap_half}] [expr {$landing - $metal4_pad / 2}] \
    [expr {$x + $strap_half}] [expr {($k2 + $k4) / 2}]
square via3 $x $landing $via3_size
stub ctat_drive $x $landing [dict get $line_y ctat_drive]

set miller [dict get $array_drawn miller]
foreach {net box} [dict get $miller tracks] {
    if {$net eq "ctat_miller"} {set miller_track $box}
}
lassign $miller_track t1 t2 t3 t4
set half [expr {$stub_width / 2}]
set x [expr {min($k3, $t3) - 400}]
set y [expr {($t2 + $t4) / 2}]
square metal2 $x $y $metal2_pad
square via2 $x $y $via2_size
set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $k2]
wake::paint_box metal3 {*}$box
lappend metal3 [list [wake::grow $box $plate_margin] ""]

# connections to the lines, each a net, the span its stub may stand on, a
# height and the layers to climb there
set joins {}
# A track may run on past its end, up to the limit given, where its row
# leaves room.
# A join prefers the left or right end of its span, or its middle.
proc join_track {net box {limit ""} {prefer middle}} {
    global joins
    lassign $box x1 y1 x2 y2
    if {$limit ne ""} {lassign $limit x1 - x2}
    lappend joins [list $net [expr {$x1 + 120}] [expr {$x2 - 120}] [expr {($y1 + $y2) / 2}] metal2 $box $prefer]
}
proc join_ring {net inner {side top} {prefer middle}} {
    global joins ring_middle
    lassign $inner x1 y1 x2 y2
    set y [expr {$side eq "top" ? $y2 + $ring_middle : $y1 - $ring_middle}]
    lappend joins [list $net [expr {$x1 - $ring_middle}] [expr {$x2 + $ring_middle}] $y metal1 {} $prefer]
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
# tracks of the arrays, but the ones the bank stubs serve
# A vss track at the upper edge climbs on met2 to its array's ring and
# meets it through via1, where the ring's met1 leaves room.
dict for {name array} $array_drawn {
    lassign [dict get $array ring] r1 r2 r3 r4
    foreach {net box} [dict get $array tracks] {
        if {$net eq "ctat_miller"} continue
        lassign $box t1 t2 t3 t4
        if {$t2 > ($r2 + $r4) / 2} {
            if {$net ne "vss"} {error "bias_generator: track $net of array $name lies at the upper edge"}
            set ring_y [expr {$r4 + $ring_middle}]
            set found ""
            for {set x [expr {($t1 + $t3) / 2 / 10 * 10}]} {$x > $t1} {incr x -10} {
                if {[ring_clear $x $ring_y $r1 $r3]} {set found $x; break}
            }
            if {$found eq ""} {error "bias_generator: no room for via1 on the ring above track vss of array $name"}
            square metal1 $found $ring_y $metal1_pad
            square via1 $found $ring_y $via1_size
            wake::paint_box metal2 [expr {$found - $metal2_pad / 2}] $t2 [expr {$found + $metal2_pad / 2}] \
                [expr {$ring_y + $metal2_pad / 2}]
            continue
        }
        join_track $net $box
    }
    join_ring vss [dict get $array ring] bottom
}

# the Miller bank's shield, on a met2 tab down to the landings
lassign [dict get [dict get $banks miller] shield] s1 s2 s3 s4
lappend joins [list vss [expr {$s1 + 600}] [expr {$s3 - 600}] $landing shield [list $s1 $s2 $s3 $s4] middle]

# one track a net of each row, the one nearest the band, and its rings
# A row of the column joins at the end of its side, where the stubs of its
# side run.
dict for {name drawn} $rows {
    set prefer middle
    if {[dict exists $sides $name]} {set prefer [dict get $sides $name]}
    if {$name in $pocket_names} {set prefer [dict get $sides pockets]}
    set above [expr {[lindex [dict get $drawn extent] 1] > $band_top}]
    set nearest {}
    foreach {net box} [dict get $drawn tracks] {
        if {![dict exists $nearest $net] ||
            ($above && [lindex $box 1] < [lindex [dict get $nearest $net] 1]) ||
            (!$above && [lindex $box 1] > [lindex [dict get $nearest $net] 1])} {
            dict set nearest $net $box
        }
    }
    set ring_side [expr {$above ? "bottom" : "top"}]
    # inside the extent, or inside the pocket's n-tap ring
    set limit [wake::grow [dict get $drawn extent] -50]
    if {[dict exists $pockets $name]} {
        set limit [wake::grow [lindex [dict get $pockets $name] 3] -50]
    }
    dict for {net box} $nearest {join_track $net $box $limit $prefer}
    join_ring [dict get $drawn bulk] [dict get $drawn ring] $ring_side $prefer
    if {[dict exists $pockets $name]} {
        foreach {net inner} [dict get $pockets $name] {join_ring $net $inner $ring_side $prefer}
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
        if {$other_net eq $net} continue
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
set ordered {}
foreach join $joins {
    lassign $join net x1 x2 y
    lappend ordered [list [expr {$x2 - $x1}] [expr {abs($y - [dict get $line_y $net])}] $join]
}
set half [expr {$stub_width / 2}]
foreach entry [lsort -real -index 0 [lsort -real -decreasing -index 1 $ordered]] {
    lassign [lindex $entry 2] net x1 x2 y layer track prefer
    set target [dict get $line_y $net]
    set low [expr {min($y, $target) - $half}]
    set high [expr {max($y, $target) + $half}]
    set middle [expr {(($x1 + $x2) / 2) / 10 * 10}]
    set anchor [dict get [dict create left $x1 right $x2 middle $middle] $prefer]
    set found ""
    set shared {}
    foreach placed $stubs {
        lassign $placed other x
        if {$other eq $net && $x >= $x1 && $x <= $x2} {lappend shared [list [expr {abs($x - $anchor)}] $x]}
    }
    foreach entry [lsort -real -index 0 $shared] {
        set x [lindex $entry 1]
        if {[clear [list [expr {$x - $half}] $low [expr {$x + $half}] $high] $net] &&
            ($layer ne "metal1" || [ring_clear $x $y $x1 $x2])} {
            set found $x
            break
        }
    }
    set candidates {}
    switch $prefer {
        left {for {set x [expr {$x1 / 10 * 10 + 10}]} {$x <= $x2} {incr x 10} {lappend candidates $x}}
        right {for {set x [expr {$x2 / 10 * 10}]} {$x >= $x1} {incr x -10} {lappend candidates $x}}
        default {
            for {set step 0} {$middle - $step >= $x1 || $middle + $step <= $x2} {incr step 10} {
                lappend candidates [expr {$middle - $step}] [expr {$middle + $step}]
            }
        }
    }
    if {$found eq ""} {
        foreach x $candidates {
            if {$layer eq "metal1"} {
                set x [expr {max($x1, min($x2, $x))}]
            } elseif {$x < $x1 || $x > $x2} continue
            if {[clear [list [expr {$x - $half}] $low [expr {$x + $half}] $high] $net] &&
                ($layer ne "metal1" || [ring_clear $x $y $x1 $x2])} {
                set found $x
                break
            }
        }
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
                [expr {$x + $metal2_pad / 2}] [expr {[lindex $track 1] + $metal2_pad}]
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
# A line with one stub grows to the kit's 0.24 um2 of met4.
set line_length_min 200
foreach net $nets {
    if {![dict exists $spans $net]} {error "bias_generator: the line of $net has no stub"}
    lassign [dict get $spans $net] low high
    if {$high - $low < $line_length_min} {set high [expr {$low + $line_length_min}]}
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

# free region for the block's banks
# Over the arrays above CG, and over the middle of the column above CV,
# between the stubs of its two sides, rectangles 1.2 um clear of the
# generator's met3 to met5 hold nothing from met3 up. The cell carries
# them in its property free_region for the block's layout to read.
set free_layers {metal3 metal4 metal5 via2 via3 via4 mimcap mimcap2}
set taken {}
foreach entry $metal3 {
    lassign [lindex $entry 0] x1 y1 x2 y2
    if {$x2 > $left && $x1 < $column_right && $y2 > $vg1_top + $plate_margin} {lappend taken [list $x1 $x2]}
}
lappend taken [list $column_right $column_right]
set widest {0 0}
set reach $left
foreach span [lsort -integer -index 0 $taken] {
    lassign $span x1 x2
    if {$x1 - $reach > [lindex $widest 1] - [lindex $widest 0]} {set widest [list $reach $x1]}
    set reach [expr {max($reach, $x2)}]
}
lassign $widest x1 x2
set free [list \
    [list $arrays_left [expr {$gate_top + $bottom_plate_spacing}] $arrays_right $arrays_top] \
    [list [expr {$x1 + $bottom_plate_spacing}] [expr {$vg1_top + $bottom_plate_spacing}] [expr {$x2 - $bottom_plate_spacing}] $arrays_top]]
set free [lmap box $free {lmap value $box {expr {int($value)}}}]
wake::free_region $free $bottom_plate_spacing $free_layers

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
set column_box [lindex $extents 0]
foreach leaf $column_leaves {
    set name [lindex $leaf 0]
    if {$name ne "pockets"} {set column_box [wake::union $column_box [dict get [dict get $rows $name] extent]]}
}
puts [format "bias_generator: arrays %.0f um2 in a block of %.0f um2, rows inside their own rings %.0f um2 and pockets %.0f um2, column %.2f x %.2f um" \
    $arrays_um2 [area_um2 $arrays_box] $rows_um2 $pockets_um2 [um [expr {[lindex $column_box 2] - [lindex $column_box 0]}]] \
    [um [expr {[lindex $column_box 3] - [lindex $column_box 1]}]]]
dict for {name bank} $banks {
    lassign [dict get $bank extent] x1 y1 x2 y2
    puts [format "bias_generator: bank %s %.2f x %.2f um, %.0f um2" $name [um [expr {$x2 - $x1}]] [um [expr {$y2 - $y1}]] [area_um2 [list $x1 $y1 $x2 $y2]]]
}
foreach box $free {
    puts [format "bias_generator: free region %.2f x %.2f um, %.0f um2" [um [expr {[lindex $box 2] - [lindex $box 0]}]] \
        [um [expr {[lindex $box 3] - [lindex $box 1]}]] [area_um2 $box]]
}
wake::finish $cell
quit -noprompt
