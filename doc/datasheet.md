# EBESH track-and-hold

EBESH is a bootstrapped flip-around track-and-hold hard macro for SKY130. It samples an input of 0.4 to 1.2 V at
2 MS/s onto a 1.5 pF MIM capacitor with 12-bit settling and holds it for the 4 pF DAC of a SAR ADC. It runs from a
1.6 to 1.95 V supply over −40 to 105 °C. The op-amp is not auto-zeroed, and its offset is cancelled by a signed 5-bit
current trim in its first stage, which is set once in production by the trim procedure given below.

The input switch S1 is a constant-overdrive bootstrapped NMOS in an isolated p-well, whose body follows vin in track,
so neither the input level nor the body effect moves its on-resistance much. Sampling is bottom-plate, so the sampling
instant is set by S2, which switches at vcm, and the charge and turn-off time of S1 never reach the held value. In
hold the sampling capacitor Cs is flipped across a two-stage Miller op-amp, which gives a gain of one without a
capacitor ratio and a feedback factor near one.

## Block diagram

```
                    track: S1, S2, S3 closed          hold: S4, S5 closed

 vin ──[S1 bootstrapped]── a ──┬──────────────[S4 TG]──────────────┐
                               │                                   │
                           Cs 1.5 pF                               │
                               │                                   │
          vcm ──[S2, p1e]───── x ──[S5]── inn ──(−)╲               │
                                                    op-amp ────────┴── vout ── 4 pF SAR DAC
                                          vcm ──(+)╱               │
                                  inn ──[S3]───────────────────────┘

 clk ─────────── ebesh_clkgen ── p1 p1b p1e p2 p2b
 trim0..trim4 ── ebesh_trimdac ── first stage of the op-amp
 ibias 10 µA ─── ebesh_bias ── vbn, vbt
```

| block | contents |
|---|---|
| ebesh_clkgen | non-overlapping phases p1, p1e (early) and p2 with their complements, generated from clk |
| ebesh_bootsw | S1 in its isolated p-well, the boost capacitor, the input transmission gate and the control logic |
| ebesh_switches | S2, S3, S4 and S5 |
| ebesh_capsamp | Cs of eight cap_mim_m3_1 units in a ring of dummies, x on the top plate |
| ebesh_opamp | two-stage Miller op-amp with an lvt input pair in weak inversion and a res_high_po nulling resistor |
| ebesh_trimdac | sign-magnitude current DAC into the first-stage loads, its unit taken from a replica of the input pair |
| ebesh_bias | mirror tree from the 10 µA reference |

ebesh_bootsw, ebesh_switches and ebesh_capsamp are drawn as one cell, ebesh_core. The other blocks are schematics.

## Operation

| switch | between | closed | device |
|---|---|---|---|
| S1 | vin and a | track (p1) | bootstrapped nfet_01v8 in an isolated p-well |
| S2 | x and vcm | track, opens first (p1e) | nfet_01v8_lvt, gate lifted to about vcm + 0.88·vddl in track |
| S3 | vout and inn | track (p1) | nfet_01v8_lvt |
| S4 | a and vout | hold (p2, p2b) | transmission gate of lvt devices |
| S5 | x and inn | hold (p2) | nfet_01v8_lvt |

clk high is track. In track, S1 drives the input plate a to vin while S2 holds the op-amp plate x at vcm. S3 parks
the op-amp as a follower of vcm, so vout rests at vcm plus the op-amp offset and every hold starts from there.
When clk falls, p1e falls first and S2 opens, which fixes the charge on x. That moment is the sampling instant. S1
and S3 open after it. After the non-overlap gap, S5 joins x to inn and S4 joins a to vout, and the loop drives vout
until x returns to vcm. vout then equals the sampled input plus the trimmed offset. When clk rises, S4 and S5 open,
and p1e closes S2 before p1 turns S1 on, so x never follows a at track start.

vout carries the held sample only in hold and is valid at the end of it. The testbenches read it 3 to 5 ns before
clk rises. In track, vout rests near vcm.

### Input switch

S1 is an nfet_01v8 of 10 µm by 0.15 µm, alone in an isolated p-well on deep n-well. The deep n-well and its n-well
ring are tied to vdd, and the well's tap is the bottom plate of the boost capacitor, a 10.5 × 10.5 µm MIM. The
bottom plate is at vin in track and at vss in hold, so the body of S1 follows its source in track and its threshold
does not move with the input level.

In hold, Mbottom holds the bottom plate at vss while Mcharge charges the top plate to vddl, and the gate of S1 is held
at vssh through Mguard, Moff and Mrest. At track start the gate takes its charge from the top plate through Mtop while
Mbottom still holds the bottom plate. The delay of late (Clate) keeps Mbottom on until the gate has its charge even at
ss_cold. clear then falls, and only after it en rises and enb falls, so the input transmission gate (Minputn and
Minputp) joins the bottom plate to vin, and the boost capacitor lifts the gate to nearly vddl above vin.

