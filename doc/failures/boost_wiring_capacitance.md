# Wiring capacitance on the boosted nodes

With the extracted core, THD at ss_cold is −70.0 dBc, and with the same three cells as schematics it is −80.6 dBc,
both with HD2 dominant. To find which drawn capacitances cost the difference, the thd deck that signoff simulated
at ss_cold on the extracted core of commit ac25b75 (run thd_base) was rerun in ngspice outside signoff, with the same header,
models and netlists and one thread, on copies in which coupling capacitors of the extracted ebesh_core were
deleted net by net. Nothing else in the copies was changed. Each held record was judged by the post of the thd
bench (64 points, 31 cycles), once. The unchanged copy gave −70.04 dBc, the figure of the signoff run, and the
schematic figure is from run thd_schematic. Each removal has its own run wiring/NAME,
with the deleted capacitors listed in removed.txt. The net names are those of ebesh_bootsw (gate is the boosted
gate of S1, top and bottom are the plates of the boost capacitor).

| removed from the extraction | folder | capacitors | removed, fF | THD, dBc |
|---|---|---|---|---|
| nothing | none | 0 | 0 | −70.0 |
| every coupling capacitor of the core | all | 187 | 568.7 | −78.6 |
| all on gate | gate | 17 | 21.8 | −75.8 |
| all on top | top | 14 | 24.0 | −71.7 |
| all on gate and top | gate_top | 30 | 42.7 | −76.9 |
| gate and top to nets that stay put in track | boost_fixed | 22 | 23.4 | −76.4 |
| gate and top to bottom, steer, vin and a | boost_following | 7 | 16.2 | −71.3 |
| all on gate, top and steer except those to bottom | boost_steer | 42 | 53.7 | −77.3 |
| all on bottom | bottom | 15 | 25.6 | −69.5 |
| all on steer | steer | 17 | 29.3 | −72.6 |
| all on a except the 78.1 fF to x | a | 20 | 44.4 | −70.4 |
| all on vin | vin | 5 | 4.2 | −70.2 |
| all on x except the 78.1 fF to a | x | 6 | 19.6 | −70.1 |
| gate to vss | gate_vss | 1 | 6.5 | −72.9 |
| top to vss | top_vss | 1 | 5.4 | −71.3 |
| gate to steer | gate_steer | 1 | 4.4 | −71.7 |
| top to vddl | top_vddl | 1 | 3.6 | −70.8 |
| gate to top | gate_top_pair | 1 | 3.1 | −70.0 |
| top to bottom | top_bottom | 1 | 10.0 | −69.3 |
| none, the three cells as schematics | thd_schematic | | | −80.6 |

The nets that stay put in track are vss, vdd, vddl, vssh, stack, track, p1, p1b, late, clear, discharge and
mclear_stack. The capacitance from a to x is the fringe of the unit plates in parallel with Cs, so it was kept in
the removals of a and x.

The coupling capacitors account for 8.5 dB of the 10.6 dB, and most of that is on the boosted node. What counts is
the net at the far end. A capacitance from gate or top to a net that stays put in track takes part of the boost
capacitor's charge and makes Vgs fall as vin rises. The 23.4 fF of these are worth 6.4 dB, and gate to vss alone
(6.5 fF) is worth 2.9 dB. Per femtofarad, one on the gate costs about twice as much as one on the top (gate to vss
0.44 dB/fF, top to vss and to vddl 0.23 and 0.22 dB/fF). A capacitance on the top is charged to vddl in hold with
the boost capacitor and gives that charge back in track, while one on the gate starts from vssh.

A capacitance to a net that moves with vin does little harm. Top to bottom acts as part of the boost capacitor, so
removing it made THD 0.7 dB worse. Gate to top costs nothing, since Mtop shorts the two in track. Steer is the
exception, because it falls from vddl to vin at each track start and pulls charge off the gate, and gate to steer
(4.4 fF) costs 1.6 dB. The wiring of bottom, a, vin and x costs nothing that matters.

With everything on gate, top and steer removed except the links to bottom, THD reached −77.3 dBc. Every other
coupling capacitor of the core brings 1.2 dB more, which was not split further. The last 2.0 dB, between the
extraction without coupling capacitors (−78.6 dBc) and the schematic (−80.6 dBc), lies outside the coupling
capacitance. The extraction draws S1 as two 5 µm devices and Mbottom as two 3 µm devices where the schematic has
one of each, with other junction areas, but no run here separated that part.

The measurements point to the wiring of the gate first and of the top second. Each femtofarad measured from either
to vss, vddl or steer cost between 0.2 and 0.45 dB at ss_cold, and the 23.4 fF to nets that stay put cost 0.27 dB/fF
on average. Both nets should therefore run beside or over the bottom plate's own wiring, where a shield tied to
bottom turns the same capacitance into boost capacitance.

## Fix

In the reworked core, gate and top run on short met2 bars between the transistor row and the track bundles, under
the boost capacitor's bottom plate, and reach only S1, Mfollow, Mguard, Mtop and Mcharge. Their extracted
capacitance to nets that stay put in track fell from 13.0 to 3.0 fF on gate and from 10.4 to 3.5 fF on top, and
Minput's gate is no longer on the boosted node. With S1's body on the bottom plate as well, THD at ss_cold on the
extracted core rose from −70.0 to −77.7 dBc in the first version of the rework (thd bench), and tt and ff_hot moved
from −81.1 and −83.7 to better than −95 dBc. The bottom plate's own track now runs between a and steer, which move
with vin in track, and its capacitance to fixed nets fell from 22 to 14 fF, which cut the charge drawn at a track
start from 0.101 to 0.090 pC at tt (kick bench).
