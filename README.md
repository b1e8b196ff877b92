# EBESH

EBESH is a bootstrapped flip-around track-and-hold hard macro for SKY130. It samples a 0.8 Vpp input at 2 MS/s
onto 1.5 pF with 12-bit settling, from a 1.6 to 1.95 V supply over −40 to 105 °C, and drives the 4 pF DAC of a SAR
ADC in the multiplexed biopotential and PPG channel of a wearable patch. A signed 5-bit current trim in the op-amp's
first stage cancels its offset, and the production trim procedure that sets the code ships with it.

The input switch is a constant-overdrive bootstrapped NMOS. Sampling is bottom-plate: S2 opens first at vcm, so the
charge of the input switch never reaches the held value. In hold, Cs is flipped across a two-stage Miller op-amp,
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

The table gives the worst figure of each row at each corner from `signoff run signoff/ebesh.toml` on commit
f89b896, the run that CI makes, on 2026-12-23. It was written by `python3 -m ebesh.results
build/signoff/ebesh/spec/values.csv` from that run. Every figure comes from the schematic, with junction areas
and estimated wire loads and no layout yet. A reported row gives the range over its runs. The rows of the last
three lines are the project's own.

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_tt | ≤ 2 | mV | 0.05063 |  |  | met (schematic) |
| function | ≤ 2 | mV | 0.05063 | 0.1271 | 0.08352 | met (schematic) |
| settling | ≤ 0.2 | mV | 0.07107 | 0.01421 | 0.02323 | met (schematic) |
| gain_error | reported | % | -0.02918 | -0.02841 | -0.04094 | reported (schematic) |
| thd | ≤ -66 | dBc | -91.14 | -78.91 | -95.6 | met (schematic) |
| feedthrough | ≤ -72 | dB |  |  | -155.3 | met (schematic) |
| offset | ≤ 3 | mV | 0.3698 | 0.7701 | 0.5602 | met (schematic) |
| offset_untrimmed | reported | mV | 0.1531 to 5.666 | 0.1709 to 5.443 | 0.1464 to 5.627 | reported (schematic) |
| trim_step | ≤ 0.8 | mV | 0.7646 |  |  | met (schematic) |
| trim_step_corners | ≤ 0.8 | mV | 0.7646 | 0.7512 | 0.7915 | stretch, met (schematic) |
| trim_span | reported | mV | 9.143 to 11.08 | 8.799 to 10.89 | 9.541 to 11.41 | reported (schematic) |
| noise | ≤ 120 | uV | 95.79 | 89.83 | 103 | met (schematic) |
| phase_margin | ≥ 60 | deg | 75.22 | 80.39 | 69.21 | met (schematic) |
| supply_current | ≤ 400 | uA | 289.2 |  |  | met (schematic) |
| startup | ≤ 5 | us | 1.597 | 2.097 | 1.597 | met (schematic) |
| gate_stress | ≥ 0 | mV | 59.14 | 50.04 | 66.1 | met (schematic) |
| model_agreement | ≤ 0.05 | mV |  |  |  | not run |
| thd_model | ≤ -72 | dBc |  |  |  | not run |
| logic_failures | ≤ 0 |  |  |  |  | not run |
| logic_unknowns | ≤ 0 |  |  |  |  | not run |
| flow_setup_slow | ≥ 0 | ns |  |  |  | not run |
| flow_setup_fast | ≥ 0 | ns |  |  |  | not run |
| flow_hold_slow | ≥ 0 | ns |  |  |  | not run |
| flow_hold_fast | ≥ 0 | ns |  |  |  | not run |
| flow_violations | ≤ 0 |  |  |  |  | not run |
| park_margin | ≥ 45 | deg | 71.02 | 66.64 | 63.32 | met (schematic) |
| loop_operating_point | ≤ 10 | mV | 0.2142 | 0.2381 | 1.159 | met (schematic) |
| noise_operating_point | ≤ 10 | mV | 0.9986 | 0.9655 | 1.04 | met (schematic) |

The noise figure is an estimate from .noise in hold plus the noise sampled on Cs in track, since ngspice has no
periodic noise analysis and its devices are silent in transient. The trim rows are the worst of 30 fixed-seed
mismatch samples at each corner, each trimmed once at 27 °C and 1.8 V with its own draw. The settling row is not
yet judged on the extracted core, as the specification asks, because the core is not drawn. The rows of the model,
the logic and its flow have no bench yet, and they stand in signoff/pending.

