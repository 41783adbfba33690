lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wake

# a pair in a deep n-well pocket, as the M1 units will sit, inside a vss ring
wake::begin guard_ring
set drawn [wake::pair -device nfet_01v8 -w 2 -l 0.5 -units_a 2 -units_b 2 \
    -gate_a gate_a -gate_b gate_b -drain_a drain_a -drain_b drain_b \
    -source_a source -source_b source -bulk body]
set units [cellname list childinst guard_ring]

# The pocket clears the pair's own ring and tracks, which lie outside the
# unit instances, by half a micron.
set extent [wake::grow [dict get $drawn ring] $wake::ring_diffusion]
lassign [wake::instance_bounds $units] x1 y1 x2 y2
lassign $extent e1 f1 e2 f2
set reach [tcl::mathfunc::max [expr {$x1 - $e1}] [expr {$y1 - $f1}] [expr {$e2 - $x2}] [expr {$f2 - $y2}]]
set clearance [expr {($reach + 100) * $wake::grid_um}]
wake::guard_ring -instances $units -type deep -net body -well_net vdd -clearance $clearance
wake::guard_ring -instances $units -type p -net vss -clearance [expr {$clearance + 4.5}]
wake::finish guard_ring
quit -noprompt
