lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# a pfet pair in its own n-well on its tail net, inside an n-tap ring on vdd
wake::begin guard_ring_n_pfet
set drawn [wake::pair -device pfet_01v8 -w 2 -l 0.5 -units_a 2 -units_b 2 \
    -gate_a gate_a -gate_b gate_b -drain_a drain_a -drain_b drain_b \
    -source_a tail -source_b tail -bulk tail]
set units [cellname list childinst guard_ring_n_pfet]

# The ring's n-well band keeps the kit's n-well spacing of 1.27 um from the
# pair's n-well, which reaches past the pair's own ring.
set well_spacing 254
set well [wake::grow [dict get $drawn ring] [expr {$wake::ring_diffusion + $wake::well_overlap}]]
lassign [wake::instance_bounds $units] x1 y1 x2 y2
lassign $well e1 f1 e2 f2
set reach [tcl::mathfunc::max [expr {$x1 - $e1}] [expr {$y1 - $f1}] [expr {$e2 - $x2}] [expr {$f2 - $y2}]]
set clearance [expr {($reach + $well_spacing + $wake::well_overlap) * $wake::grid_um}]
wake::guard_ring -instances $units -type n -net vdd -clearance $clearance
wake::finish guard_ring_n_pfet
quit -noprompt
