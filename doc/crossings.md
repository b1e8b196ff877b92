# Crossings of the ranges

The three corners of the configuration pair slow devices with the cold end and the high passives, and fast devices
with the hot end and the low passives. The four crossings below are the other combinations that the specification's
ranges allow. Each is a corner of crossings/ebesh_crossings.toml, which includes signoff/ebesh.toml, and
`make crossings` runs the function, settle, thd, feedthrough, loop, noise, supply, startup, stress and kick benches
at all four, which between them exercise every block. The noise row runs at 105 °C at every crossing, as its row asks. The
trim and power-up benches were not run at the crossings.

| crossing | process, passives | vdd | temp | hazard |
|---|---|---|---|---|
| slow_cold_high | ss, res and cap high | 1.95 V | −40 °C | gate stress of the boosted gate and the kicked phases, largest boost |
| fast_hot_low | ff, res and cap low | 1.6 V | 105 °C | leakage and pedestal in hold, least overdrive of the switches at vcm |
| slow_fast_passives | ss, res and cap low | 1.6 V | −40 °C | RC delays of the phase generator and the bias filters against slow gates |
| fast_slow_passives | ff, res and cap high | 1.95 V | 105 °C | phase margin with a high nulling resistor |

## Schematic, after the repairs

Every cell as a schematic with junction areas and estimated wire loads, on commit 6cfaae2, from
`signoff sim crossings/ebesh_crossings.toml function settle thd feedthrough loop noise supply startup stress
--corner slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives` with the stress bench's window
arguments of the commit after it. Every figure holds its limit. The startup bench, which stopped on a time step too
small at fast_hot_low and fast_slow_passives at first cut, runs at both now that vcm and the reference start after
the supply. The table was written by
`python3 -m ebesh.results ... --corners ... --ran` from that run's values.csv.

| row | limit | unit | slow_cold_high | fast_hot_low | slow_fast_passives | fast_slow_passives | status |
|---|---|---|---|---|---|---|---|
| function | ≤ 2 | mV | 0.08902 | 0.103 | 0.05936 | 0.1106 | met |
| settling | ≤ 0.2 | mV | 0.007791 | 0.0155 | 0.04238 | 0.007736 | met |
| gain_error | reported | % | -0.02599 | -0.04215 | -0.02883 | -0.03813 | reported |
| thd | ≤ -66 | dBc | -92.1 | -82.96 | -79.87 | -91.58 | met |
| feedthrough | ≤ -72 | dB | -152.2 | -142.3 | -155.6 | -147.6 | met |
| noise | ≤ 120 | uV | 88.15 | 101.1 | 101.7 | 88.12 | met |
| phase_margin | ≥ 60 | deg | 84.87 | 66.69 | 71.09 | 76.27 | met |
| supply_current | ≤ 400 | uA | 290.4 | 286.2 | 275.1 | 298.8 | met |
| startup | ≤ 5 | us | 2.097 | 1.097 | 1.597 | 2.097 | met |
| gate_stress | ≥ 0 | mV | 64.03 | 52.65 | 47.68 | 67.14 | met |
| park_margin | ≥ 45 | deg | 83.09 | 60.93 | 54 | 73.54 | met |
| loop_operating_point | ≤ 10 | mV | 0.2226 | 1.164 | 0.2371 | 1.158 | met |
| noise_operating_point | ≤ 10 | mV | 0.9695 | 1.039 | 0.9644 | 1.039 | met |

## Extracted core

The same command on commit f8e924f, where the core is its extraction and the other blocks are schematics.

| row | limit | unit | slow_cold_high | fast_hot_low | slow_fast_passives | fast_slow_passives | status |
|---|---|---|---|---|---|---|---|
| function | ≤ 2 | mV | 0.2577 | 0.3258 | 0.2752 | 0.2724 | met |
| settling | ≤ 0.2 | mV | 0.03311 | 0.04442 | 0.03115 | 0.02301 | met |
| gain_error | reported | % | -0.06872 | -0.09872 | -0.08238 | -0.07953 | reported (schematic) |
| thd | ≤ -66 | dBc | -83.25 | -71.67 | -66.67 | -85.13 | met |
| feedthrough | ≤ -72 | dB | -103 | -103.5 | -102.9 | -110.3 | met |
| noise | ≤ 120 | uV | 87.28 | 99.62 | 100.4 | 87.23 | met |
| phase_margin | ≥ 60 | deg | 84.82 | 66.48 | 70.32 | 76.2 | met |
| supply_current | ≤ 400 | uA | 291 | 286.7 | 275.8 | 299.4 | met |
| startup | ≤ 5 | us | 2.097 | 1.597 | 1.597 | 2.097 | met |
| gate_stress | ≥ 0 | mV | 26.58 | 42.17 | -2.018 | 57.72 | missed |
| startup_low_supply | ≤ 5 | us | 2.097 | 1.597 | 1.597 | 2.097 | met |
| park_margin | ≥ 45 | deg | 83.09 | 60.92 | 53.99 | 73.53 | met |
| loop_operating_point | ≤ 10 | mV | 0.2626 | 0.8038 | 0.2771 | 0.7978 | met |
| noise_operating_point | ≤ 10 | mV | 0.6093 | 0.6786 | 0.6042 | 0.6785 | met |

