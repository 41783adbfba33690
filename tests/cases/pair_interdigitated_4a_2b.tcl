wake::pair -device nfet_01v8 -w 1 -l 0.5 -style interdigitated -units_a 4 -units_b 2
