wake::pair -device nfet_01v8 -w 2 -l 0.5 -style interdigitated -units_a 4 -units_b 4 \
    -order ABABBABA -source_a vss -source_b vss -bulk vss