At hold start en falls first and opens the input gate. clear, the AND-OR-invert of p1, late and en, then rises and
turns on Mbottom and the gate's discharge path together. Mbottom (6 µm) is far stronger than the stack of Mguard,
Moff and Mrest, so the bottom plate reaches vss before the gate falls. en and clear are a break-before-make pair of
NOR gates, and the input gate is driven from the logic rather than from the boosted gate, so vin never sees a path
to vss.

The control logic runs between the inner rails vddl and vssh, made by res_high_po dividers about 65 mV inside the
supply at 1.8 V. The drivers of the input gate run there too, because rail-to-rail drivers were kicked past the
supply by their own input edges. The input gate's devices are lvt, so it conducts over the whole input range with
the 65 mV lost at each rail. In the drawn core the boosted gate and the top plate run on short met2 bars under the
boost capacitor's bottom plate and reach only S1, Mfollow, Mguard, Mtop and Mcharge. Capacitance from either to a
net that stays put in track takes part of the boost charge and makes the overdrive fall as vin rises, so it is kept
small. The charge that the macro draws from its source at each clock edge is given in Input charge.

S2 carries the tracking current Cs·dvin/dt in track. On a gate at vdd, with its source at vcm and its body at vss,
it had about 0.1 V of overdrive at ss_cold, and its resistance, rising with that current, set the second harmonic
there. The phase generator now lifts p1e: a 14 × 14 µm MIM charges to vddl in hold, and in track its bottom plate
is switched to vcm while its top plate drives p1e, which reaches about 2.1 V at ss_cold and 2.25 V at ff_hot and
rests at vss in hold. S2 (10 µm) is then about 123 Ω at ss_cold, and S5 (3.85 µm) balances its charge so that the
pedestal moves less than 0.1 mV between corners.

While the supply ramps, the inner-rail logic is not up and drives neither the input gate nor Mbottom. Mlift, a
0.42/20 µm lvt p-fet from vddl, and Cenb to vdd hold the input gate's p-fet off, and Mkeep holds the bottom plate at
vss while the start node is high. Mstart and Cstart hold start high until half the supply, from the joint of Rmid,
turns Mready on, which is after the logic is up at every corner. Without them the well of S1 followed vin while node
a stayed low, and its junction to a was forward-biased by 0.67 V at ss_cold.

Magic extracts no well junctions, so the junction of S1's p-well to its deep n-well (14.72 µm² and 15.62 µm of
edge, about 11.6 fF at zero bias) is added beside the extracted core in every simulation, through the core's port
well. It uses the kit's pw2dn card without its series resistance, whose internal node put solver noise on the
bottom plate.

### Phase timing

The table gives the phase edges of the macro as built, measured at half the supply by the phases bench in one
transient of the whole macro at each corner, with clk from a source with 1 ns edges through 50 Ω. The edges are
those of the fifth period, after four periods in which the inner rails of the phase generator settle, and the step
is held to 20 ps or less from 1 ns before each clock edge to 20 ns after it. The least of the two gaps is the row
phase_gap, which must be at least 1 ns. `make datasheet` writes the table from the bench's figures in the run
folder of `make signoff`. The present figures come from the phases bench in the CI run of commit 63a2719 on
2026-12-24 (`.ci/run` in a fresh clone, extracted core).

| interval | tt, ns | ss_cold, ns | ff_hot, ns |
|---|---|---|---|
| clk falls to p1e falls (sampling instant) | 1.84 | 3.50 | 1.25 |
| p1e falls to p1 falls | 1.54 | 3.23 | 0.94 |
| p1 falls to p2 rises (gap) | 4.54 | 8.72 | 2.87 |
| clk rises to p2 falls | 1.63 | 3.06 | 1.11 |
| p2 falls to p1e rises (gap) | 3.68 | 6.72 | 2.42 |
| p1e rises to p1 rises | 0.56 | 1.10 | 0.39 |
| p1 high (track) | 247.50 | 245.85 | 248.25 |
| p2 high (hold) | 243.72 | 237.60 | 246.06 |

