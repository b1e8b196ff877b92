# EBESH

EBESH is a bootstrapped flip-around track-and-hold hard macro for SKY130. It samples a 0.8 Vpp input at 2 MS/s
onto 1.5 pF with 12-bit settling, from a 1.6 to 1.95 V supply over −40 to 105 °C, and drives the 4 pF DAC of a SAR
ADC in the multiplexed biopotential and PPG channel of a wearable patch. A signed 5-bit current trim in the op-amp's
first stage cancels its offset, and the production trim procedure that sets the code ships with it.

The input switch is a constant-overdrive bootstrapped NMOS. Sampling is bottom-plate: S2 opens first at vcm, so the
charge of the input switch never reaches the held value, and S2 also closes first, so x stays at vcm while S1 drives
a to the new input. In hold, Cs is flipped across a two-stage Miller op-amp,
which gives a gain of one with no capacitor ratio.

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

The table gives the worst figure of each row at each corner from the CI run of commit 34eac85 on 2026-12-23
(`.ci/run` in a fresh clone, `signoff run signoff/ebesh.toml`). It was written by `python3 -m ebesh.results
build/signoff/ebesh/spec/values.csv` from that run, with "extracted core" put in place of signoff's "schematic" in
the status column. Every bench of that run simulates the Magic extraction of the drawn core (ebesh_bootsw,
ebesh_switches and ebesh_capsamp with their wiring and coupling capacitance) together with the schematics of the
phase generator, op-amp, trim DAC and bias, which carry junction areas and estimated wire loads. A reported row
gives the range over its runs. The last five rows are the project's own.

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_tt | ≤ 2 | mV | 0.2476 |  |  | met (extracted core) |
| function | ≤ 2 | mV | 0.2476 | 0.2624 | 0.3108 | met (extracted core) |
| settling | ≤ 0.2 | mV | 0.05475 | 0.009138 | 0.03283 | met (extracted core) |
| gain_error | reported | % | -0.07743 | -0.06891 | -0.097 | reported (extracted core) |
| thd | ≤ -66 | dBc | -81.5 | -70.03 | -83.73 | met (extracted core) |
| feedthrough | ≤ -72 | dB |  |  | -111.3 | met (extracted core) |
| offset | ≤ 3 | mV | 0.3059 | 0.5814 | 0.9392 | met (extracted core) |
| offset_untrimmed | reported | mV | 0.9406 to 6.538 | 0.9779 to 6.741 | 0.4384 to 6.035 | reported (extracted core) |
| trim_step | ≤ 0.8 | mV | 0.7207 |  |  | met (extracted core) |
| trim_step_corners | ≤ 0.8 | mV | 0.7207 | 0.7145 | 0.7452 | stretch, met (extracted core) |
| trim_span | reported | mV | 8.202 to 9.961 | 7.857 to 9.759 | 8.621 to 10.33 | reported (extracted core) |
| noise | ≤ 120 | uV | 92.96 | 87.49 | 99.87 | met (extracted core) |
| phase_margin | ≥ 60 | deg | 74.32 | 79.57 | 67.92 | met (extracted core) |
| supply_current | ≤ 400 | uA | 294 |  |  | met (extracted core) |
| startup | ≤ 5 | us | 1.597 | 2.097 | 1.597 | met (extracted core) |
| gate_stress | ≥ 0 | mV | -0 | 0 | 0 | met (extracted core) |
| model_agreement | ≤ 0.05 | mV |  |  |  | not run |
| thd_model | ≤ -72 | dBc |  |  |  | not run |
| logic_failures | ≤ 0 |  |  |  |  | not run |
| logic_unknowns | ≤ 0 |  |  |  |  | not run |
| flow_setup_slow | ≥ 0 | ns |  |  |  | not run |
| flow_setup_fast | ≥ 0 | ns |  |  |  | not run |
| flow_hold_slow | ≥ 0 | ns |  |  |  | not run |
| flow_hold_fast | ≥ 0 | ns |  |  |  | not run |
| flow_violations | ≤ 0 |  |  |  |  | not run |
| startup_low_supply | ≤ 5 | us |  |  | 1.597 | met (extracted core) |
| powerup_stress | ≥ 0 | mV | -59.1 | -64.95 | -8.86 | missed (extracted core) |
| park_margin | ≥ 45 | deg | 70.89 | 66.51 | 63.21 | met (extracted core) |
| loop_operating_point | ≤ 10 | mV | 0.253 | 0.2771 | 0.7977 | met (extracted core) |
| noise_operating_point | ≤ 10 | mV | 0.6372 | 0.6042 | 0.6784 | met (extracted core) |

