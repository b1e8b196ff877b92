# EBESH

EBESH is a bootstrapped flip-around track-and-hold hard macro for SKY130. It samples a 0.8 Vpp input at 2 MS/s
onto 1.5 pF with 12-bit settling, from a 1.6 to 1.95 V supply over −40 to 105 °C, and drives the 4 pF DAC of a SAR
ADC in the multiplexed biopotential and PPG channel of a wearable patch. A signed 5-bit current trim in the op-amp's
first stage cancels its offset, and the production trim procedure that sets the code ships with it.

The input switch is a constant-overdrive bootstrapped NMOS. Sampling is bottom-plate: S2 opens first at vcm, so the
charge of the input switch never reaches the held value. In hold, Cs is flipped across a two-stage Miller op-amp,
which gives a gain of one with no capacitor ratio.

```
            track (p1)                  hold (p2)
 vin ─1k─┬─[S1 bootstrapped]─ a ──┬──────────[S4 TG]───────────┐
         │                        │                            │
         │                       Cs 1.5 pF                     │
         │                        │                            │
         │               vcm ─[S2, p1e]─ x ─[S5]─ inn ─(−)     │
         │                                              op-amp ├── vout ── 4 pF SAR DAC
         │                                   vcm ──────(+)     │
         │                                 inn ──[S3, p1]──────┘
  clk ── ebesh_clkgen ── p1 p1b p1e p2 p2b        trim0..4 ── ebesh_trimdac ── op-amp first stage
  ibias 10 µA ── ebesh_bias ── vbn, vbt
```

## Results

RESULTS

Every figure comes from the schematic (junction areas and estimated wire loads, no layout yet), simulated by
`signoff run signoff/ebesh.toml` in the run named beside the table. The noise figure is an estimate from .noise in
hold plus the noise sampled on Cs in track, since ngspice has no periodic noise analysis and its devices are silent
in transient. The figures of the trim rows are the worst of 30 fixed-seed mismatch samples at each corner.

## Getting started

The project needs the `signoff` command, ngspice, Python 3.11 with numpy and matplotlib, and the SKY130 PDK under
PDK_ROOT. `signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the list of open items, signoff/pending.

| command | does |
|---|---|
| `make demo` | runs the function and thd benches at typical and plots the held output to doc/held_output.png |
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

TESTBENCHES

## Production trim

`python3 -m ebesh.trim` is the trim procedure and also the trim bench. With the input tied to vcm through 1 kΩ it
measures the held offset at codes −8 and +8 at 27 °C and 1.8 V, solves offset(code) = offset0 + code·step for the
code nearest zero, and checks that no neighbouring code gives a smaller offset. The bench then measures the trimmed
and untrimmed offset at the corner with the same mismatch draw, and the largest step between adjacent codes from an
operating-point sweep of all 31 codes with the op-amp parked as a follower. The typical header runs in two ngspice
sessions, one for the two probe codes and one for the check of the picked code and its neighbours, because a batch
session can't take a code back from a result computed after it.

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
