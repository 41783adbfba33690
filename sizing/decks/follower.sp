M1 as a source follower, body on its source, ideal sink and CF

.lib @library@ tt
.include @sizes@
.option temp=@temp@

Vdrain drain 0 @vdd@
Vgate gate 0 dc @gate@ ac 1 sin(@gate@ @carrier_peak@ @carrier_hz@ @carrier_on@)
Xm1 drain gate env env sky130_fd_pr__nfet_01v8 w={m1_units*m1_w} l={m1_l}
Isink env 0 {detector_current}
@bank@
.save v(env)

.control
op
let env_dc = v(env)
echo "env_dc = $&env_dc"

ac dec 50 1k 100meg
meas ac low find vdb(env) at=1k
let corner = low - 3.0103
meas ac pole when vdb(env)=$&corner
echo "pole = $&pole"

* time step capped, no noise source
tran @time_step@ @stop@ 0 @time_step@
meas tran env_off avg v(env) from=@off_from@ to=@off_to@
meas tran env_on avg v(env) from=@on_from@ to=@on_to@
let step = env_on - env_off
echo "step = $&step"
.endc
.end