The noise figure is an estimate from .noise in hold plus the noise of the charge that S2 leaves on the plate in
track, since ngspice has no periodic noise analysis and its devices are silent in transient. The trim rows are the
worst of 30 fixed-seed mismatch samples at each corner, each trimmed once at 27 °C and 1.8 V with its own draw, and
the step and span are those of the held output. The rows of the model, the logic and its flow have no bench yet,
and they stand in signoff/pending.

gate_stress reads 0 mV because the dump switches of the trim DAC (XV0 to XV3), whose gates rest at vss while their
sources sit at vdd, see exactly the supply, and the enable switches XE0 to XE3 beside them are 2.3 to 4.0 mV inside
it. The worst device of the drawn core is Mlaten of the bootstrap, 45.6 mV inside the supply at tt, 32.7 mV at
ss_cold and 56.6 mV at ff_hot (stress bench, same run). powerup_stress misses at every corner and stands in
signoff/pending: the replica mirror XR7a of the trim DAC has its gate lifted over vdd about 100 ns after the supply
ramp.

The extracted core costs THD at the slow corner, −70.0 dBc at ss_cold against −78.7 dBc on the schematic with HD2
dominant, and the held error of the function row rose from 0.05 to 0.25 mV at tt, still far below its limit. The
feedthrough row, −111.3 dB at ff_hot, now holds the coupling of the drawn wiring. signoff/ebesh_core.toml, in the
same run, passed DRC, LVS and its coupling row (0.0038 fF at tt, 0.033 fF at ss_cold and 0.0024 fF at ff_hot
against 0.12 fF), and its planted layout fault read 0.71 fF, so that configuration ended SIGNOFF PASS.

doc/crossings.md gives the four crossings of the ranges, on the schematic and on the extracted core.

![held output](doc/held_output.png)

![spectrum of the held samples](doc/held_spectrum.png)

Both plots come from the thd bench at tt of the first cut's CI run (commit f89b896, schematic) and were drawn by
`python3 -m ebesh.plots`, and they were not redrawn from the extracted core. The spikes on vin are the charge that
the bootstrap and Cs draw through the 1 kΩ source at each track start. vout rests at vcm in track, where the
op-amp is parked, and carries the sample in hold.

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
The trim replica is driven by vcm/44 in place of vcm/38. doc/failures/ holds a note for each of these changes and for
every other failure met on the way.

## Getting started