The feedthrough and supply rows hold at one corner each. At the other corners the same benches gave a feedthrough
of −167.9 dB at tt and −158.8 dB at ss_cold, and a supply current of 264.5 µA at ss_cold and 310.1 µA at ff_hot
(`signoff sim` on commit 2030a3c, whose cells and benches are those of the run above, schematic). The feedthrough
figures hold S1 alone. The coupling of the wiring from vin to x is in no netlist until the core is drawn.

![held output](doc/held_output.png)

![spectrum of the held samples](doc/held_spectrum.png)

Both plots come from the thd bench at tt in the same run and were drawn by `python3 -m ebesh.plots`. The spikes
on vin are the charge that the bootstrap and Cs draw through the 1 kΩ source at each track start, and they are
short against the 245 ns track phase. vout rests at vcm in track, where the op-amp is parked, and carries the
sample in hold. At ss_cold the THD is −78.9 dBc with HD2 at −79.1 dBc (doc/held_spectrum_ss_cold.png).

## Where the design departs from its plan

The plan's 3 pF Miller capacitor left 171 µV rms of hold noise at 105 °C, most of it above the loop crossover from
the second-stage sink and from the bias tree copied into it. The second stage now has its own bias diode, both
bias lines are RC-filtered, the Miller capacitor is 7.7 pF with a 1.5 kΩ nulling resistor, a 7.2 pF MIM loads the
output, and the tail runs at 45 µA to slew into the larger Miller capacitor. The op-amp holds about 18.5 pF of MIM,
and the hold loop crosses over at 6.4 to 7.1 MHz.

The phase logic and the control of the bootstrap run between inner rails about 65 mV inside the supply, made by
res_high_po dividers with MIM decoupling, and the sign inverter of the trim DAC runs from an inner rail 75 mV under
vdd. A CMOS gate whose output rests at a rail is pushed past it whenever its input moves, and that overshoot put
up to 63 mV more than vdd across logic devices. The dividers draw about 40 µA, so the supply current at tt is
289 µA against the plan's 185 µA.

S2 closes only after S1 at track start, and a 0.13 pF MIM capacitor on x keeps x within the supply while it
follows a. The trim DAC's replica mirrors are stacked pairs of lvt PMOS devices, which brought the worst
adjacent-code step over 30 samples from 0.800 mV to 0.765 mV at tt. doc/failures/ holds a note for each of these
changes and for every other failure met on the way.

## Getting started

The project needs the `signoff` command, ngspice, Python 3.11 with numpy and matplotlib, and the SKY130 PDK under
PDK_ROOT. `signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the list of open items, signoff/pending.

| command | does |
|---|---|
| `make demo` | runs the function and thd benches at typical and plots the held output and its spectrum into build/demo/ |
| `make test` | runs the unit tests of the Python product code |
| `make signoff` | runs every bench at every corner and judges every row (several minutes on 8 cores) |
| `make ron` | prints the Ron budget of the sampling switches for each corner |

CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run signoff/ebesh.toml` whole, and prints
signoff/pending and the run time of each bench.

## Source tree

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top ebesh_th |
| benches/ | ngspice decks, one per bench, with shared sources (fixture.spice) and the top with its loop broken at inn (open_top.spice) |
| ebesh/ | Python product code: Ron budget and α extraction (alpha.py), THD and feedthrough (spectrum.py), trim procedure (trim.py), gate stress (stress.py), plots and bench times |
| signoff/ | the configuration ebesh.toml, the locked limits, and the open items (pending) |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, design failure notes (doc/failures/), plots |

## Blocks

| cell | contents |
|---|---|
| ebesh_clkgen | non-overlapping phases p1, p1e (early), p2 and their complements from clk |
| ebesh_bootsw | S1, its boost capacitor and clock logic |
| ebesh_switches | S2 (x to vcm), S3 (park), S4 (flip transmission gate), S5 (x to inn) |
| ebesh_capsamp | Cs of eight cap_mim_m3_1 units with a ring of dummies, x on the top plate |
| ebesh_opamp | two-stage Miller op-amp, lvt input pair in weak inversion, res_high_po nulling resistor |
| ebesh_trimdac | sign-magnitude current DAC, unit from a replica of the input pair driven by vcm/38 |
| ebesh_bias | mirror tree from the 10 µA reference |

## Ports

