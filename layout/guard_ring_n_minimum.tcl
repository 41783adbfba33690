lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# one nfet unit and a p-tap above it, inside an n-tap ring at the least
# clearance that -type n allows
wake::begin guard_ring_n_minimum
set unit [wake::unit_cell nfet_01v8 2 0.5 1]
lassign [dict get $unit bbox] bx1 by1 bx2 by2
box values $bx1 $by1 $bx1 $by1
getcell [dict get $unit cell]
identify nfet_0

# The tap is narrower than the unit, so that the unit's n-diffusion stays on
# the left and right edges of the instances, where the ring's n-well comes
# nearest. Nfets inside an n-tap ring need a p-tap of their own, because the
# band cuts them off from any tap outside. The tap is one contact high, with
# met1 over its contacts by the kit's 0.06 um at the ends and 0.03 um at the
# sides.
set tap guard_ring_n_minimum_tap
lassign [dict get $unit diffusion] - diffusion_top
set tap_bottom [expr {$diffusion_top + [wake::internal $wake::diffusion_spacing]}]
set metal [list -80 [expr {$tap_bottom - 6}] 80 [expr {$tap_bottom + 40}]]
cellname create $tap
load $tap
units internal
snap internal
box values -68 $tap_bottom 68 [expr {$tap_bottom + 34}]
sky130::subconn_draw
paint viali
wake::paint_box metal1 {*}$metal
lassign [lindex [wake::cell_layers $tap] 1] tx1 ty1
load guard_ring_n_minimum
box values $tx1 $ty1 $tx1 $ty1
getcell $tap
identify tap_0

# ports
lassign [dict get $unit strips] source drain
wake::label_port gate metal1 {*}[lindex [dict get $unit pads] 0]
wake::label_port drain metal1 {*}$drain
wake::label_port source metal1 {*}$source
wake::label_port vss metal1 {*}$metal

wake::guard_ring -instances {nfet_0 tap_0} -type n -net vdd -clearance [wake::ring_clearance_minimum n]
wake::finish guard_ring_n_minimum
quit -noprompt