The gaps come from res_high_po and MIM delays, and p1 falls after p1e through a delay of the same kind. The phase
logic runs between inner rails a little inside the supply, made by res_high_po dividers. The drivers of p1, p1b and p2b
swing from rail to rail, p2 rests at the inner low rail, and p1e swings from vss to about vcm + 0.88·vddl.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vin | input | 0.4 to 1.2 V | analog input, driven through 1 kΩ |
| vout | output | 0.4 to 1.2 V | held sample, valid at the end of hold, drives 4 pF |
| vcm | input | 0.8 V | common-mode reference, feeds S2, the op-amp's non-inverting input and the divider of the trim DAC |
| clk | input | 2 MHz, 50 % duty | sample clock, high is track |
| ibias | input | 10 µA | reference current into a diode-connected NMOS |
| trim0 to trim4 | input | vss or vdd | offset code in sign-magnitude, trim3 to trim0 the magnitude and trim4 the sign (high is negative) |
| vdd | supply | 1.6 to 1.95 V | |
| vss | ground | | |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.6 | 1.8 | 1.95 | V |
| temperature | −40 | 27 | 105 | °C |
| common-mode reference vcm | | 0.8 | | V |
| reference current ibias | | 10 | | µA |
| input range | 0.4 | | 1.2 | V |
| source impedance at vin | | 1 | | kΩ |
| load at vout | | 4 | | pF |
| clock frequency | | 2 | | MHz |

The macro is simulated at three corners, and the trim bench draws 30 fixed-seed mismatch samples at each of them.

| corner | devices | resistors and capacitors | vdd | temperature |
|---|---|---|---|---|
| tt | typical | typical | 1.8 V | 27 °C |
| ss_cold | slow | high | 1.6 V | −40 °C |
| ff_hot | fast | low | 1.95 V | 105 °C |

## Electrical characteristics

The table gives the worst figure of each row at each corner in the CI run of commit 63a2719 on 2026-12-24 (`.ci/run`
in a fresh clone), written by `make results` from that run's folder. A reported row gives the range over its runs, and
the trim rows are the worst of 30 fixed-seed mismatch samples at each corner. "Extracted core" means the Magic
extraction of ebesh_core with coupling capacitance and the junction of S1's isolated p-well added beside it,
simulated together with the schematics of the phase generator, op-amp, trim DAC and bias, which carry junction areas
and estimated wire loads. Every analog bench of the run simulates it. The model rows use parameters fitted in the
same run at the same corner, and model_agreement compares the model with the extracted core. The rows from
startup_low_supply down are the project's own. Every row held its limit, and the core's own configuration (DRC, LVS
and the coupling row) ended SIGNOFF PASS.

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_tt | ≤ 2 | mV | 0.2778 |  |  | met (extracted core) |
| function | ≤ 2 | mV | 0.2778 | 0.2679 | 0.3463 | met (extracted core) |
| settling | ≤ 0.2 | mV | 0.04394 | 0.01353 | 0.04268 | met (extracted core) |
| gain_error | reported | % | -0.08235 | -0.0769 | -0.1005 | reported (extracted core) |
| thd | ≤ -66 | dBc | -88.36 | -86.71 | -88.73 | met (extracted core) |
| feedthrough | ≤ -72 | dB |  |  | -109.6 | met (extracted core) |
| offset | ≤ 3 | mV | 0.286 | 0.4226 | 0.4937 | met (extracted core) |
| offset_untrimmed | reported | mV | 0.5145 to 4.993 | 0.296 to 4.897 | 0.489 to 4.955 | reported (extracted core) |
| trim_step | ≤ 0.8 | mV | 0.7019 |  |  | met (extracted core) |
| trim_step_corners | ≤ 0.8 | mV | 0.7019 | 0.689 | 0.7295 | stretch, met (extracted core) |
| trim_span | reported | mV | 8.591 to 10.18 | 8.267 to 9.971 | 8.987 to 10.52 | reported (extracted core) |
| noise | ≤ 120 | uV | 98.63 | 94.35 | 105.6 | met (extracted core) |
| phase_margin | ≥ 60 | deg | 74.02 | 77.48 | 67.63 | met (extracted core) |
| supply_current | ≤ 400 | uA | 296.8 |  |  | met (extracted core) |
| startup | ≤ 5 | us | 1.597 | 2.097 | 1.597 | met (extracted core) |
| gate_stress | ≥ 0 | mV | 47.44 | 31.88 | 58.18 | met (extracted core) |
| model_agreement | ≤ 0.05 | mV | 0.002433 | 0.003961 | 0.01217 | met (model and extracted core) |
| thd_model | ≤ -72 | dBc | -86.7 | -80.32 | -86.09 | stretch, met (model) |
| logic_failures | ≤ 0 |  | 0 |  |  | met (Icarus) |
| logic_unknowns | ≤ 0 |  | 0 |  |  | met (Icarus) |
| flow_setup_slow | ≥ 0 | ns | 4.159 |  |  | met (OpenROAD flow) |
| flow_setup_fast | ≥ 0 | ns | 4.85 |  |  | met (OpenROAD flow) |
| flow_hold_slow | ≥ 0 | ns | 0.723 |  |  | met (OpenROAD flow) |
| flow_hold_fast | ≥ 0 | ns | 0.217 |  |  | met (OpenROAD flow) |
| flow_violations | ≤ 0 |  | 0 |  |  | met (OpenROAD flow) |
| startup_low_supply | ≤ 5 | us |  |  | 1.597 | met (extracted core) |
| powerup_stress | ≥ 0 | mV | 18.37 | 16.34 | 24.23 | met (extracted core) |
| park_margin | ≥ 45 | deg | 70.91 | 66.74 | 63.23 | met (extracted core) |
| loop_operating_point | ≤ 10 | mV | 0.2209 | 0.2451 | 0.5748 | met (extracted core) |
| noise_operating_point | ≤ 10 | mV | 0.3786 | 0.3785 | 0.3786 | met (extracted core) |
| model_settling | ≤ 0.2 | mV | 0.04638 | 0.009573 | 0.05485 | met (model and extracted core) |
| edge_charge | ≤ 0.1 | pC | 0.07456 | 0.07459 | 0.08067 | met (extracted core) |
| ron_swing | ≤ 30 | ohm | 13.55 | 28.2 | 14.96 | met (model and extracted core) |
| thd_target | ≤ -80 | dBc | -88.36 | -86.71 | -88.73 | met (extracted core) |
| phase_gap | ≥ 1 | ns | 3.677 | 6.72 | 2.425 | met (extracted core) |
| junction_forward | ≤ 0.3 | V | 0.2205 | 0.2543 | 0.2484 | met (extracted core) |
| junction_forward_slow | ≤ 0.3 | V | 0.1611 | 0.1703 | 0.02773 | met (extracted core) |

