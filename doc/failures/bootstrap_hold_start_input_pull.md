# Input pulled down at each hold start

This note records the fault and three attempts that left the bootstrap unchanged. The fault is now mended by an
input transmission gate driven from the logic (Mended, at the end).

The bottom plate of the boost capacitor is cleared to vss as soon as track ends, through the NAND of p1 and late,
while the gate of S1 is discharged only after late has fallen, through the NOR of the same two. For about 1.5 ns at
each hold start Minput and Mbottom are both on and join vin to vss. With a 1.2 V input the pin fell to 0.38 V
through the 1 kΩ source, a pulse of about 0.8 mA, and a followed it through S1. S2 has already opened, so the charge
on x is kept and the held value is not affected, but x follows a down by the same amount. Without the plate
capacitor on x it reached −9 mV at tt, −2 mV at ff_hot and +72 mV at ss_cold, short of forward-biasing the junctions
of S2 and S5 (function bench, schematic). The pulse is still open.

The dip was read from the function deck run with a 20 ps step and the bootstrap nodes saved. It is the drop of vin
in the 30 ns after the hold start, at the 1.2 V and 0.4 V levels of the staircase. Each probe run sits beside the
function run whose deck it copies.

| netlist | dip at 1.2 V | dip at 0.4 V | runs in build/pull |
|---|---|---|---|
| schematic, tt | 824 mV (to 0.376 V) | 292 mV | a0, p0 |
| extracted core, tt | 755 mV (to 0.445 V) | 279 mV | b_fn, pb |

## Reversing the order at hold start

Discharging the gate first removes the pulse. The top plate does not rise more than vdd above the gate of Mcharge in
that order, because Mtop is still on when the discharge starts. The top plate follows the gate down until it is a
threshold above vddl, Mcharge then holds it at vddl, and the bottom plate floats down with it once Minput is off,
until Mbottom clears it. What is left of the dip is the charge that the top plate gives up while Minput still
conducts. The track start must stay as it is, with the bottom plate held at vss until the gate has its charge.

Three versions were tried. In each, discharge follows p1 alone and clear follows late alone, and late falls late
enough at hold start that the gate is below vin plus a threshold before clear reaches one. The times in the table
are those at which the gate falls below vin + 0.5 V and clear rises above 0.5 V, from the fall of p1 at the 1.2 V
level.

| attempt | change | dip at 1.2 V / 0.4 V, tt | gate low, clear high | gate stress margin | outcome |
|---|---|---|---|---|---|
| 1 | both gates become inverters (four MOS fewer), Mlaten L = 1 µm | 76 / 71 mV schematic | 0.94, 1.54 ns schematic | 59.2, 49.2, 66.0 mV schematic | not drawn further |
| 2 | the eight MOS of the gates kept and rewired, Mlaten L = 1 µm | 76 / 71 mV schematic, 46 / 59 mV extracted | 0.96, 1.57 ns schematic, 1.65, 3.07 ns extracted | 59.2, 50.3, 65.9 mV schematic, 31.8, −0.9, 61.5 mV extracted | misses gate stress at ss_cold |
| 3 | as 2 with Mlaten L = 0.15 µm, Clate 8 × 8 µm, Mlatep W = 2.1 µm | 73 / 68 mV schematic, 39 / 52 mV extracted | 0.96, 2.07 ns schematic, 1.61, 2.90 ns extracted | 59.2, 50.3 mV schematic (tt, ss_cold), 52.4, 17.4, 61.7 mV extracted | misses THD at slow_fast_passives |

The stress margins are given at tt, ss_cold and ff_hot. None of the three was kept, and the bootstrap is unchanged.

Attempt 1 passed DRC and LVS when drawn, but the planted layout fault of the core's configuration is a patch of the
transistor row that names the former devices, and it no longer applied. Attempt 2 kept those devices under their
names: the clear NAND became two series nfets and two parallel pfets on late, and the discharge NOR two series 0.84
µm nfets and two parallel 0.42 µm pfets on p1. The function row read 0.061 and 0.059 mV at tt on the schematic
(build/pull/a1, build/pull/a2), settling 0.061 mV (build/pull/a2se), and the core's configuration ended SIGNOFF PASS
with a coupling of 0.033 fF at ss_cold (build/pull/core).

On the extracted core, attempt 2 missed the gate stress row at ss_cold by 0.9 mV, at Mclearpa and Mclearpb 12.6 ns
after a track start (build/pull/e_sc). Most likely the charge of the 1 µm channel of Mlaten went into late when p1b
fell. Late went to −64 mV, and Mclearpa and Mclearpb saw vddl − late = 1.60 V on the 1.6 V supply (the stress deck
rerun with the bootstrap nodes saved, build/pull/sc). The margin was 31.8 mV at tt and 61.5 mV at ff_hot
(build/pull/e_st, build/pull/e_sf).

Attempt 3 took the delay from a larger Clate instead, and it met every row that was run on the extracted core at tt
(function 0.247 mV, settling 0.058 mV, THD −78.3 dBc, gate stress 52.4 mV at Mlaten), as well as function and gate
stress at ss_cold (0.264 mV, 17.4 mV at Mbottom) and at ff_hot (0.338 mV, 61.7 mV at Mlaten). The runs are
build/pull/e3_fn, e3_se, e3_thd, e3_st, e3_fc, e3_sc, e3_ff and e3_sf. At ss_cold the dip was 22 mV at both levels
(extracted, build/pull/pe3c). However, the wider Mlatep also made late rise faster at track start, so clear fell 2.8
ns after p1 on the extracted core against 3.3 ns with attempt 2. The bottom plate was released before the gate had
its charge, and the top plate, lifted by vin, most likely lost charge through Mcharge. The gate in track at tt fell
from 2.435 V to 2.374 V with a 1.2 V input (extracted, build/pull/pb and pe3). THD at ss_cold fell from −70.0 dBc
with the unchanged bootstrap (build/pull/b_thdc) to −66.3 dBc (build/pull/e3_thdc), and at the crossing
slow_fast_passives it was −61.7 dBc (build/pull/e3_thdx) against the −66 dBc limit.

Attempt 2 kept the boost in track (2.434 V, extracted, build/pull/pe) and failed only on the charge of the long
Mlaten. A version that delays the fall of late without a long channel on late and leaves the rise of late at track
start as it is, for example a stack of minimum nfets for Mlaten, is the next step. A stack changes the transistor
row, so the patch of the planted layout fault must be remade with it.

## Mended

Minput is gone. An lvt transmission gate (Minputn and Minputp) joins the bottom plate to vin, driven from the logic
on the inner rails, and its enable en and clear are a break-before-make pair of NOR gates, so vin never sees Mbottom.
The kick bench measures the charge drawn from the 1 kΩ source in the 30 ns after each clock edge with DC inputs of
0.4, 0.8 and 1.2 V. Before the change it read 2.02 pC at tt, 3.48 pC at ss_cold and 1.43 pC at ff_hot, all at a hold
start and 1.2 V, and up to 0.56 pC at a track start (kick bench on the extracted core of commit ac25b75). The hold
start now draws at most about 0.04 pC, the channel charge of S1 and of the gate itself, and the track start about
0.09 pC at 1.2 V, most of it the charge that lifts the bottom plate and its parasitics to vin. The figures at each
corner are in the datasheet. The slow hold-start sequence of the first version of this change is described in
S1 still on when S4 closed at the slow corner.
