# Kick bench stopped at its first track start

The kick bench on the core of the third attempt in Charge drawn from the source at a track start stopped at ff_hot
with a too small time step 7.8 ns into the run (run a3_kick_ff), and hand-run copies of the deck with single
capacitances or junctions removed from the extracted core stopped at the same instant.

The clock started low, so the operating point was the hold state, in which x has no DC path. ngspice settled it
through gmin with the op-amp at a rail, which left node a at 1.94 V at ff_hot. At the first track start S1 joined
that plate to the 1.2 V input, the source took about 0.7 mA, vin rose to 1.86 V, and the boosted gate reached
3.2 V. The measured edges come three periods later, so the figure never saw this edge, but the run stopped on it.
The well junction's solver noise (Solver noise from the well junction's series resistance) was present in the
same runs, and the two were not separated.

The clock now starts high, as in the stress bench, so the operating point is the track state, and the measured
track start and hold start stay at 1.5 µs and 1.75 µs. With the same netlist the new start moved the figure at
ff_hot from 0.1054 pC to 0.1101 pC with the kit's junction card, a shift of the size of that card's noise. With
the junction card mended the base core reads 0.1059 pC at ff_hot (hand-run copy bk_ff), and no run has stopped since.
