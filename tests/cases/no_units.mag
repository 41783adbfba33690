magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 60
<< labels >>
rlabel metal1 0 0 60 60 0 vss
port 1 nsew
<< end >>