The settling, model_agreement and model_settling figures are of one step, which rises from 0.4 to 1.2 V. The
settle bench runs no falling step, and neither does the model_settle bench.

The noise row is an estimate from .noise and kT/C, taken at the worst of trim codes 0, +15 and −15 (see Noise). THD is
−88.4, −86.7 and −88.7 dBc at tt, ss_cold and ff_hot, with HD2 dominant (−89.0, −87.8 and −89.1 dBc), and the
project row thd_target holds it to −80 dBc at every corner. The model's THD on its 1024-point record is given beside
the transistors' in the table below (thd and model_thd benches, same run).

| corner | transistors, dBc | model, dBc | model less transistors, dB |
|---|---|---|---|
| tt | −88.4 | −86.7 | 1.7 |
| ss_cold | −86.7 | −80.3 | 6.4 |
| ff_hot | −88.7 | −86.1 | 2.6 |

At ss_cold the model reads worse than the transistors. Its track time constant is a table over five input levels,
and a bump of the fitted on-resistance near vcm, from the input gate's slower tail there, gives it HD3. The term in
the square of the input slope, which S2 set before its rework, is 0.4 µV at the tone's peak slope in a fit of the
plate against dvin/dt at ss_cold, so it was not added to the model.

![held spectrum at the worst corner](datasheet/held_spectrum_worst.png)

The spectrum of the 64 held samples of the 0.8 Vpp tone at 968.75 kHz, at the corner with the highest THD (thd bench,
extracted core, same run as the table).

![phase margin of the hold loop](datasheet/phase_margin_levels.png)

The phase margin of the hold loop with the 4 pF load at each held level from 0.4 to 1.2 V (loop bench, extracted
core, same run as the table).

### Input charge

The kick bench runs three copies of the macro from one 2 MHz clock, with vin of each held at 0.4, 0.8 or 1.2 V through
its own 1 kΩ source, and integrates the magnitude of the current in each source resistor over the 30 ns after the
track start and the hold start of the fourth period. The clock starts high, so that every node of the macro starts
from a track state. The row edge_charge takes the worst level and edge, which must be at most 0.1 pC. The figures are
from the kick bench in the CI run of commit 63a2719 (extracted core with the well junction).

| corner | edge | 0.4 V, pC | 0.8 V, pC | 1.2 V, pC |
|---|---|---|---|---|
| tt | track start | 0.0276 | 0.0524 | 0.0746 |
| tt | hold start | 0.0319 | 0.0328 | 0.0397 |
| ss_cold | track start | 0.0290 | 0.0483 | 0.0746 |
| ss_cold | hold start | 0.0292 | 0.0306 | 0.0414 |
| ff_hot | track start | 0.0250 | 0.0550 | 0.0807 |
| ff_hot | hold start | 0.0346 | 0.0376 | 0.0405 |

At a track start the source lifts the bottom plate, the isolated well and their parasitics from vss to vin, so the
charge grows with the input level. Csteer returns to the bottom plate, which steer follows in track, and the bottom
plate's track runs beside vin, so neither is charged from the source. At a hold start the charge is mostly the
channel charge of S1 and of the input gate. The bench prints the bias of the 1.2 V copy's well junction, −0.60,
−0.40 and −0.75 V in track and −1.80, −1.60 and −1.95 V in hold at tt, ss_cold and ff_hot, which shows it connected.

