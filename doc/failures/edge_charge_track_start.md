# Charge drawn from the source at a track start

At a track start the gate of S1 takes its charge while Mbottom holds the bottom plate at vss. The input gate then
closes and vin lifts the bottom plate to the input, and with it everything that follows the bottom plate in track:
S1's isolated p-well, steer (through Mkick and Mfollow) and, through the boost capacitor, the top plate and the
gate. Every capacitance from these nodes to a node that stays put is charged from the source through its 1 kΩ.
Capacitance to vin itself costs nothing, because its charge goes back into vin as it is drawn. Capacitance to a is
paid all the same, since the source recharges Cs within the 30 ns window.

With the well junction simulated beside the core (commit 9b92f48), the kick bench read 0.1054 pC for a track start
at 1.2 V at ff_hot (run base_ff, extracted core), over the edge_charge row's 0.1 pC. Before the junction was
simulated, the CI run of commit 2da6514 read 0.093, 0.095 and 0.098 pC at tt, ss_cold and ff_hot.

## Budget

The budget is taken at ff_hot on the extracted core of commit 9b92f48, on the kick bench as it now stands (started
in track, and with the well junction's card mended, see Kick bench stopped at its first track start and Solver
noise from the well junction's series resistance). There the base core reads 0.1059 pC (hand-run copy bk_ff). Two
kinds of hand-run copy of that deck were made outside signoff, with the same header, models and netlists:

- bw_ff has a zero-volt source in series with every element on the bottom plate and on vin in the 1.2 V copy, and
  on the gate of S1. It reads 0.1059 pC, the plain deck's figure. The charge into each element is integrated over
  the lift, from 6.4 ns after the clock edge (en rising) to the end of the 30 ns window.
- A removal copy (folder in the last column) deletes one group of capacitances or zeroes one group of junction
  areas in the extracted core, and gives the bench's figure without it.

The source gave 4.8 fC before the input gate closed (the clock edges' kicks through S1's overlaps) and 101.0 fC in
the lift. In the lift the input gate drew 141.1 fC from vin, and 40.1 fC came back into vin, through S1 (35.4 fC)
and through the wiring from vin to the bottom plate (4.7 fC).

| item | charge in the lift, fC | figure without it, pC | removal copy |
|---|---|---|---|
| whole track start | 105.9 (101.0 in the lift) | 0.1059 | bk_ff |
| steer, lifted with the plate (Csteer, 16.4 fF to vss at ff_hot, and 19.3 fF of wiring to fixed nets) | 45.8 | | |
| of which Csteer | | 0.0853 | no_csteer_f |
| of which steer's wiring to fixed nets | | 0.0828 | no_steerwiring_f |
| of which the junctions of Mkick and Mfollow | | 0.1052 | no_kickfollow_junction_f |
| boost capacitor to the top side, and the plate's coupling to the gate and top bars | 29.0 | | |
| of which the top side's wiring to fixed nets (6.5 fF) | | 0.0995 | no_topwiring_f |
| bottom plate's wiring to fixed nets (8.8 fF to vss, 4.1 fF to vdd, 3.1 fF to others) | 19.5 | 0.0866 | no_wellwiring_f |
| of which the boost capacitor's bottom plate (3.3 fF to vss, vdd and vddl) | about 4.0 | | hand extraction no_boost_plate |
| well junction to the deep n-well (pw2dn) | 7.9 | 0.0980 | no_welldiode_f |
| Minputp (channel charge, junctions) | 12.9 | 0.1045 with its junction zeroed | no_tgp_junction_f |
| Minputn | −0.5 | 0.1050 with its junction zeroed | no_tgn_junction_f |
| Mbottom (junction, overlap to clear) | 5.9 | 0.1045 with its junction zeroed | no_mbottom_junction_f |
| S1's body junctions, between the well and vin or a | 11.4, back through S1 | 0.1060 | no_s1_junction_f |
| the plate's wiring to a (4.2 fF) | 5.1, back through S1 | | |
| the plate's wiring to vin (3.4 fF) | 4.1, back at once | | |
| S1, back into vin (its channel fills as the gate rises, its gate took 11.8 fC) | −35.4 | | |

The boost capacitor's bottom plate was split from the other wiring by extracting by hand a copy of the layout
without the plate (Magic, same extraction settings). The plate carries 2.4 fF to vss, 0.5 fF to vdd and 0.4 fF to
vddl, and 10.1 fF and 2.3 fF to the top and gate bars beneath it, which act as part of the boost capacitor. The
removals are not additive, since each also moves the timing of the rest.

Steer was the largest item. It sits at vddl in hold and follows the bottom plate in track, so every femtofarad on
it to a fixed net was lifted from vin, and its 3 × 3 µm MIM to vss alone cost 0.021 pC.

## Attempts

Each attempt was drawn, checked for DRC and LVS in the core's configuration, and run on the kick bench at ff_hot
(extracted core, track start at 1.2 V). Attempts 1 to 3 ran with the kit's junction card and the old start, whose
figures scatter by a few femtocoulombs.

| attempt | change | ff_hot, pC | run |
|---|---|---|---|
| 1 | Csteer from steer to the bottom plate in place of vss | 0.0875 | a1_kick_ff |
| 2 | as 1, Csteer drawn first in the band of small MIM, which shortens the bottom plate's and steer's tracks | 0.0893 | a2_kick_ff |
| 3 | as 2, Mpull moved into Mtop's well (body on the top plate) and Mkick beside Mfollow, so steer's lower track runs 20 µm in place of 55 µm | stopped, then 0.0856 started in track | a3_kick_ff, a3b_kick_ff |
| 4 | as 3, the bottom plate's and steer's tracks moved next to vin, nearest the row | 0.0788, 0.0789 with the junction card mended | a4_kick_ff, f_kick |

Attempt 1 moves charge that steer's MIM took from vin onto a capacitor whose plates move together in track. At the
track start and the hold start Mbottom holds the bottom plate at vss whenever steer is pulled to a rail, so the MIM
still holds steer against the overlap kicks of Mkick and Mpull. Attempt 2 gained nothing beyond the scatter of that
time. In attempt 4 the bottom plate's track lies between vin and steer, and steer's between the bottom plate and
vdd, in place of a, steer and vss. The plate's coupling to a fell from 4.2 fF to 0.4 fF, and both nets' strips to
the tracks became 6.4 µm shorter.

In the ammeter copy of the final core (fw_ff) steer takes 15.7 fC in the lift in place of 45.8 fC, the plate's
wiring to fixed nets 21.3 fC in place of 19.5 fC (the MIM's own plate and its strip to the track now sit on the
bottom plate), and the source 74.1 fC in place of 101.0 fC.

## Final figures

All on the extracted core of the final circuit, with the junction card mended. The base column is the core of
commit 9b92f48 run by hand on the same deck.

| row | corner | final | base, same deck | run |
|---|---|---|---|---|
| edge_charge, pC | ff_hot | 0.0789 | 0.1059 (bk_ff) | f_kick |
| edge_charge, pC | tt | 0.0722 | 0.1029 (bk_tt) | f_kick |
| edge_charge, pC | ss_cold | 0.0726 | 0.1066 (bk_sc) | f_kick |
| edge_charge, pC | fast_slow_passives | 0.0797 | | f_kick_fsp |
| thd, dBc | tt | −88.3 | −88.8 (thd_base_nors_tt) | f_thd |
| thd, dBc | ss_cold | −77.2 | | f_thd |
| ron_swing, Ω | ss_cold | 16.2 | | f_model_sc |
| model_settling, mV | ss_cold | 0.0072 | | f_model_sc |
| gate_stress, mV | ss_cold, tt, ff_hot | 31.0, 46.7, 57.8 | | f_stress |
| junction_forward, V | ss_cold, tt, ff_hot | 0.690, 0.543, 0.456 | 0.676, 0.519, 0.395 (bwell_sc, bwell_tt, bwell_ff) | f_well |

The worst edge charge is now a track start at 1.2 V at the crossing fast_slow_passives, and hold starts draw at
most 0.047 pC there. THD compares with −77.3 and −89.0 dBc of the CI run of commit 2da6514, which had no
junction. The Ron swing at ss_cold fell from 29.2 Ω in that CI run, most likely because the lighter bottom plate
follows vin sooner, which was not separated by a run of the base core. The power-up forward bias of the well's
junction to a rises by 0.014 to 0.061 V, because the bottom plate now carries less capacitance to fixed nets and
follows vin more closely while the supply ramps. junction_forward misses before and after the change. The core's
coupling row reads 0.0045, 0.040 and 0.0028 fF at tt, ss_cold and ff_hot (run a4_coupling), and its planted layout
fault, remade for the new row, reads 0.227 fF (run fault_coupling). The cell is now 175.7 × 89.7 µm.
