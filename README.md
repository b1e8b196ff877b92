# EBESH

EBESH is a bootstrapped flip-around track-and-hold hard macro for SKY130. It samples a 0.8 Vpp input at 2 MS/s
onto 1.5 pF with 12-bit settling, from a 1.6 to 1.95 V supply over −40 to 105 °C, and drives the 4 pF DAC of a SAR
ADC in the multiplexed biopotential and PPG channel of a wearable patch. A signed 5-bit current trim in the op-amp's
first stage cancels its offset, and the production trim procedure that sets the code ships with it.

The input switch is a constant-overdrive bootstrapped NMOS. It sits in an isolated p-well whose body follows the
boost capacitor's bottom plate, vin in track and vss in hold, so neither the body effect nor the input level moves
its on-resistance much. The bottom plate reaches vin through a transmission gate driven from the logic, which is
open whenever the plate is held at vss, so the source never sees a path to ground. Sampling is bottom-plate: S2
opens first at vcm, so the charge of the input switch never reaches the held value, and S2 also closes first, so x
stays at vcm while S1 drives a to the new input. S2 carries the tracking current, so its gate is lifted by a boost
capacitor in the phase generator to about vcm + 0.88·vddl in track, which keeps its resistance low and nearly the
same at every corner. In hold, Cs is flipped across a two-stage Miller op-amp, which gives
a gain of one with no capacitor ratio.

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

## Results

The table gives the worst figure of each row at each corner from the CI run of commit 63a2719 on 2026-12-24
(`.ci/run` in a fresh clone with an empty HOME), written by `make results` from that run's folder. Every analog bench
of that run simulates the Magic extraction of the drawn core (ebesh_bootsw, ebesh_switches and ebesh_capsamp with
their wiring and coupling capacitance) with the junction of S1's isolated p-well added beside it, together with the
schematics of the phase generator, op-amp, trim DAC and bias, which carry junction areas and estimated wire loads.
The model rows use parameters that the same run fitted at the same corner. A reported row gives the range over its
runs. The rows from startup_low_supply down are the project's own. Every row held, so signoff/ebesh.toml ended
SIGNOFF PASS with its three planted faults caught, and signoff/ebesh_core.toml ended SIGNOFF PASS with
its planted layout fault caught. That `.ci/run` took 1966 s, 1632 s of it in the specification check and 301 s in
the faults, while a crossings run of three benches at two crossings shared the machine for part of it.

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

The noise figure is an estimate from .noise in hold plus the noise of the charge that S2 leaves on the plate in
track, since ngspice has no periodic noise analysis and its devices are silent in transient. It is the worst of
trim codes 0, +15 and −15, and code −15 is the noisiest at every corner. The trim rows are the worst of 30 fixed-seed
mismatch samples at each corner, each trimmed once at 27 °C and 1.8 V with its own draw, and the step and span are
those of the held output.

S2 and the power-up of S1's well were reworked in this run. S2's gate is lifted to about vcm + 0.88·vddl in track,
which took THD at ss_cold from −77.3 dBc (CI run of commit 2da6514) to −86.7 dBc, and the project row thd_target now
holds −80 dBc at every corner. The junction of S1's isolated p-well to its deep n-well is simulated in every bench,
and the charge drawn from the source at a track start was brought from 0.106 pC with that junction to 0.081 pC at
ff_hot by returning Csteer to the bottom plate and moving the bottom plate's track beside vin. The power-up hold
keeps the well's junctions at most 0.254 V forward on a 100 ns ramp and 0.170 V on a 20 µs ramp. The model's THD
reads 6.4 dB worse than the transistors' at ss_cold (−80.3 against −86.7 dBc), which stands in signoff/pending.

The worst gate stress of the macro is in the drawn core: Mrest of the bootstrap, 31.9 mV inside the
supply at ss_cold, and 47.4 mV and 58.2 mV at tt and ff_hot. signoff/ebesh_core.toml passed DRC, LVS and its
coupling row, and its planted layout fault was caught.

