stacked mim bank capacitance at 100 kHz

* The middle plate is driven and the outer plates carry the current back, so
* that the middle plate's own coupling to the substrate stays out.
Vtop top_drive 0 dc {vdd} ac 1
Vbottom bottom 0 0
Xbank top_drive bottom mim_stacked

.control
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let capacitance_pf = mag(i(vbottom)) / omega * 1e12
echo "capacitance_pf = $&capacitance_pf"
.endc
.end