The stress bench missed at slow_fast_passives, at Mbottom of the bootstrap, whose gate node clear was kicked over
the supply by the control lines drawn beside it. The same run at ss_cold gave −7.2 mV, so the corner row caught it
as well. A 4 × 4 µm capacitor on clear (in place of 2 × 2 µm) mended it, and the stress bench rerun with it gave
32.7 mV at ss_cold, 28.0 mV at slow_fast_passives and 48.8 mV at slow_cold_high, with Mlaten the worst device
(extracted core, doc/failures/core_clear_kick.md). The other benches were not rerun after that change, which moves
only the bootstrap's control edges. The case is kept as the gate_stress row at ss_cold, and the crossing itself is
recorded here, since no corner of the configuration pairs slow devices with low passives.

The extracted core costs THD at the slow corners: at slow_fast_passives it is −66.7 dBc against −79.9 dBc on the
schematic, the least margin of any crossing (0.7 dB), and at ss_cold −70.1 dBc against −78.7 dBc, both with HD2
dominant. The lowest other margins are the park loop at slow_fast_passives (54.0° against 45°) and noise at
fast_hot_low and slow_fast_passives (about 100 µV against 120 µV, an estimate from .noise and kT/C).

## Extracted core after the input switch rework

The function, thd, stress and kick benches at the four crossings on the circuit of commit 2da6514 (S1 in an isolated
p-well with its body on the bottom plate, the input transmission gate in a break-before-make pair with clear, gate
and top drawn short), with `signoff sim crossings/ebesh_crossings.toml function thd stress kick --corner
slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives -j 4`, the core extracted and the other blocks as
schematics. The table was written by `python3 -m ebesh.results ... --ran --netlist "extracted core"` from that
run's values.csv. The other benches were not rerun on this circuit.

| row | limit | unit | slow_cold_high | fast_hot_low | slow_fast_passives | fast_slow_passives | status |
|---|---|---|---|---|---|---|---|
| function | ≤ 2 | mV | 0.2233 | 0.3053 | 0.2675 | 0.2634 | met (extracted core) |
| thd | ≤ -66 | dBc | -88.69 | -88.23 | -80.18 | -89.11 | met (extracted core) |
| gate_stress | ≥ 0 | mV | 48.54 | 42.9 | 28.45 | 58.28 | met (extracted core) |
| edge_charge | ≤ 0.1 | pC | 0.09765 | 0.08998 | 0.08822 | 0.1069 | missed (extracted core) |

THD now holds the −76 dBc design target at every crossing, with the least margin at slow_fast_passives (−80.2 dBc,
against −66.7 dBc before the rework). The gate stress at slow_fast_passives is 28.4 mV, at Mrest of the bootstrap at
a hold start, short of the 30 mV design target by 1.6 mV (it was 28.0 mV before). The kick bench draws 0.107 pC at
fast_slow_passives at a track start with a 1.2 V input, over the 0.1 pC of the edge_charge row, which holds at the
three corners of the configuration. That crossing pairs the highest supply, which sets the charge that lifts the
bottom plate to vin, with high capacitors, so the same charge is larger there. Both misses are recorded here and not
mended, since no corner of the configuration can express those crossings as a row.

## Extracted core after the S2 and power-up rework

The kick, thd and stress benches at the two crossings that missed a design target above, on the circuit of commit
63a2719 (S2 on a lifted gate, the well junction simulated beside the core, Csteer on the bottom plate, the power-up
hold of S1's well), with `signoff sim crossings/ebesh_crossings.toml kick thd stress --corner
fast_slow_passives,slow_fast_passives`, the core extracted and the other blocks as schematics. The figures are those
that the run printed. The other crossings and benches were not rerun on this circuit.

| row | limit | unit | slow_fast_passives | fast_slow_passives | status |
|---|---|---|---|---|---|
| thd | ≤ -66 | dBc | -86.51 | -88.31 | met (extracted core) |
| gate_stress | ≥ 0 | mV | 30.28 | 58.95 | met (extracted core) |
| edge_charge | ≤ 0.1 | pC | 0.0765 | 0.0809 | met (extracted core) |

The charge of a track start at fast_slow_passives fell from 0.107 pC to 0.081 pC with the well junction now in the
simulation, and the gate stress at slow_fast_passives reaches the 30 mV design target (30.3 mV). THD at
slow_fast_passives is −86.5 dBc against −80.2 dBc before the S2 rework.

The thd bench was then run at the other two crossings on commit 5e8670e, whose circuit is that of 63a2719, with
`signoff sim crossings/ebesh_crossings.toml thd --corner slow_cold_high,fast_hot_low`: −90.2 dBc at slow_cold_high
and −87.0 dBc at fast_hot_low, with HD2 dominant. THD therefore holds the −76 dBc design target at all four
crossings, with the least margin at slow_fast_passives.
