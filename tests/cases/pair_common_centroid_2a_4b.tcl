wake::pair -device nfet_01v8 -w 1 -l 0.5 -style common_centroid -units_a 2 -units_b 4
