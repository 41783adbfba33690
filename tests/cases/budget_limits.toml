kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40

[[spec]]
name = "spread"
figure = "dc.env_mv"
max = 10
samples = 40
statistic = "sigma"