The well bench checks the junctions of the isolated p-well. It ramps the supply, vcm and the bias over 100 ns as the
power-up stress bench does, with vin rising with the supply to 1.2 V and the clock starting at the end of the ramp,
then applies 0.8 V steps mid-hold and a full-scale tone from vcm. The well_slow bench ramps the supply over 20 µs
with the input rising with it and runs the first two periods. The table gives the largest forward voltage, p side
less n side, of each junction over each run (well and well_slow benches, CI run of commit 63a2719, extracted core).
The rows junction_forward and junction_forward_slow take the largest of the four, which must be at most 0.3 V.

| junction | ramp | tt, V | ss_cold, V | ff_hot, V |
|---|---|---|---|---|
| well to a (drain of S1) | 100 ns | 0.220 | 0.254 | 0.248 |
| well to vin (source of S1) | 100 ns | 0.017 | 0.016 | 0.009 |
| well to deep n-well (vdd) | 100 ns | 0.002 | 0.002 | 0.003 |
| well to a (drain of S1) | 20 µs | 0.161 | 0.170 | 0.028 |
| well to vin (source of S1) | 20 µs | 0.016 | 0.014 | 0.008 |
| well to deep n-well (vdd) | 20 µs | 0.000 | 0.000 | 0.000 |

The substrate to deep n-well junction reads 0 V in every run. The drain junction's largest bias comes in the ramp,
while the power-up hold keeps the input gate's p-fet off and the bottom plate at vss. One 1 ms ramp at ss_cold, run
by hand while designing, gave 0.176 V.

## Offset trim

The trim DAC adds a signed current to the loads of the op-amp's first stage. Its unit comes from a replica of the
input pair driven by vcm/44, so the step in volts follows the transconductance of the pair over temperature. A
positive code raises vout. The code is sign-magnitude, so the step from 0 to +1 or −1 is a single unit, and trim4
high with a magnitude of 0 is code 0. The step between adjacent codes and the reach from code 0 are given in the
electrical characteristics.

| magnitude | trim3 trim2 trim1 trim0 | code with trim4 low | code with trim4 high |
|---|---|---|---|
| 0 | 0 0 0 0 | 0 | 0 |
| 1 | 0 0 0 1 | +1 | −1 |
| 2 | 0 0 1 0 | +2 | −2 |
| 3 | 0 0 1 1 | +3 | −3 |
| 4 | 0 1 0 0 | +4 | −4 |
| 5 | 0 1 0 1 | +5 | −5 |
| 6 | 0 1 1 0 | +6 | −6 |
| 7 | 0 1 1 1 | +7 | −7 |
| 8 | 1 0 0 0 | +8 | −8 |
| 9 | 1 0 0 1 | +9 | −9 |
| 10 | 1 0 1 0 | +10 | −10 |
| 11 | 1 0 1 1 | +11 | −11 |
| 12 | 1 1 0 0 | +12 | −12 |
| 13 | 1 1 0 1 | +13 | −13 |
| 14 | 1 1 1 0 | +14 | −14 |
| 15 | 1 1 1 1 | +15 | −15 |

### Production trim procedure

The code is set once for each part at 27 °C and 1.8 V. `python3 -m ebesh.trim` carries out these steps on the
simulated macro, and the trim bench runs it on every mismatch sample before it measures the part at its corner.

1. Tie vin to vcm through the 1 kΩ source, and run clk at 2 MHz.
2. Set code −8. After four clock periods, read the held offset vout − vcm at the end of the fourth hold, 5 ns before
   clk rises.
3. Repeat step 2 at code +8.
4. Take the step per code as the change of offset from −8 to +8 divided by 16. The procedure stops with an error
   unless the step is positive.
5. Solve offset(code) = offset0 + code·step for the code at which the offset is zero, and round it to the nearest
   whole code. A result more than half a code beyond −15 or +15 is outside the reach, and the procedure stops with
   an error.
6. Measure the offset at the rounded code and at both neighbours. If a neighbour gives a smaller offset magnitude,
   move to it and measure its own neighbours. At most two moves are made, and on a tie the current code is kept.
7. Write the code to trim4 to trim0.

![held offset against trim code](datasheet/offset_codes.png)

The held offset against the trim code for every mismatch sample at tt (trim bench, extracted core, same run as the
electrical characteristics). Each line is the sample's parked sweep of all 31 codes, scaled to the held output by
the ratio of held to parked change between codes −8 and +8 and anchored at the held offset at code 0. The dots are
the offsets held at the codes that the procedure chose.

![held offset before and after trim](datasheet/offset_trim.png)

The held offset at code 0 and at the chosen code for each mismatch sample at each corner, every sample trimmed at
27 °C and 1.8 V with its own mismatch draw, against the ±3 mV limit of the specification (trim bench, extracted core,
same run as the electrical characteristics).

## Serial port

