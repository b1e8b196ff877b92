# THD at ss_cold short of the design target

The input switch rework aimed at −80 dBc at every corner on the extracted core. tt and ff_hot reached −95.1 and
−97.1 dBc, but ss_cold stayed near −77.5 dBc with HD2 dominant (thd bench, extracted core). Five attempts were
recorded, each a thd run at ss_cold:

| attempt | change | THD, dBc | run |
|---|---|---|---|
| 1 | S1 in an isolated p-well with its body on the bottom plate, input gate off the boosted node, gate and top drawn as short bars (from −70.0 dBc) | −77.7 | a1_thd_sc |
| 2 | hold-start sequence three stages deep, so S1 is off before S4 closes at ss_cold | −77.6 | b4_thd_sc |
| 3 | boost capacitor 14.5 × 14.5 µm and S1 14 µm wide, on top of attempt 2 | −77.6 | e3_thd_sc |
| 4 | S2 66 µm on its plain gate, S5 15.4 µm, from the final sizes of attempt 3 | −86.8 | p1_thd_sc |
| 5 | S2 10 µm on a gate lifted above vdd, S5 3.85 µm, from the final sizes of attempt 3 | −87.0 | s2b_thd |

The final sizes, with the wider input gate, gave −77.3 dBc (e4_thd_sc). On the schematic, with no drawn wiring, the
reworked core gave −81.0 dBc at ss_cold (a0_thd_sc), the larger boost capacitor and S1 −80.9 dBc (e1_thd_sc), and
op-amp bias filters ten times faster −81.3 dBc (e2_thd_sc). The model, whose track time constant and pedestal come
from the extracted sampling network at five levels, gave −80.1 dBc for attempt 1 (a1_mt_sc), and the final sizes
give a Ron swing of 29 Ω over the input range at ss_cold (e4_ms_sc). The held error of the thd record is close to a
quadratic of the sampled level, about 0.1 mV at ±0.4 V, while the function bench's slow staircase bows by only about
0.03 mV, so the error is not static and not the op-amp's DC gain, which is within 2 µV of linear over 0.4 to 1.2 V
at ss_cold (hold state with the 10 MΩ DC path). Its source was not found in the first three attempts. The
specification's −66 dBc was met with 11 dB to spare.

## Cause

S2 carries the tracking current Cs·dvin/dt from vcm to x, and its resistance rises with that current. Its body is at
vss while its source sits at vcm, so the body effect leaves it about 0.1 V of overdrive at ss_cold. The error goes
with the square of the input's slope and not with its level, which is why the staircase never showed it. The plate
voltage was fitted against the input's slope over the track phases of the thd record at ss_cold, each track phase
without its first 60 ns after p1e rises and its last 2 ns (`python3 -m ebesh.slope` on a rerun of the thd deck that
saves x and p1e):

x − vcm = 1.40·10⁻⁹ s · (dvin/dt) + 2.0·10⁻¹⁷ s²/V · (dvin/dt)²

The linear term is 930 Ω with Cs at 1.5 pF. The square term is 0.12 mV at the tone's peak slope of 2.47 V/µs, and
since (dv/dt)² = A²ω²(1 + cos 2ωt)/2 it predicts HD2 at −76.4 dBc, against −77.4 dBc on the bench (run base_thd_sc,
extracted core of commit 15bd549). The same fit on S1's side had a square part of 0.007 mV (architecture, "As
reworked, and what is left", section 1). Diagnosis runs at ss_cold, thd deck, one run each:

| change | THD, dBc | HD2, dBc | run |
|---|---|---|---|
| none, extracted core | −77.3 | −77.4 | base_thd_sc |
| source resistance 100 Ω in place of 1 kΩ | −78.4 | −78.5 | architecture, "As reworked, and what is left", section 1 |
| S2 three times wider (66 µm in 12 fingers), extracted core | −86.5 | −88.3 | the same |
| the three cells as schematics, S2 22 µm | −79.9 | −80.2 | the same |
| the same, S2 66 µm | −86.5 | −90.1 | the same |
| S2 10 µm and S5 3.85 µm, gate driven by an ideal source to vcm + 0.85·vdd, extracted core | −86.5 | −89.2 | bi_thd_sc |

The ideal lifted gate put S2 at 112 Ω in the fit, with a square part of 0.1 µV.

## Fix

The budget is S2's on-resistance at vcm at ss_cold of at most 350 Ω. For a given on-resistance the channel charge is
fixed, and what differs between ways to reach it is how far the pedestal moves between corners. A plain S2 of 66 µm
(attempt 4) met the THD target, but its pedestal could not be balanced by S5 over the corners within the trim's
reach (S2 widened on a plain gate). S2 is now 10 µm on a gate lifted above vdd. The phase generator drives p1e from
a 14 × 14 µm boost capacitor that charges to vddl in hold and whose bottom plate is lifted to vcm in track, so S2
sees close to vddl from gate to source at every corner, and S5 is 3.85 µm (S2's lifted gate drove its bottom plate
past the rails). p1e reaches 2.09, 2.20 and 2.25 V at ss_cold, tt and ff_hot (phases deck with the lift's nodes
saved, s2b_phases), which is 0.3 V or more inside the supply across S2. The phase generator now takes vcm as a port.

The same fit on the final design at ss_cold gives x − vcm = 1.84·10⁻¹⁰ s · (dvin/dt) + 6·10⁻²⁰ s²/V · (dvin/dt)², so
S2 is at 123 Ω and its square part is 0.4 µV at the peak slope (s2b_thd, rerun with the plate saved). THD on the
extracted core:

| corner | THD, dBc | HD2, dBc | HD3, dBc | run |
|---|---|---|---|---|
| tt | −89.0 | −89.5 | −103.7 | s2b_thd |
| ss_cold | −87.0 | −88.2 | −99.3 | s2b_thd |
| ff_hot | −89.3 | −89.9 | −98.8 | s2b_thd |

The held offset moves by −0.09 and −0.06 mV from tt to ss_cold and ff_hot (function bench, s2b_function), the
trimmed offset of 30 mismatch samples is at most 0.33, 0.43 and 0.48 mV at tt, ss_cold and ff_hot (trim bench,
s2b_trim), and the gate stress at ss_cold is again set by the input bootstrap, 30.3 mV (s2b_stress). The crossings
were not rerun. The ron_swing row moved past its limit at ss_cold with the faster track (Ron swing read with a
faster track).
