resistor array halves with the kit's temperature coefficients restored

* test voltage taken from the supply, 100 mV at 1.8 V
.param vtest = {vdd / 18}

Vground vss 0 0
Vptat ptat_drive 0 {vtest}
Vptat_sense ptat_drive ptat 0
Vctat ctat_drive 0 {vtest}
Vctat_sense ctat_drive ctat 0
Vcommon common 0 0
Xdut ptat common ctat vss resistor_array

.control
* restore tc1 and tc2 on every res_xhigh_po body
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc

* halves at the corner's temperature
set corner_temp = $temp
op
let ptat_kohm = v(ptat_drive) / i(vptat_sense) / 1000
let ctat_kohm = v(ctat_drive) / i(vctat_sense) / 1000
set ptat_corner = $&ptat_kohm
set ctat_corner = $&ctat_kohm
echo "ptat_kohm = $&ptat_kohm"
echo "ctat_kohm = $&ctat_kohm"

* same halves at 27 C
set temp = 27
op
let ptat_over_27c = $ptat_corner / (v(ptat_drive) / i(vptat_sense) / 1000)
let ctat_over_27c = $ctat_corner / (v(ctat_drive) / i(vctat_sense) / 1000)

* model's ratio, stepped from its tnom
let tc1 = $restore[1]
let tc2 = $restore[2]
let corner_step = $corner_temp - 27 + $restore[3]
let room_step = $restore[3]
let model_over_27c = (1 + tc1 * corner_step + tc2 * corner_step * corner_step) / (1 + tc1 * room_step + tc2 * room_step * room_step)
let ptat_over_model = ptat_over_27c / model_over_27c
let ctat_over_model = ctat_over_27c / model_over_27c
echo "ptat_over_27c = $&ptat_over_27c"
echo "ctat_over_27c = $&ctat_over_27c"
echo "model_over_27c = $&model_over_27c"
echo "ptat_over_model = $&ptat_over_model"
echo "ctat_over_model = $&ctat_over_model"
.endc
.end