doc/datasheet.md is the macro's reference manual, with the datasheet's curves in doc/datasheet/, drawn by `make
datasheet` from the same run. doc/crossings.md gives the four crossings of the ranges, on the schematic and on the
extracted core.

![spectrum of the held samples at the worst corner](doc/datasheet/held_spectrum_worst.png)

![held offset before and after trim](doc/datasheet/offset_trim.png)

## Where the design departs from its plan

The plan's 3 pF Miller capacitor left 171 µV rms of hold noise at 105 °C, most of it above the loop crossover from
the second-stage sink and from the bias tree copied into it. The second stage now has its own bias diode, both
bias lines are RC-filtered, the Miller capacitor is 7.7 pF with a 1.5 kΩ nulling resistor, a 7.2 pF MIM loads the
output, and the tail runs at 45 µA to slew into the larger Miller capacitor. The op-amp holds about 18.5 pF of MIM,
and the hold loop crosses over at 6.4 to 7.5 MHz.

The phase logic and the control of the bootstrap run between inner rails about 65 mV inside the supply, made by
res_high_po dividers with MIM decoupling, and the sign inverter of the trim DAC runs from an inner rail 75 mV under
vdd. A CMOS gate whose output rests at a rail is pushed past it whenever its input moves, and that overshoot put
up to 63 mV more than vdd across logic devices. The dividers draw about 40 µA, so the supply current at tt is
about 290 µA against the plan's 185 µA.

p1e follows the track request without the gap delay, so S2 closes 0.3 ns before p1 rises and about 1.8 ns before S1
conducts at tt, and x no longer follows a at track start. The 0.13 pF plate load that once kept x within the supply
is gone, and the held offset now moves 1.03 times as far as the parked one between trim codes, against 1.11 before.
The trim replica is driven by vcm/44 in place of vcm/38.

The plan asks for the input gate that joins the bootstrap's bottom plate to vin to be driven rail to rail. It runs
on the inner rails like the rest of the bootstrap's logic, because rail-to-rail drivers there were kicked past the
supply by their own input edges (stress bench at ss_cold, extracted core). Its devices are lvt, so the 65 mV lost
at each rail leaves it conducting over the whole input range. The gate's discharge path opens as soon as clear
rises, rather than after a separate discharge gate, so that S1 is off before S4 closes at ss_cold.

The plan gives S2 a plain gate at vdd. With its source at vcm and its body at vss that left about 0.1 V of overdrive
at ss_cold, and S2's resistance, rising with the tracking current it carries, set HD2 there. A threefold S2 moved the
pedestal between corners by more than the trimmed-offset budget, so S2's gate is lifted instead, and the phase
generator takes vcm for the boost capacitor's bottom plate.

While the supply ramps, the inner-rail logic is not up, so nothing drives the input gate or the bottom plate. Mlift
and Cenb hold the input gate's p-fet off, and Mkeep holds the bottom plate at vss while the start node is high.
Mstart and Cstart hold start high until half the supply turns Mready on, which is after the logic is up at every
corner. Mlift draws about 1 µA from vddl while enb is low.
doc/failures/ holds a note for each of these changes and for every other failure met on the way.

## Getting started