| port | direction | range | function |
|---|---|---|---|
| vin | input | 0.4 to 1.2 V | analog input, driven through 1 kΩ |
| vout | output | 0.4 to 1.2 V | held sample, valid at the end of hold, drives 4 pF |
| vcm | input | 0.8 V | common-mode reference, sources about 2 µA into the trim divider |
| clk | input | 2 MHz, 50 % | sample clock, high is track |
| ibias | input | 10 µA | reference current into a diode-connected NMOS |
| trim0 to trim4 | input | vss or vdd | offset code, sign-magnitude, trim4 high is negative |
| vdd | supply | 1.6 to 1.95 V | |
| vss | ground | | |

## Testbenches

Each bench is a plain ngspice deck in benches/ or a command of ebesh/, run by signoff at the corners of its rows.
A deck runs as it is with `signoff sim signoff/ebesh.toml BENCH --corner tt`. The times are the sums of the runs in
the CI run on 8 cores, from the run folders of that run (`python3 -m ebesh.times`), and the whole `signoff run`
took 13 minutes, 777 s of it in the specification check.

| bench | form | measures | runs | time, s |
|---|---|---|---|---|
| function | deck | 8-level staircase at 2 MS/s, held value less the mid-level offset against the input | 3 | 47 |
| settle | deck | 0.8 V step held by a copy at 2 MS/s and a copy at 0.5 MS/s, and static gain | 3 | 122 |
| thd | deck and post | 64 held samples of 0.8 Vpp at 968.75 kHz, harmonics 2 to 10 folded | 3 | 264 |
| feedthrough | deck and post | the same tone with the clock stopped in hold, output tone against input tone, droop removed | 1 | 10 |
| trim | command | production trim of each sample at 27 °C and 1.8 V, then offset and adjacent-code steps at the corner | 90 | 3817 |
| noise | deck | .noise of the hold copy at 105 °C, plus the track noise on Cs | 3 | 8 |
| loop | deck | hold-loop gain by Tian's method over held levels 0.4 to 1.2 V, park-loop gain, tail Vds | 3 | 104 |
| supply | deck | mean vdd current over 8 periods of the tone, reference current included | 1 | 6 |
| startup | deck | supply, vcm, bias and clock ramp together, time to the first held value within 0.2 mV of the final | 3 | 77 |
| stress | command | largest gate-to-source or gate-to-drain voltage of every MOS through 0.8 V steps and the tone at a 10 ps step | 3 | 684 |

The loop and noise benches take the hold state's operating point through a noiseless 10 MΩ from vout to inn in
series with the held level less vcm, since x and inn have no DC path of their own. Each prints the held output's
distance from its intended level (op_error_mv), and prints no margin or noise when it is above 10 mV. The stress
bench starts in track, where every node has a DC path. Its operating point in hold would leave x floating, which
ngspice settles through gmin with the op-amp at a rail, a state that only power-up reaches and that this bench does
not judge.

## Production trim

`python3 -m ebesh.trim` is the trim procedure and also the trim bench. With the input tied to vcm through 1 kΩ it
measures the held offset at codes −8 and +8 at 27 °C and 1.8 V, solves offset(code) = offset0 + code·step for the
code nearest zero, and checks that no neighbouring code gives a smaller offset. The bench then measures the trimmed
and untrimmed offset at the corner with the same mismatch draw, and the largest step between adjacent codes from an
operating-point sweep of all 31 codes with the op-amp parked as a follower. The typical header runs in two ngspice
sessions, one for the two probe codes and one for the check of the picked code and its neighbours, because the
code is picked from the first session's results.

## Parts not built yet

The drawn core will be one cell that holds ebesh_bootsw, ebesh_switches, ebesh_capsamp and the wiring between them,
so that its extraction contains the coupling from vin and the clock lines to x. With Cs at 1.5 pF, 0.38 fF from vin
to x already gives −72 dB of hold-mode feedthrough, and only an extraction of the whole core can show it.

The trim register ebesh_ctrl will start each serial frame with a read/write bit and load the register only after a
full write frame, so that reading the code back leaves it unchanged. The register is cleared asynchronously by
reset. The flag that marks a full frame is kept until the first sclk edge of the next frame instead of being
cleared by the csn rise that loads the register, and csn is declared as a clock in the flow's constraints, so that
the load is timed.

## Open items

signoff/pending lists every row that is not met and every part that is not built yet, with its reason. CI prints it.