The trim code is written through a 3-wire serial port of the trim register ebesh_ctrl, whose outputs drive trim4 to
trim0. A frame starts when csn falls. Its first bit on sdi is the read/write bit, high for a write, and five data
bits follow, MSB first, so the sign trim4 comes first and trim0 last. The register loads at the csn rise that ends a
full write frame. A read frame shifts the register out on sdo, MSB first, and leaves it unchanged, and so does a
frame that is shorter or longer than six bits. rst_n clears the register to code 0 asynchronously.

| pin | direction | function |
|---|---|---|
| rst_n | input | asynchronous reset, active low, changed only while csn is high |
| sclk | input | serial clock, low while csn is high |
| csn | input | frame select, active low, its rise loads a full write frame |
| sdi | input | read/write bit, then five data bits, MSB first |
| sdo | output | the register during a read frame, MSB first |
| trim[4:0] | output | to trim4 to trim0 of the macro |

### Serial port timing

sdi is taken on the rising edge of sclk, and sdo changes on the falling edge, so the host reads sdo at rising
edges 2 to 6 of a read frame. Outside the data bits of a read frame sdo is low. The host must keep to these rules.
The flow's constraints (flow/constraint.sdc) time tighter values than these, with the 5 % derate, at the slow
(ss, −40 °C, 1.6 V) and fast (ff, −40 °C, 1.95 V) Liberty corners of sky130_fd_sc_hd.

| parameter | min | max | unit |
|---|---|---|---|
| sclk frequency | | 20 | MHz |
| sclk high and low time | 25 | | ns |
| csn fall to the first rising sclk edge | 10 | | ns |
| last falling sclk edge to the csn rise | 10 | | ns |
| csn high between frames | 20 | | ns |
| sdi setup and hold at the rising sclk edge | 5 | | ns |
| sdo valid after the falling sclk edge, 50 fF load | | 15 | ns |
| rst_n low time | 20 | | ns |
| rst_n edge after the csn rise and before the csn fall | 10 | | ns |

sclk must be low whenever csn is high. A frame with other than six rising sclk edges loads nothing, and neither
does a read frame, so an interrupted write leaves the previous code in place.

## Real-number model

model/ebesh_th.sv is a real-number SystemVerilog model of the macro with the ports of ebesh_th, run here in Icarus
Verilog. It reads its parameters from a file named by the plusarg `+ebesh_params=FILE` and stops with an error if
any is missing or malformed. In track the input plate follows vin by v ← α·v + (1 − α)·vin over each time step of
0.1 ns, with α = exp(−step/τ(vin)), which over a whole track gives v(n) = α·v(n−1) + (1 − α)·vin and also the lag
of the plate behind a moving input. τ is interpolated between five input levels. When clk falls the sample is
taken, and after a delay for the phase gap the output moves from its parked level vcm + offset(code) toward

vhold = vcm + gain·(v − vcm) + pedestal(v) − pedestal(vcm) + offset(code),

in a ramp at the slew rate to a knee near vhold (past it when the hold loop overshoots), then with the hold time
constant, and with a slow tail on top. The tail comes from the op-amp's filtered bias lines, which the output step
kicks and which recover over a few hundred ns, and it sets most of the difference between a sample held at
2 MS/s and at 0.5 MS/s. The model has no noise, droop or supply dependence.

`python3 -m ebesh.model` fits the parameters of one corner from three simulations of that corner, each with the
corner's models and netlist, and writes them to params.txt in the run folder. No parameter is typed in.

| parameter | from |
|---|---|
| τ at 0.4, 0.6, 0.8, 1.0 and 1.2 V | the sampling network alone (phase generator and extracted core, vout and inn held by the testbench): a 5 mV step of vin late in the track, each level reached from its mirror about vcm, fitted as one exponential by ebesh/alpha.py |
| pedestal at the same levels, Cs | the same run: the charge that the source holding inn gives x over the hold start, over Cs, and Cs from a 10 mV step of the held vout |
| phase delays | the same run: clock edges to p1, p1e and p2 |
| static gain, slew rate, knee, hold time constant and tail, for rising and falling steps | the op-amp, trim DAC and bias in the hold configuration, with eight Cs units flipped across the op-amp and the 4 pF load, and a step of ±0.4 V inserted behind Cs |
| offset of each of the 31 codes | the whole macro with its input at vcm: held offsets at codes 0, −8 and +8 and the parked sweep of all codes, scaled to the held output as the trim bench does |

