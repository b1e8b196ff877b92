# S1's well forward-biased during the supply ramp

The well bench ramps the supply, vcm and the bias together, as the power-up stress bench does, with the input
rising with the supply to 1.2 V and the clock starting at the end of the ramp. The largest forward voltage of S1's
drain junction (the isolated p-well, tied to the bottom plate, against node a) was 0.52 V at tt, 0.67 V at ss_cold
and 0.39 V at ff_hot, all during the ramp (well bench, CI run of commit 2da6514, extracted core). In runs
made while designing, on a slightly earlier bootstrap, every later track start and hold start, after 0.8 V steps
and through a full-scale tone, kept every junction of the well within 0.033 V of zero bias, and the deep n-well
junctions never reached 3 mV.

The first reading of it was that the phase generator comes out of the ramp in track, with p1 high, so that the
break-before-make pair joins the well to vin while the boost capacitor has never been charged and S1 is off. The
attempts below show that the path is the input gate's p-fet while the supply is still low, and a second path
through the top plate once that one is closed.

The first attempt followed that reading: en was made a three-input NOR
whose third input, the inverse of the node stack (the boosted gate as Mguard passes it, below vddl), keeps the
input gate open until the gate has been boosted. The well bench still read 0.669 V at ss_cold and 0.517 V at tt,
with the peak at the end of the ramp (well bench, extracted core, runs f1_well_sc and f1_well_tt). So the well is
lifted by another path. The same attempt cost 0.009 pC of edge charge at tt (the extra track on stack) and put the gate stress at ss_cold
at −39 mV, so it was not kept.

A second attempt made clear an AND-OR-invert of p1, late, en and a buffered copy of stack, so that Mbottom lets go of
the bottom plate only once the gate has its charge. It read 0.667 V at ss_cold and 0.511 V at tt (runs f2_well_sc
and f2_well_tt) and lowered the stress margin at ss_cold to 28.0 mV, so it was not kept either. The well deck of
that attempt, rerun at tt with the bootstrap's nodes saved, showed that while the supply is below about 1.3 V the
inner-rail logic cannot hold its outputs at the rails: clear, en and the other control nodes sat between 0.1 and
0.4 V, so Mbottom was off. The forward bias peaked at 0.46 V at 70 ns and vanished once clear rose at about 75 ns.

## The path, from the saved run

