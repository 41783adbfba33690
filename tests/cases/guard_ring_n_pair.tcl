# an n-tap ring around a one-and-one pair, clear of the pair's own ring
wake::pair -units_a 1 -units_b 1
wake::guard_ring -instances {dummy_0 a_0 b_0 dummy_1} -type n -net vdd -clearance 3.84
