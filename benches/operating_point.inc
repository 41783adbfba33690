* operating point from a dead state
* Newton's method from every node at zero finds false solutions for a few
* mismatch samples, with the CTAT string thousands of volts below vss where
* the res_xhigh_po bodies mean nothing. The direct try is therefore skipped,
* and gmin stepping starts with every node tied to ground and loosens the
* ties step by step, so the solution moves on from the dead state. Node
* damping keeps a Newton step from overflowing a body's expression.
* Source stepping stays the fallback but leaves gmin on every node for the
* rest of the deck, which moved the detector current of a later transient by
* 0.5%. A step of 0 turns off the transient fallback, whose end state is no
* DC solution, so a failed search fails the run. The settings hold for every
* later analysis of the deck.
option nodedamping
optran 0 1 1 0 1m 0
op
.include $ROOT/benches/rails.inc