The well deck of commit 9b92f48 was rerun at ss_cold with enb, en, clear, the bottom plate, vddl, vssh and the
drain currents of both devices of the input gate saved (run d1_well_sc, extracted core, the first 700 ns). Until
40 ns no device carries more than 4 nA, and the well rises to about 0.44 of the supply through its capacitance to
vdd (its junction to the deep n-well and the input gate's p-fet drain) while node a stays near 0.16 of it. From 50 ns
the logic holds enb at 0.17 to 0.39 V while vin climbs from 0.60 to 1.14 V, and the input gate's p-fet carries
34 nA at 50 ns, 0.86 µA at 70 ns and 2.0 µA at 80 ns from vin into the bottom plate. Its n-fet carries nothing,
since en stays below 0.41 V. The well follows vin within 17 mV from 90 ns while node a stays at 0.47 to 0.51 V,
and the drain junction reaches 0.675 V at 100 ns, when the logic lifts enb to 0.96 V and the p-fet stops. The well
is then held until clear rises and Mbottom empties it at about 105 ns. So the first path is the input gate's
p-fet, as inferred.

Holding that p-fet off opens a second path, shown by attempts 3 and 5 below. While clear is low, Mbottom is off
and the bottom plate floats, but Mcharge, whose gate floats near 0.3 V, fills the top plate from vddl, and the boost
capacitor carries the floating well up with it. In a 20 µs ramp at ss_cold with the p-fet held off, the top plate
reached 0.71 V and the well 0.67 V at 11.8 µs, against 0.19 V on node a (run fs1_sc). The inner-rail logic takes
over only near 0.95 V of supply at ss_cold, and the phase generator comes out of a slow ramp with p1 near the
supply between 10 and 11.4 µs, so the logic's clear is low through most of the window.

## Attempts 3 to 6

Attempts 3 to 5 were run by hand from the well deck's run folder of run p0_well_sc, with the new devices written
into the extracted netlist, and the slow ramp as the same deck with a 20 µs ramp and steps of at most 5 ns (runs
named fs). They use the well junction without its series resistance (Well junction current from the kit's series
resistance). Figures are the largest forward voltage of any junction of the well at ss_cold, extracted core.

| attempt | change | 100 ns ramp | 20 µs ramp | runs |
|---|---|---|---|---|
| none | | 0.676 V | 0.513 V | j0_sc, js0_sc |
| 3 | Mlift, a p-fet_01v8_lvt of 0.42/20 µm from vdd to enb with its gate at vssh | 0.679 V | 0.474 V | f1_sc, fs1_sc |
| 4 | Mlift and a second such p-fet on clear, Cenb and Cclear returned to vdd (the 20 µs run without the return) | 0.275 V | 0.465 V | f3_sc, fs3_sc |
| 5 | Mlift and Mkeep, an nfet_01v8_lvt of 0.42/2 µm from the bottom plate to vss gated by enb | 0.678 V | 0.403 V | f4_sc, fs4_sc |
| 5 | the same with Cenb returned to vdd | 0.354 V | 0.199 V | f5_sc, fs5_sc |
| 5 | the same with Cclear returned to vdd too | 0.274 V | 0.192 V | f6_sc, fs6_sc |

In attempt 3 Mlift supplies 0.3 nA at 0.6 V of supply and 11 nA at 0.8 V at ss_cold, too little to lift enb and
its 40 fF as fast as a 20 µs ramp, so enb stayed near 0.3 of the supply. Where Mlift did turn the p-fet off, from
10.5 µs, the top plate carried the well up instead. In attempt 4 the pull-up on clear lost to the AND-OR-invert in
the slow ramp, whose p1 input came out high, and clear stayed at 0.2 to 0.37 V. Attempt 5 closes both paths, and
the capacitors to vdd carry enb and clear with a fast ramp, where no DC path of nanoamps can keep up.

Attempt 5 was committed and met the rows at every corner (runs a4_well_*, a4_slow_*), but Mkeep, gated by enb,
conducts while enb falls at each track start and the input gate is already closing. The charge drawn from a 1.2 V
input at a track start at tt rose from 0.103 pC to 0.119 pC (runs k_c and a4_kick_tt, the kick deck run by hand
without Mkeep and with it). Mkeep at 0.42/8 µm read 0.122 pC and at 0.42/0.5 µm 0.139 pC (runs k_f and k_g), so no
length helps, and it was not kept. Without Mkeep the well read 0.273 V on the fast ramp but 0.374 V on the 20 µs
ramp and 0.319 V on a 1 ms ramp (runs n1_well_sc, n1_slow_sc and n1_slow1ms_sc). The keeper is needed only in the
slow ramp.

Attempt 6, which is kept, gates Mkeep with a node of its own, start, that is high only while the supply is low.
Mstart, a copy of Mlift, pulls start toward vddl and Cstart to vdd lifts it with a fast ramp. Mready, an
nfet_01v8_lvt of 0.42/2 µm whose gate is the joint of Rmid's two segments at half the supply, pulls start down once
the supply passes about 1.15 V at ss_cold, 1.05 V at tt and 0.85 V at ff_hot (block deck of Mstart and Mready with
ideal rails), which is after the logic has taken over at each corner, and leaves it under 0.07 V at full supply at
every corner. Mlift and Mstart run from vddl with their gates at vss. With Mlift from vdd and its gate at vssh, its
gate came within 5.4 mV of the 0.3 V floor of the power-up stress row at ss_cold (run a3_powerup_sc), since vssh lags
the ramp; from vddl it keeps 56 mV and the row reads 12.6 mV, set by the phase generator as before (run a4_powerup_sc).
Mready sits between the two long p-fets with taps of its own, away from the bottom plate's track, which took 1.5 fF
of wiring off the bottom plate.

## As mended

The well bench and the slow well bench (20 µs ramp, the first two periods after it) on the extracted core of
commit 6af03db:

| corner | well, 100 ns ramp | run | well_slow, 20 µs ramp | run |
|---|---|---|---|---|
| tt | 0.206 V | a7_well_tt | 0.177 V | a7_slow_tt |
| ss_cold | 0.276 V | a7_well_sc | 0.239 V | a7_slow_sc |
| ff_hot | 0.193 V | a7_well_ff | 0.027 V | a7_slow_ff |

A 1 ms ramp at ss_cold, the slow deck run by hand with a 1 ms ramp and steps of at most 100 ns, read 0.176 V with
attempt 6 (run c5_slow_sc_1ms) and 0.390 V on the core of commit 560604c (run c4_slow_sc_1ms_before). Ramps longer
than 1 ms were not run.

The rows the change touches, on the same core:

| row | tt | ss_cold | ff_hot | runs |
|---|---|---|---|---|
| powerup_stress, mV | 14.2 | 12.6 | 19.6 | a7_powerup_* |
| gate_stress, mV | 47.0 | 31.2 | 57.9 | a7_stress_* |
| edge_charge, pC | 0.104 | 0.107 | 0.108 | a7_kick_* |
| supply_current, µA | 296.5 | | | a7_supply_tt |
| function, mV | 0.235 | | | a7_function_tt |
| thd, dBc | | −77.2 | | a7_thd_sc |

The kick deck on the core of commit 560604c, run by hand with the junction of this change, read 0.1029 pC at tt,
0.1066 pC at ss_cold and 0.1059 pC at ff_hot (runs k_a, k_a_sc and k_a_ff), so the change adds 0.0015, 0.0006 and 0.0020 pC to
edge_charge. At ff_hot 0.0007 pC of that is Mkeep itself and the rest the longer wiring of the bottom plate and
the input (run k_h_ff, the same deck without Mkeep). The kick deck with the kit's
junction and that core stopped at tt on a time step too small (run k_b).

The 20 µm channels of Mlift and Mstart widen the core from 175.7 µm to 234.0 µm. The keeper assumes that the clock
does not run the bootstrap into track before the supply passes the release of start. With a clock already running
during a slow ramp, Mkeep and a closed input gate would join vin to vss through Mkeep's 0.42/2 µm channel until start
falls. That case is in no bench.

## After the merge with the track-start and S2 rework

On the core that also holds the track-start rework (Csteer on the bottom plate) and the lifted S2 gate, the well
bench read 0.338 V at ss_cold (g_well_sc). Saved waveforms of that run show the well rising with the top plate to
about half the supply by 60 ns while start, which the 20 fF of its wiring to vss held to half the supply against
the 18 fF of Cstart, left Mkeep too weak. A stronger Mkeep alone (0.42/2 µm to 2/0.15 µm) gave 0.332 V, while Cstart
at 6 × 6 µm gave 0.279 V and at 8 × 8 µm 0.255 V (hand runs of that deck with the extracted netlist edited). Cstart
is now 8 × 8 µm, which reads 0.254 V on the 100 ns ramp and 0.170 V on the 20 µs ramp at ss_cold on the redrawn
core (h_well_sc). Mkeep keeps its size, so its leakage into the bottom plate in operation is unchanged.
