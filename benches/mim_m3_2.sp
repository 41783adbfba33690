m3_2 mim bank capacitance at 100 kHz

* top plate driven
Vtop top_drive 0 dc {vdd} ac 1
Vbottom_a bottom_a 0 0
Vshield_a shield_a 0 0
Xtop_driven top_drive bottom_a shield_a mim_m3_2

* A second copy is driven on its bottom plate, so that the met4 sheet is
* measured against the shield without the plates in parallel.
Vbottom bottom_drive 0 dc 0 ac 1
Vtop_b top_b 0 {vdd}
Vshield_b shield_b 0 0
Xbottom_driven top_b bottom_drive shield_b mim_m3_2

.control
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let capacitance_pf = mag(i(vbottom_a)) / omega * 1e12
let top_to_shield_ff = mag(i(vshield_a)) / omega * 1e15
let bottom_to_shield_ff = mag(i(vshield_b)) / omega * 1e15
echo "capacitance_pf = $&capacitance_pf"
echo "top_to_shield_ff = $&top_to_shield_ff"
echo "bottom_to_shield_ff = $&bottom_to_shield_ff"
.endc
.end