In the CI run of commit 2da6514 on 2026-12-23 the fits gave these parameters (params.txt of the model_settle bench at
each corner, fitted from the extracted core and the schematics of the other blocks).

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ron1 + Ron2 at 0.4 / 0.8 / 1.2 V, Ω | 287 / 296 / 301 | 960 / 989 / 971 | 280 / 289 / 296 |
| pedestal at 0.4 / 1.2 V, mV | 2.69 / 2.31 | 2.71 / 2.38 | 2.33 / 1.86 |
| Cs, pF | 1.600 | 1.808 | 1.406 |
| clock fall to hold start, ns | 7.3 | 14.0 | 4.7 |
| static gain | 1.00012 | 1.00006 | 1.00013 |
| slew rate rising / falling, V/µs | 3.74 / 3.77 | 3.13 / 3.78 | 4.33 / 4.05 |
| hold time constant rising / falling, ns | 12.7 / 17.2 | 20.0 / 12.5 | 4.0 / 14.8 |
| tail rising / falling, share of the step | 2.5e−4 / 4.7e−4 | 1.8e−4 / 4.1e−4 | 3.0e−4 / 5.9e−4 |
| tail time constant rising / falling, ns | 695 / 342 | 899 / 346 | 727 / 339 |

The pedestal includes the injection of S2, S3 and S5 and is taken out again at vcm, where the offset of each code
already holds it. The static gain is that of the op-amp's loop with Cs, and the gain error of the settle row
(−0.068 to −0.088 %) comes mostly from the slope of the pedestal. In the same run the model's settling error on the
rising step of the settling row was 0.046, 0.007 and 0.055 mV at tt, ss_cold and ff_hot, against 0.049, 0.005 and
0.027 mV for the transistors, and the model's THD on its 1024-point record was −85.8, −80.0 and −86.0 dBc (model_thd
bench).

The model_settle bench fits the parameters, runs the model on the step of the settling row, which rises from 0.4 to
1.2 V (a copy at 2 MS/s and a copy at 0.5 MS/s), runs the transistor deck of that row itself, and prints the
difference of the two settling errors (row model_agreement) and the model's own error (project row
model_settling). No falling step is run for either row, though the fits give a falling step about twice the tail
share of a rising one (table above). The model_thd bench fits the parameters again and runs the model on a coherent
record of 1024 samples of a 0.8 Vpp tone of 497 cycles (970.703 kHz). The 968.75 kHz tone of the thd row would be
496 cycles, which shares the factor 16 with 1024, so the record would repeat every 64 points and its harmonics would
fold onto each other.

## Sampling switch on-resistance

Incomplete settling in track follows v(n) = α·v(n−1) + (1 − α)·vin with α = exp(−t_track/((1 kΩ + Ron1 + Ron2)·Cs)),
where Ron1 and Ron2 are the on-resistances of S1 and S2. The track must leave α at most 2^−13, which sets the
largest total resistance. Because Ron moves with the input, α also distorts, and the second harmonic of a tone of
amplitude A on a resistance R0 + R1·v/A is R1·Cs·ω/2, so the swing of Ron over the input range sets the THD.
`make ron` computes both budgets for each corner from the track time of the phase plan, the kit's MIM capacitance at
the corner's capacitor setting, and the 1 kΩ source.

| corner | track time, ns | Cs, pF | largest total, kΩ | Ron1 + Ron2 at most, kΩ | Ron swing for −75 dBc, Ω | Ron swing for −66 dBc, Ω |
|---|---|---|---|---|---|---|
| tt | 245 | 1.5000 | 18.13 | 17.13 | 77.9 | 219.6 |
| ss_cold | 235 | 1.6725 | 15.59 | 14.59 | 69.9 | 196.9 |
| ff_hot | 245 | 1.3350 | 20.37 | 19.37 | 87.5 | 246.7 |

The track times are the least values of the phase plan. The measured p1 widths in the phase timing table are longer,
so the budget is conservative.

The table below gives Ron1 + Ron2 at the five input levels of the model at each corner, fitted from the track time
constants of the sampling network (params.txt of the model_settle bench in the CI run of commit 2da6514, extracted
core). S2 switches at vcm, so the swing over the levels is that of S1. The row ron_swing bounds it at 30 Ω.

| corner | 0.4 V, Ω | 0.6 V, Ω | 0.8 V, Ω | 1.0 V, Ω | 1.2 V, Ω | swing (ron_swing), Ω | Ron1 + Ron2 at most, kΩ | Ron swing for −75 dBc, Ω |
|---|---|---|---|---|---|---|---|---|
| tt | 287 | 289 | 296 | 301 | 301 | 14.5 | 17.13 | 77.9 |
| ss_cold | 960 | 962 | 989 | 970 | 971 | 29.2 | 14.59 | 69.9 |
| ff_hot | 280 | 285 | 289 | 292 | 296 | 16.0 | 19.37 | 87.5 |

