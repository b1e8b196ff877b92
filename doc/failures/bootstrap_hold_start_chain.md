# S1 still on when S4 closed at the slow corner

The first version of the reworked input switch ran the hold-start sequence through the break-before-make pair as
separate gates: the NAND reqb, an inverter to req, the NOR eni, two inverters to rail-to-rail en and enb, the NOR
clear, the inverter clearb and the NOR discharge, each of minimum size, with 4 × 4 µm MIM loads on clear and
discharge. At ss_cold on the extracted core the kick bench drew 2.30 pC from the source in the 30 ns after a hold
start at 0.4 V, 1.52 pC at 1.2 V and only 0.036 pC at 0.8 V (run a1_kick_sc). A block deck of three macros at ss_cold
devices and temperature showed why: en fell 6.2 ns, clear rose 11.0 ns and the gate came within 0.5 V of vin only
21.6 ns after p1 fell, while p2 rose 6.1 ns after p1. S4 therefore closed onto a node that S1 still joined to vin,
and the source was loaded by the parked output, which sits at vcm, so the charge grew with the distance from vcm.

The sequence is now three stages deep. en is the output of the NOR of reqb and clear itself and drives the input
gate's n-fet directly, enb is one inverter after it, clear is an AND-OR-invert of p1, late and en, and the gate's
discharge path Mguard, Moff and Mrest conducts as soon as clear is high and p1b is high, without waiting for the
discharge NOR. The discharge NOR is kept for the track signal of Mkick and Mpull. The pull-ups that act at a hold
start are 1 to 3 µm wide. Mbottom, at 6 µm, still brings the bottom plate to vss before the stack of three 2 µm
devices has emptied the gate. Along the way the hold-start charge at ss_cold fell to 0.25 pC with wider gates alone
(a2), to 0.117 pC with the drivers on the inner rails (a4), and to 0.039 pC with the shorter chain (a5). The
final sizes give 0.039 pC at a hold start and 0.089 pC at a track start at ss_cold (b4_kick_ss_cold).
