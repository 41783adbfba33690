# one 2/0.5 nfet unit and nothing else, no p-tap of its own
set unit [wake::unit_cell nfet_01v8 2 0.5 1]
lassign [dict get $unit bbox] x1 y1
box values $x1 $y1 $x1 $y1
getcell [dict get $unit cell]
identify nfet_0
