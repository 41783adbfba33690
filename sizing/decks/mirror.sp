sink row mirror from an ideal reference, sink drain at env

.lib @library@ tt
.include @sizes@
.option temp=@temp@

Iref 0 gate {reference_current}
Xreference gate gate 0 0 sky130_fd_pr__nfet_01v8 w={reference_w} l={reference_l} m={reference_units}
Vsink sink 0 @env@
Xm2 sink gate 0 0 sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l} m={m2_units}

.control
op
let mirror_current = -i(vsink)
echo "mirror_current = $&mirror_current"
.endc
.end
