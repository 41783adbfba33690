v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
L 4 -120 0 -100 0 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=vdd_det dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=rf_in dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=env dir=out}
B 5 117.5 17.5 122.5 22.5 {name=env_ref dir=out}
T {vdd} -40 -56 0 0 0.2 0.2 {hcenter=true}
T {vdd_det} 40 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 42 0 0 0.2 0.2 {hcenter=true}
T {rf_in} -95 -6 0 0 0.2 0.2 {}
T {env} 95 -26 0 1 0.2 0.2 {}
T {env_ref} 95 14 0 1 0.2 0.2 {}
T {@symname} 0 -14 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -80 0 0 0.2 0.2 {}
