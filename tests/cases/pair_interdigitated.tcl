wake::pair -device nfet_01v8 -w 2 -l 0.5 -style interdigitated -units_a 4 -units_b 4 \
    -gate_a gate_a -gate_b gate_b -drain_a drain_a -drain_b drain_b \
    -source_a vss -source_b vss -bulk vss
