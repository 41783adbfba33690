gm/ID sweeps of nfet_01v8 and pfet_01v8, source and body at 0

.lib @library@ tt
.option temp=@temp@

* nfet_01v8, both lengths on one gate
Vgate_n gate_n 0 0
Vdrain_n_short drain_n_short 0 @short_vds@
Xn_short drain_n_short gate_n 0 0 sky130_fd_pr__nfet_01v8 w=@short_w@ l=@short_l@
Vdrain_n_long drain_n_long 0 @long_vds@
Xn_long drain_n_long gate_n 0 0 sky130_fd_pr__nfet_01v8 w=@long_w@ l=@long_l@

* pfet_01v8, sources swept upward so that the table holds magnitudes
Vgate_p 0 gate_p 0
Vdrain_p_short 0 drain_p_short @short_vds@
Xp_short drain_p_short gate_p 0 0 sky130_fd_pr__pfet_01v8 w=@short_w@ l=@short_l@
Vdrain_p_long 0 drain_p_long @long_vds@
Xp_long drain_p_long gate_p 0 0 sky130_fd_pr__pfet_01v8 w=@long_w@ l=@long_l@

.save all @m.xn_short.msky130_fd_pr__nfet_01v8[gm] @m.xn_long.msky130_fd_pr__nfet_01v8[gm]
+ @m.xp_short.msky130_fd_pr__pfet_01v8[gm] @m.xp_long.msky130_fd_pr__pfet_01v8[gm]

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=8

dc vgate_n 0 @vgs_stop@ @vgs_step@
let vgs = v(gate_n)
setscale vgs
let id = -i(vdrain_n_short)
let gm = @m.xn_short.msky130_fd_pr__nfet_01v8[gm]
echo "* nfet_01v8 w=@short_w@ l=@short_l@ vds=@short_vds@ vsb=0 temp=@temp@" > nfet_01v8_short.txt
wrdata nfet_01v8_short.txt id gm
let id = -i(vdrain_n_long)
let gm = @m.xn_long.msky130_fd_pr__nfet_01v8[gm]
echo "* nfet_01v8 w=@long_w@ l=@long_l@ vds=@long_vds@ vsb=0 temp=@temp@" > nfet_01v8_long.txt
wrdata nfet_01v8_long.txt id gm

dc vgate_p 0 @vgs_stop@ @vgs_step@
let vgs = -v(gate_p)
setscale vgs
let id = -i(vdrain_p_short)
let gm = @m.xp_short.msky130_fd_pr__pfet_01v8[gm]
echo "* pfet_01v8 w=@short_w@ l=@short_l@ vds=@short_vds@ vsb=0 temp=@temp@" > pfet_01v8_short.txt
wrdata pfet_01v8_short.txt id gm
let id = -i(vdrain_p_long)
let gm = @m.xp_long.msky130_fd_pr__pfet_01v8[gm]
echo "* pfet_01v8 w=@long_w@ l=@long_l@ vds=@long_vds@ vsb=0 temp=@temp@" > pfet_01v8_long.txt
wrdata pfet_01v8_long.txt id gm
.endc
.end