The fitted resistance is the track time constant over Cs less the 1 kΩ source, so it also holds the effect of the
input plate's own parasitic capacitance. It takes a fifteenth of the settling budget at ss_cold and less than a
fiftieth at tt and ff_hot. The swing is less than half the −75 dBc budget at every corner. At ss_cold the resistance
peaks near vcm, where the input gate is weakest and the bottom plate lags vin, and by the relation above its 29 Ω
swing would give about −82 dBc, so the on-resistance of S1 no longer sets the THD of −77.3 dBc there.

![on-resistance against input level](datasheet/ron_levels.png)

Ron1 + Ron2 against the input level at each corner from the model parameters that the model_settle bench fits, with
each corner's budget dashed (same run as the electrical characteristics).

## Noise

The output noise is an estimate. ngspice has no periodic noise analysis, and its devices are silent in transient, so
the noise of the sampled and held output cannot be simulated directly. The noise bench adds two parts in root sum
square, both taken at 105 °C. The sampled part, the kT/C noise of the plate, is the noise of the charge that S2 leaves
on x in track, from a .noise analysis of the track state referred to the output through the Cs of the hold state. The
hold part is the output noise of a .noise analysis of the hold state. Because the trim current adds noise in the first
stage, the bench takes both parts at trim codes 0, +15 and −15, each at its own operating point, and the noise row is
the worst total of the three. In the CI run of commit 2da6514 on 2026-12-23 (noise bench, extracted core) the parts
were as follows. The sampled part differs between the codes by less than 0.01 µV.

| corner at 105 °C | Cs in hold, pF | sampled part, µV rms | hold part at 0 / +15 / −15, µV rms | total at 0 / +15 / −15, µV rms |
|---|---|---|---|---|
| tt | 1.602 | 53.9 | 75.9 / 80.6 / 82.4 | 93.1 / 96.9 / 98.5 |
| ss_cold | 1.811 | 49.5 | 73.3 / 78.1 / 79.1 | 88.5 / 92.5 / 93.4 |
| ff_hot | 1.408 | 57.5 | 81.7 / 86.1 / 88.5 | 99.9 / 103.5 / 105.6 |

Code −15 gives the most noise at every corner, 4.9 to 5.7 µV more than code 0 in total, and the worst, 105.6 µV at
ff_hot, leaves 14 µV to the 120 µV limit.

## Crossings

The three corners pair slow devices with the cold end and high passives, and fast devices with the hot end and low
passives, so four further combinations that the ranges allow were run outside CI with `make crossings`. Before the
input switch was reworked, the function, settle, thd, feedthrough, loop, noise, supply, startup and stress benches
were run at all four on the schematic and on the extracted core (commit f8e924f). On the reworked circuit of commit
2da6514, the function, thd, stress and kick benches were run again at all four on the extracted core. Their rows held
at every crossing except edge_charge at fast_slow_passives, and THD was −80.2 dBc or better, with the least margin at
slow_fast_passives (−66.7 dBc before the rework). At fast_slow_passives the kick bench draws 0.107 pC at a track start
with a 1.2 V input, because that crossing pairs the highest supply with high capacitors. The gate stress margin at
slow_fast_passives is 28.4 mV, at Mrest at a hold start, which holds the row but falls 1.6 mV short of the 30 mV
design target. No corner of the configuration expresses either case as a row. The figures of every crossing, and the
rework's in its own section, are given in [Crossings of the ranges](crossings.md).

## What is not covered

- No bench runs the clock into track while the start node of the power-up hold is still high in a slow supply ramp.
  Mkeep would then join vin to vss through its 0.42/2 µm channel until half the supply turns Mready on.
- In one kick run at ff_hot on an earlier core the boost capacitor's top plate dipped to about 1.24 V, below vddl, at
  a hold start, which forward-biases the vddl side of Mcharge and Mpull into the top well. This was not checked on
  the present core.
- The model reads 6.4 dB worse than the transistors at ss_cold (see Electrical characteristics).
- The tables of fitted model parameters, of the sampling switch's fitted on-resistance and of the noise parts are
  from the CI run of commit 2da6514, before S2's gate was lifted and the well junction was simulated, and were not
  rewritten from the run of the Electrical characteristics.
- Only the core of S1, the switches and Cs is drawn. The phase generator, op-amp, trim DAC and bias are simulated as
  schematics with junction areas and estimated wire loads, and ebesh_ctrl is routed by the flow but not placed
  beside the macro.
- The noise figures are estimates from .noise, as described above.
- No row judges supply rejection, and every bench runs from an ideal supply. The trim DAC's unit node has a
  0.13 pF MIM to vdd, which couples supply ripple into the trim current.
- The model has no noise, droop, supply or temperature dependence beyond that of its fitted parameters, and its
  parameters are fitted at the three corners only.
- On the present circuit only the kick, thd and stress benches were run at two crossings (see Crossings). The trim,
  power-up, well and phases benches were not run at the crossings, and the settle, feedthrough, loop, noise, supply
  and startup benches were run there only on the circuit before the input switch rework.
