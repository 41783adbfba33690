* tc1 and tc2 on every res_xhigh_po body
* ngspice makes each body a behavioural source without the model's tc1 and
* tc2, so they are set here from the expanded listing. dtemp moves the
* source's reference from 27 C to the model's tnom of 25 C. A reset drops
* these alters, and a bench that resets includes this file again.
* ngspice lowercases a control line unless it starts with setcs, so the
* including deck names the listing reader in xhigh_bodies with setcs.
listing expand > expanded.lis
set restore = ( `python3 $xhigh_bodies expanded.lis` )
foreach body $restore[4-$#restore]
  alter $body tc1 = $restore[1]
  alter $body tc2 = $restore[2]
  alter $body dtemp = $restore[3]
end