The project needs the `signoff` command, ngspice, Python 3.11 with numpy and matplotlib, and the SKY130 PDK under
PDK_ROOT. `signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off.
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
| ebesh/ | Python product code: Ron budget and α extraction (alpha.py), THD and feedthrough (spectrum.py), trim procedure (trim.py), gate stress (stress.py), plots and bench times |
| signoff/ | the configurations ebesh.toml (the macro) and ebesh_core.toml (the drawn core), the locked limits, and the open items (pending) |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, crossings, design failure notes (doc/failures/), plots, the layout picture |

## Blocks

| cell | contents |
|---|---|
| ebesh_clkgen | non-overlapping phases p1, p1e (early), p2 and their complements from clk |
| ebesh_bootsw | S1, its boost capacitor and clock logic |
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
| vcm | input | 0.8 V | common-mode reference, feeds S2 and the trim DAC's divider of 44 res_high_po units |
| clk | input | 2 MHz, 50 % | sample clock, high is track |
| ibias | input | 10 µA | reference current into a diode-connected NMOS |
| trim0 to trim4 | input | vss or vdd | offset code, sign-magnitude, trim4 high is negative |
| vdd | supply | 1.6 to 1.95 V | |
| vss | ground | | |

## Testbenches

Each bench is a plain ngspice deck in benches/ or a command of ebesh/, run by signoff at the corners of its rows.
A deck runs as it is with `signoff sim signoff/ebesh.toml BENCH --corner tt`. The times are the sums of the runs in
the CI run of commit 34eac85 on 8 cores, from the run folders of that run (`python3 -m ebesh.times`). The whole
`.ci/run` took about 16 minutes, 860 s of it in the specification check of signoff/ebesh.toml and under a minute in
signoff/ebesh_core.toml.

| bench | form | measures | runs | time, s |
|---|---|---|---|---|
| function | deck | 8-level staircase at 2 MS/s, held value less the mid-level offset against the input | 3 | 44 |
| settle | deck | 0.8 V step held by a copy at 2 MS/s and a copy at 0.5 MS/s, and static gain | 3 | 114 |
| thd | deck and post | 64 held samples of 0.8 Vpp at 968.75 kHz, harmonics 2 to 10 folded | 3 | 253 |
| feedthrough | deck and post | the same tone with the clock stopped in hold, output tone against input tone, droop removed | 1 | 11 |
| trim | command | production trim of each sample at 27 °C and 1.8 V, then offset and adjacent-code steps at the corner | 90 | 4105 |
| noise | deck | .noise of the hold copy at 105 °C, plus the track noise of the charge that S2 leaves on the plate | 3 | 12 |
| loop | deck | hold-loop gain by Tian's method over held levels 0.4 to 1.2 V, park-loop gain, tail Vds | 3 | 101 |
| core_coupling | deck | the core alone in hold, coupling from vin to x (signoff/ebesh_core.toml) | 3 | 1 |
| supply | deck | mean vdd current over 8 periods of the tone, reference current included | 1 | 7 |
| startup | deck | supply ramp, vcm and the reference 9 ns behind it, clock at its end, time to the first held value within 0.2 mV of the final | 4 | 111 |
| stress | command | largest gate-to-source or gate-to-drain voltage of every MOS through 0.8 V steps and the tone, 20 ps steps from 1 ns before to 25 ns after each clock edge | 3 | 210 |
| powerup | command | the same stress from the startup deck's ramps through 20 periods, against the supply at each instant | 3 | 774 |

The loop and noise benches take the hold state's operating point through a noiseless 10 MΩ from vout to inn in
series with the held level less vcm, since x and inn have no DC path of their own. Each prints the held output's
distance from its intended level (op_error_mv), and prints no margin or noise when it is above 10 mV. The stress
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
build/layout/. The transistors sit in one row, with S1 at the input end, the bootstrap logic and its two wells (the
boosted node `top` for Mtop and Mcharge, vdd for the others), then S4, S3, S5 and S2 beside the array. The eight
units of Cs sit in the middle of a 6 × 4 grid with the sixteen dummies around them, and x runs on met4 over the top
plates between two vss tracks, so vin and the clock tracks never run beside it. The rail dividers' decoupling
capacitors sit above the row. The cell is 145.2 × 86.5 µm and has 27 MOS (35 fingers), 33 MIM capacitors and 3
res_high_po resistors, Rmid in two segments of 49 µm because each extra pair of resistor heads adds about 960 Ω.

signoff/ebesh_core.toml holds the core to zero errors in Magic's and KLayout's DRC, an LVS match in netgen, and the
row coupling, at most 0.12 fF from vin to x in hold, which is 10 dB under the feedthrough limit with Cs at 1.5 pF.
In signoff/ebesh.toml the core's extraction, with coupling capacitance, replaces its three cells in every bench,
and those cells carry no wire loads of their own. The extraction of the CI run of commit 34eac85 holds no capacitor
from vin to x at all, and the largest parasitics on x are 78 fF to a, mostly fringe of the unit plates, 12 fF to
vss and 5 fF to vcm. The
planted layout fault moves S1 between S5 and S2, next to x with no vss between them, and the coupling row reads
0.71 fF.

## Parts not built yet

The trim register ebesh_ctrl will start each serial frame with a read/write bit and load the register only after a
full write frame, so that reading the code back leaves it unchanged. The register is cleared asynchronously by
reset. The write flag is updated on every sclk edge, set by the sixth edge of a write frame and cleared by any
other, the bit counter saturates, and csn is declared as a clock in the flow's constraints, so that the load is
timed. The real-number model, its parameter fits and the datasheet follow with it.

## Open items

signoff/pending lists every row that is not met and every part that is not built yet, with its reason. CI prints it.
Besides the parts above it holds two faults of the circuit that are found and not mended: the power-up stress of
the trim DAC's replica mirror, and the input pulled toward vss for about 1.5 ns at each hold start, where Minput
and Mbottom of the bootstrap are both on (1.2 V fell to 0.38 V through the 1 kΩ source at tt, schematic). The held
value is not affected by the second, because S2 has already opened.
