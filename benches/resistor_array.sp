resistor array halves at a small test voltage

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
op
let ptat_kohm = v(ptat_drive) / i(vptat_sense) / 1000
let ctat_kohm = v(ctat_drive) / i(vctat_sense) / 1000
let ctat_over_ptat = ctat_kohm / ptat_kohm
echo "ptat_kohm = $&ptat_kohm"
echo "ctat_kohm = $&ctat_kohm"
echo "ctat_over_ptat = $&ctat_over_ptat"
.endc
.end
