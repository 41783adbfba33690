wake::pair -device pfet_01v8 -w 2 -l 1 -style common_centroid -units_a 4 -units_b 4 \
    -gate_a gate_a -gate_b gate_b -drain_a drain_a -drain_b drain_b \
    -source_a tail -source_b tail -bulk vdd
