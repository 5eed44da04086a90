# Reference receiver, PFD and TSPC divider: design failures

## PFD reset pulse three times too long

The first PFD merged rst into the reset path with a NOR of the two flip-flop outputs, two delay inverters loaded by a cap_cmim, a second NOR for rst and a final inverter. At tt the reset pulse came out near 350 ps against the 120 ps aim. Each gate of the loop cost 35 to 60 ps with its real fan-out, and the loop had seven transitions.

We moved rst into the flip-flops as its own stacked PMOS and parallel NMOS on the precharge node, so it no longer sits in the reset loop. The reset net is now driven straight by a NOR of the two dynamic output nodes, and the loop is three transitions long. A 2.2 fF cap_cmim on the reset net trims it. The pulse is now 136 ps at tt, 188 ps at slow and 98 ps at fast. No inverter delay stage is left, because the bare loop already reaches about 128 ps at tt.

## Complementary PFD outputs out of step

The upb and dnb paths use an always-on pass gate in place of the second inverter of the up and dn paths. With a 0.5 um NMOS and 1 um PMOS pass gate, upb crossed 8 ps ahead of up on the rising edge and 13 ps ahead on the falling edge. Shrinking the pass gate to 0.35 um and 0.7 um brought the worst skew to 3.5 ps at tt and under 3 ps at slow and fast.

## TSPC bench operating point at slow and cold

At the slow-and-cold crossing (ss, 1.14 V, -40 C) the tspcdiv bench stopped before its first step because the operating point did not converge. Gmin and source stepping both failed, and a .nodeset on the latch nodes did not help. The output latch of each divider floats while the clock is low, so only junction leakage fixes its level, and at -40 C that leakage is too small for the solver. The bench now sets rshunt to 1 Tohm, which gives every node a DC path and leaks about 1 pA, far below the junctions. The circuit is unchanged.
