wake::pair -device nfet_01v8 -w 1 -l 0.5 -units_a 2 -units_b 2
