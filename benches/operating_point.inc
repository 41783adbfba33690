* operating point from a dead supply
* Newton's method from every node at zero finds false solutions for a few
* mismatch samples, with the CTAT string thousands of volts below vss where
* the res_xhigh_po bodies mean nothing. Source stepping alone brings every
* source up from 0 V, the quasi-static form of a slow supply ramp. Node
* damping keeps its Newton steps from overflowing a body's expression, which
* stopped 5 of 300 samples at tt without it. A step of 0 turns off the
* transient fallback, whose end state is no DC solution, so a failed
* stepping fails the run. Both settings hold for every later analysis of the
* deck.
option nodedamping
optran 0 0 1 0 1m 0
op
.include $ROOT/benches/rails.inc
