v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {envelope_detector.sym} 0 0 0 0 {name=X1}
C {iopin.sym} -40 -80 3 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -80 3 0 {name=p2 lab=vdd_det}
C {iopin.sym} 0 80 1 0 {name=p3 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p4 lab=rf_in}
C {opin.sym} 120 -20 0 0 {name=p5 lab=env}
C {opin.sym} 120 20 0 0 {name=p6 lab=env_ref}