The project needs the `signoff` command, ngspice, Icarus Verilog (iverilog and vvp), the OpenROAD flow scripts
under FLOW_HOME with OpenROAD and Yosys, Magic, netgen, KLayout, Python 3.11 with numpy and matplotlib, and the
SKY130 PDK under PDK_ROOT. `signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the list of open items, signoff/pending.

| command | does |
|---|---|
| `make layout` | draws the core into build/layout/ebesh_core.gds (under a second) |
| `make layout-png` | draws the core and renders doc/ebesh_core.png |
| `make demo` | runs the function and thd benches at typical and plots the held output and its spectrum into build/demo/ |
| `make test` | runs the unit tests of the Python product code |
| `make signoff` | draws the core, then runs both configurations whole: DRC, LVS and the coupling row of the core, and every bench at every corner (about 20 minutes on 8 cores) |
| `make crossings` | runs the benches at the four crossings of the ranges, outside CI (doc/crossings.md) |
| `make ron` | prints the Ron budget of the sampling switches for each corner |
| `make model` | fits the model at the three corners and runs model_settle and model_thd into build/model/ |
| `make logic` | runs the Icarus bench of ebesh_ctrl around the model and the reset test into build/ctrl/logic/ |
| `make flow` | runs the stock OpenROAD flow of ebesh_ctrl on sky130hd into build/ctrl/flow/ and prints its slacks and violations |
| `make datasheet` | redraws the datasheet's plots in doc/datasheet/ from the run folder of `make signoff` (build/signoff/ebesh) |

The layout needs the klayout Python module (pip's klayout, in requirements.txt), Magic and netgen, which signoff
calls. CI (`.ci/run`) installs what it uses, runs `make test` and `make layout`, then `signoff run` whole on
signoff/ebesh_core.toml and signoff/ebesh.toml, and prints signoff/pending and the run time of each bench.

## Source tree

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, the drawn core ebesh_core, and the top, written once as ebesh_th_open with the loop broken at inn and closed by ebesh_th |
| benches/ | ngspice decks, one per bench, with shared sources (fixture.spice) |
| layout/ | the klayout.db script that draws ebesh_core (core.py), its device shapes (devices.py) and the render of the picture (render.py) |
| crossings/ | the configuration that adds the four crossings of the ranges as corners |
| model/ | the real-number SystemVerilog model ebesh_th.sv and its two Icarus benches (the settling step and the 1024-point record) |
| rtl/ | ebesh_ctrl.sv, the trim register and its serial port |
| tb/ | the self-checking Icarus bench of ebesh_ctrl around the model, and the reset test |
| flow/ | the script, design configuration and constraints of the stock OpenROAD flow for ebesh_ctrl |
| ebesh/ | Python product code: Ron budget and α extraction (alpha.py), THD and feedthrough (spectrum.py), trim procedure (trim.py), gate stress (stress.py), model fits and benches (model.py), logic bench runner (logic.py), datasheet plots (datasheet.py), plots and bench times |
| signoff/ | the configurations ebesh.toml (the macro) and ebesh_core.toml (the drawn core), the locked limits, and the open items (pending) |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet (datasheet.md) with its plots (datasheet/), design review table, crossings, design failure notes (doc/failures/), the layout picture |

## Blocks

| cell | contents |
|---|---|
| ebesh_clkgen | non-overlapping phases p1, p1e (early), p2 and their complements from clk; p1e is lifted above vdd by a boost capacitor whose bottom plate goes to vcm in track |
| ebesh_bootsw | S1, its boost capacitor, clock logic and the power-up hold of S1's well |
| ebesh_switches | S2 (x to vcm), S3 (park), S4 (flip transmission gate), S5 (x to inn) |
| ebesh_capsamp | Cs of eight cap_mim_m3_1 units with a ring of dummies, x on the top plate |
| ebesh_opamp | two-stage Miller op-amp, lvt input pair in weak inversion, res_high_po nulling resistor |
| ebesh_trimdac | sign-magnitude current DAC, unit from a replica of the input pair driven by vcm/44 |
| ebesh_bias | mirror tree from the 10 µA reference |
| ebesh_core | the drawn cell that holds ebesh_bootsw, ebesh_switches and ebesh_capsamp with their wiring |

## Ports

| port | direction | range | function |
|---|---|---|---|
| vin | input | 0.4 to 1.2 V | analog input, driven through 1 kΩ |
| vout | output | 0.4 to 1.2 V | held sample, valid at the end of hold, drives 4 pF |
| vcm | input | 0.8 V | common-mode reference, feeds S2, the bottom plate of S2's boost capacitor in track and the trim DAC's divider of 44 res_high_po units |
| clk | input | 2 MHz, 50 % | sample clock, high is track |
| ibias | input | 10 µA | reference current into a diode-connected NMOS |
| trim0 to trim4 | input | vss or vdd | offset code, sign-magnitude, trim4 high is negative |
| vdd | supply | 1.6 to 1.95 V | |
| vss | ground | | |

## Testbenches

Each bench is a plain ngspice deck in benches/ or a command of ebesh/, model/, tb/ or flow/, run by signoff at the
corners of its rows. A deck runs as it is with `signoff sim signoff/ebesh.toml BENCH --corner tt`. The times are the
sums of the runs in the CI run of commit 63a2719 on 8 cores, from the run folders of that run (`python3 -m
ebesh.times`). The whole `.ci/run` took 1966 s, 1632 s of it in the specification check of signoff/ebesh.toml and
301 s in its three planted faults, while a crossings run shared the machine for part of it. core_coupling keeps its time from the
CI run of commit aca3541.

| bench | form | measures | runs | time, s |
|---|---|---|---|---|
| function | deck | 8-level staircase at 2 MS/s, held value less the mid-level offset against the input | 3 | 83 |
| settle | deck | 0.8 V step rising from 0.4 to 1.2 V, held by a copy at 2 MS/s and a copy at 0.5 MS/s, and static gain; no falling step is run | 3 | 233 |
| thd | deck and post | 64 held samples of 0.8 Vpp at 968.75 kHz, harmonics 2 to 10 folded | 3 | 512 |
| feedthrough | deck and post | the same tone with the clock stopped in hold, output tone against input tone, droop removed | 1 | 18 |
| trim | command | production trim of each sample at 27 °C and 1.8 V, then offset and adjacent-code steps at the corner | 90 | 7019 |
| noise | deck | .noise of the hold copy at 105 °C, plus the track noise of the charge that S2 leaves on the plate, worst of trim codes 0, +15 and −15 | 3 | 35 |
| loop | deck | hold-loop gain by Tian's method over held levels 0.4 to 1.2 V, park-loop gain, tail Vds | 3 | 343 |
| model_settle | command | model parameters fitted from the sampling network, the op-amp in the hold configuration and the offset of every code, then the model's and the transistors' settling error on the step row | 3 | 530 |
| model_thd | command | the same fits, then the model on a 1024-point record of 497 cycles at 2 MS/s | 3 | 383 |
| logic | command | Icarus bench of ebesh_ctrl around the model, and the reset test | 1 | 3 |
| flow | command | stock OpenROAD flow of ebesh_ctrl on sky130hd, OpenSTA at the slow and fast Liberty corners with a 5 % derate, routing and antenna violations | 1 | 87 |
| core_coupling | deck | the core alone in hold, coupling from vin to x (signoff/ebesh_core.toml) | 3 | 1 |
| supply | deck | mean vdd current over 8 periods of the tone, reference current included | 1 | 11 |
| startup | deck | supply ramp, vcm and the reference 9 ns behind it, clock at its end, time to the first held value within 0.2 mV of the final | 4 | 207 |
| stress | command | largest gate-to-source or gate-to-drain voltage of every MOS through 0.8 V steps and the tone, 20 ps steps from 1 ns before to 25 ns after each clock edge | 3 | 372 |
| powerup | command | the same stress from the startup deck's ramps through 20 periods, against the supply at each instant | 3 | 1243 |
| kick | deck | three copies at DC inputs of 0.4, 0.8 and 1.2 V from a clock that starts high, charge drawn through each 1 kΩ over the 30 ns after a track start and a hold start, 20 ps steps around them, and the bias of the 1.2 V copy's well junction | 3 | 284 |
| well | deck | power-up ramp with the input rising to 1.2 V, then 0.8 V steps and the tone, largest forward voltage of each junction of S1's isolated p-well | 3 | 370 |
| well_slow | deck | the same junctions over a 20 µs supply ramp with the input rising with it and the first two periods, 5 ns steps in the ramp | 3 | 79 |
| phases | deck | five periods of the whole macro, each interval of the phase timing table in the fifth | 3 | 71 |

The loop and noise benches take the hold state's operating point through a noiseless 10 MΩ from vout to inn in
series with the held level less vcm, since x and inn have no DC path of their own. Each prints the held output's
distance from its intended level (op_error_mv), and prints no margin or noise when it is above 10 mV. In the noise
bench the intended level is the parked output of the track copy at the same trim code, because codes ±15 move both
by up to 10 mV, and a parked output more than 50 mV from vcm prints no noise either. The stress
bench starts in track, where every node has a DC path. Its operating point in hold would leave x floating, which
ngspice settles through gmin with the op-amp at a rail, a state that only power-up reaches and that this bench does
not judge. The power-up bench judges that stress instead over the physical power-up, against the supply at each
instant and against 0.3 V while the supply is lower, since no MOS here conducts below about 0.3 V and every node
starts at 0 V with the supply.

The core's own configuration has one bench, core_coupling.sp. It holds the extracted core alone in its hold state,
drives vin with an AC source, holds vout and inn at vcm, and prints the coupling capacitance from vin to the plate
as the AC current into inn over 2πf·V at 1 MHz.

## Production trim

`python3 -m ebesh.trim` is the trim procedure and also the trim bench. With the input tied to vcm through 1 kΩ it
measures the held offset at codes −8 and +8 at 27 °C and 1.8 V, solves offset(code) = offset0 + code·step for the
code nearest zero, and checks that no neighbouring code gives a smaller offset. The bench then measures the trimmed
and untrimmed offset at the corner with the same mismatch draw, and the largest step between adjacent codes. That
step comes from an operating-point sweep of all 31 codes with the op-amp parked as a follower, scaled to the held
output by the ratio of held to parked change between the probe codes at the corner, because the held offset
moves by the parked change times 1 + Cpx/Cs. The bench prints the parked step (parked_step_mv) and the ratio
(held_ratio) beside the held step and span. The typical header runs in two ngspice
sessions, one for the two probe codes and one for the check of the picked code and its neighbours, because the
code is picked from the first session's results.

## Layout

![the drawn core](doc/ebesh_core.png)

ebesh_core is drawn by layout/core.py with klayout.db from the kit's layers, and `make layout` writes it to
build/layout/. The transistors sit in one row. S1 stands alone at the input end in an isolated p-well on deep
n-well, whose ring and deep n-well are tied to vdd and whose p-taps are the boost capacitor's bottom plate. The
boosted gate and the top plate run on short met2 bars between the row and the track bundles, under the boost
capacitor's bottom plate, and reach only S1, Mfollow, Mguard, Mtop and Mcharge. The bootstrap logic follows with its
wells (the top plate for Mtop, Mcharge and Mpull, vdd for the others), the long devices of the power-up hold with a
well tap on each side, then S4, S3, S5 and S2 beside the array. The bottom plate's and steer's tracks run next to
vin, nearest the row, because vin is the only neighbour that draws no charge from the source when they rise at a
track start. The eight units of Cs sit in the middle of a 6 × 4 grid with the sixteen dummies around them, and x
runs on met4 over the top plates between two vss tracks, so vin and the clock tracks never run beside it. The rail
dividers' decoupling capacitors sit above the row. The cell is 232.4 × 93.6 µm and has 47 MOS (54 fingers), 35 MIM
capacitors and 3 res_high_po resistors, Rmid in two segments of 49 µm because each extra pair of resistor heads
adds about 960 Ω; their joint, at half the supply, drives Mready.

signoff/ebesh_core.toml holds the core to zero errors in Magic's and KLayout's DRC, an LVS match in netgen, and the
row coupling, at most 0.12 fF from vin to x in hold, which is 10 dB under the feedthrough limit with Cs at 1.5 pF.
In signoff/ebesh.toml the core's extraction, with coupling capacitance, replaces its three cells in every bench,
and those cells carry no wire loads of their own. The planted layout fault moves S1 with its well between S5 and
S2, next to x with no vss between them, and the coupling row must catch it (0.167 fF at tt in a one-corner run).

Magic extracts no well junctions. The junction of S1's isolated p-well to its deep n-well is therefore added beside
the core: the bottom plate leaves ebesh_core as its port well, and ebesh_sampling in cells/ebesh_th.spice places the
junction between well and vdd with the area and edge that layout/core.py draws and prints (14.72 µm² and 15.62 µm,
about 11.6 fF at zero bias). Every copy of the macro and the model's sampling deck use ebesh_sampling, and
tests/test_layout.py holds the drawn well and the junction's values to each other. The junction is the kit's pw2dn
card without its series resistance, whose internal node left solver noise of millivolts on the bottom plate
(doc/failures/well_junction_series_resistance.md). The deep n-well's own junction to the substrate lies between vdd
and vss and is left out.

## Model

model/ebesh_th.sv is a real-number model of the macro with the ports of ebesh_th. In track the input plate follows
v(n) = α·v(n−1) + (1 − α)·vin step by step, with α set by a track time constant that depends on the input level, and
in hold the output moves from its parked level toward vcm + gain·(v − vcm) + pedestal(v) − pedestal(vcm) +
offset(code), in a ramp at the slew rate, then with the hold time constant, with a slow tail on top. Its
parameters at a corner are fitted by `python3 -m ebesh.model` from simulations of that corner in the same run: the
sampling network alone (phase generator and extracted core) for the time constant and pedestal at five levels, the
op-amp with its trim DAC and bias in the hold configuration for gain, slew, hold time constant and tail, and the
macro at its input's mid-level for the offset of every code. The model_settle bench compares the model with the
transistors on the settling error of the step row, and model_thd runs it on a 1024-point record of 497 cycles. The
datasheet describes the fits.

## Trim register

rtl/ebesh_ctrl.sv holds the trim code and a 3-wire serial port. A frame is a read/write bit (high writes) and five
data bits, MSB (the sign) first, and the register loads at the csn rise that ends a full write frame. A read frame,
or a frame with other than six rising sclk edges, leaves it unchanged. The full-frame flag is rewritten on every
rising sclk edge and is never cleared by csn, so it is steady when csn rises, and rst_n clears the register, the
flag, the bit counter and the shift register. tb/ebesh_ctrl_tb.sv drives the register around the model and checks
every code written, read back and held at the output, frames of 0, 1, 5, 7 and 14 edges, a reset followed by an
empty frame and a write right after reset. tb/ebesh_ctrl_reset_tb.sv counts unknown outputs after reset.
flow/run.py runs the stock OpenROAD flow on sky130hd with the slow and fast Liberty corners and csn declared as a
clock, and times the routed block in OpenSTA one corner at a time with a 5 % derate. The serial port's timing rules
are in the datasheet.

## Open items

signoff/pending lists what is not met, with its reason, and CI prints it.

- No bench runs the clock into track while start is still high in a slow supply ramp. Mkeep would then join vin to
  vss through its 0.42/2 µm channel until half the supply turns Mready on.
- In one kick run at ff_hot on an earlier core the boost capacitor's top plate dipped to about 1.24 V, below vddl, at
  a hold start, which forward-biases the vddl side of Mcharge and Mpull into the top well. It was not checked on the
  present core.
- The model's THD reads worse than the transistors' at ss_cold (thd_model against thd, see the datasheet). Its excess
  is HD3 from the level table of the track time constant, and the term in the square of the input slope that the
  plan asks for where the two differ by more than 3 dB would add 0.4 µV, so it was not added.
