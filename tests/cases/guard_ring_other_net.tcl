# pair on body inside a p-tap ring on gnd and an n-tap ring on vdd
wake::pair -device nfet_01v8 -w 2 -l 0.5 -units_a 2 -units_b 2 \
    -gate_a gate_a -gate_b gate_b -drain_a drain_a -drain_b drain_b \
    -source_a source -source_b source -bulk body
set units [cellname list childinst [cellname list self]]

# Both clearances keep the rings clear of the pair's own ring and tracks,
# which reach 2.84 um beyond the unit instances.
wake::guard_ring -instances $units -type p -net gnd -clearance 4
wake::guard_ring -instances $units -type n -net vdd -clearance 6
