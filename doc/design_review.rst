Design review
=============

The plan was read against the specification before design work started, and each finding below was taken into
the architecture. Findings R1 to R9 came from the first reading of the plan, and C1 to C4 from a second reading
of the plan and the specification. Both readings were done by hand calculation, and no circuit was simulated for
them. R10 to R14 came from a reading of the first cut as built, against the specification and the changed plan,
again by hand calculation, and R11 was confirmed from the trim bench's own logs of a CI run. EB-1 came from a reading of
the plan's work beyond the specification, and R15 to R17 from a reading of the drawn core and the model as landed,
both by hand calculation against the netlists and failure notes. R18 to R21 came from the review of the input
switch as landed (a clean-clone CI run, a waveform run of the bootstrap and thd runs at ss_cold), and EB-6 and EB-7
from a reading of the plan's rework of it by hand calculation. The last column names
the bench or test that covers each case now, or says that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 0.8 pF Miller capacitor gives 104 to 137 µV of hold noise at 105 °C, because the hold noise of a
       two-stage Miller op-amp is (4/3)·kT·(1+gm3/gm1)/(β·Cc) and does not depend on the load. With kT/Cs the
       total exceeds 120 µV.
     - misses noise
     - Cc of about 3 pF (at least 2.66 pF at the cap-low corner), first stage of 24 to 40 µA, GBW of 10 MHz or
       more.
     - noise bench at 105 °C on every corner, printing the sampled and hold parts
   * - R2
     - A strong-inversion input pair with its gates at 0.8 V leaves the tail without headroom at ss_cold.
     - blocks the design
     - lvt input pair in weak inversion, gm/Id of 18 or more, tail Vds of at least 0.1 V at ss_cold. The slew
       target is dropped and the settling row judges the whole step.
     - loop bench prints the tail Vds, settle bench at ss_cold
   * - R3
     - A trim unit copied from the tail moves the step from 0.65 mV at 27 °C to 0.82 mV at 105 °C, and
       two's-complement coding toggles all five bits between 0 and −1.
     - misses trim_step
     - Sign-magnitude code. The unit comes from a replica of the input pair driven by a fixed fraction of vcm,
       so the step tracks gm1.
     - trim bench prints the largest adjacent-code step at every corner
   * - R4
     - S2 carries all the tracking current of Cs. At 10 kΩ and 0.1 V overdrive it saturates on the 0.8 V step
       and adds about −42 dBc of HD2.
     - misses settling and THD
     - Ron(S2) of 1 kΩ or less at ss_cold with minimum length. The Ron tool counts 1 kΩ + Ron(S1) + Ron(S2).
     - ``python3 -m ebesh.alpha``, thd and settle benches at ss_cold
   * - R5
     - In hold, x and inn have no DC path, so gmin rails the op-amp and .ac or .noise linearise a railed
       amplifier.
     - false pass
     - A DC path from vout to inn in the loop and noise benches only, a noiseless 10 MΩ, because 1 TΩ lost to
       the junctions' gmin and still railed the op-amp. Each bench prints the held output's distance from its
       intended level and prints no margin or noise above 10 mV.
     - rows loop_operating_point and noise_operating_point
   * - R6
     - At track start S1 carries the charging current of Cs. With 300 Ω at ss_cold it drops 115 mV, and a gate
       boosted to vdd above vin stands 1.665 V above node a on a 1.6 V supply.
     - misses gate_stress
     - The boosted gate stays at most vdd − 200 mV above its source at every corner.
     - stress bench, tone and 0.8 V steps with a 10 ps time step
   * - R7
     - S4 near threshold at 0.85 V and ss_cold reaches about 7 kΩ at W/L of 20, a pole that takes 6° from the
       hold loop.
     - degrades phase margin
     - S4 and S5 are part of the phase-margin budget. S4 is 2.5 kΩ or less at 0.85 V and ss_cold.
     - loop bench at every corner over held levels 0.4 to 1.2 V in 0.1 V steps
   * - R8
     - With sclk as the only clock, a synchronous reset release uses the first edges of the first frame, so a
       code written right after reset is stored wrongly.
     - misses logic_failures
     - Asynchronous clear of the register. The bit counter clears while csn is high, and the register loads at
       the csn rise that ends a full frame.
     - logic bench (tb/ebesh_ctrl_tb.sv): a write of −3 right after a reset is read back and held by the model,
       row logic_failures; reset test, row logic_unknowns
   * - R9
     - The trim bench makes 90 runs and dominates CI time.
     - degrades CI time
     - One ngspice session per header with alterparam and reset, transients from .ic of at most 3 µs, the step
       from an operating-point sweep of all codes.
     - per-bench times from the signoff report, in the README
   * - C1
     - The three core cells are extracted apart, so no extracted netlist holds the coupling from vin or the
       clocks to x. 0.38 fF from vin to x already gives −72 dB of feedthrough with Cs at 1.5 pF.
     - false pass on feedthrough
     - Draw one core cell that holds the three blocks and their wiring, and simulate its extraction with
       coupling capacitance.
     - ebesh_core, drawn by layout/core.py, clean in DRC and LVS in signoff/ebesh_core.toml, whose coupling row
       holds the hold-mode coupling from vin to x of the extracted cell; feedthrough row on the extracted core
   * - C2
     - The trim register loads at the csn rise that also clears the bit counter, so late register bits can
       miss the load. The flow treats sclk as the only clock and leaves the csn-clocked flops untimed.
     - wrong production trim
     - The full-frame flag is updated on every sclk edge and never cleared by csn, so it is steady at the csn
       rise (see R13), and csn is declared as a clock in the flow's constraints.
     - flow/constraint.sdc declares csn as a clock, so the paths from the flag and the shift register to the
       trim register are timed in rows flow_setup_slow to flow_hold_fast; the logic bench writes and reads
       back all 32 patterns
   * - C3
     - A 5-bit frame has no read or write bit, so reading the code back ends a full frame and loads the bits that
       were shifted in while reading.
     - wrong production trim
     - Start each frame with a read/write bit and load only after a full write frame. The logic bench checks
       that a read leaves the code unchanged.
     - logic bench: every written pattern is read back and checked again after the read, row logic_failures
   * - C4
     - In the loop bench the only DC path runs from vout to inn, so every held level settles at vcm and the
       sweep repeats the 0.8 V case.
     - false pass on phase_margin
     - A DC source of the held level less vcm in series with the DC path, and the operating-point check made
       against the intended level.
     - loop bench, row loop_operating_point
   * - R10
     - The loop and noise benches had their own copy of the top with the loop broken at inn. Once the drawn core
       replaces its three cells, those benches would find none of them, or judge the hold loop on the
       schematic x.
     - blocks the design
     - The top is written once, as ebesh_th_open with the loop broken at inn, and ebesh_th closes it, so every
       bench sees the same cells, extracted or not.
     - loop and noise benches on the extracted core
   * - R11
     - The trim bench took the adjacent-code step from an operating-point sweep with the op-amp parked, which
       gives the change of Vos, while the held output moves by that change times 1 + Cpx/Cs (1.113 at tt,
       sample 1). The worst step of 0.765 mV was about 0.85 mV at the held output.
     - false pass on trim_step
     - The sweep is scaled by the ratio of held to parked change between each sample's two probe codes. S2 now
       closes before S1, so x stays at vcm at track start, and the 0.13 pF plate load that made most of Cpx is
       gone, which brought the ratio to 1.03. The trim replica is driven by vcm/44 in place of vcm/38.
     - trim bench prints the held step, the parked step and their ratio
   * - R12
     - At the crossing of fast devices with slow passives, 1.95 V and 105 °C, a hand estimate left 0.28 mV of
       hold settling, because the low gm1 at 105 °C meets the high MIM corner.
     - none (refuted)
     - None needed. The settle bench at that crossing gave 0.000074 mV on the schematic of the first cut.
     - settle bench at the four crossings, doc/crossings.md
   * - R13
     - A write flag cleared only by the next frame's first sclk edge accepts a long frame and outlives a reset,
       and a bench that only writes and reads back passes both.
     - false pass on logic_failures
     - The flag is updated on every sclk edge, set only by the sixth edge of a write frame. The bit counter
       saturates, and rst_n clears the flag, the counter and the shift register.
     - logic bench: frames of 0, 1, 5, 7 and 14 sclk edges after a write, and a reset followed by an empty
       frame, row logic_failures. The planted fault that clears the flag only at the next frame's first edge
       is caught there
   * - R14
     - The stress deck kept a 10 ps step ceiling over all of its 4 µs, the longest run in CI, and the
       extracted core makes every step dearer.
     - degrades CI time
     - Steps of 20 ps or less are kept from 1 ns before to 25 ns after every clock edge, and the stress is still
       taken over the whole run. At tt and ss_cold every device came within 0.33 mV of the old deck's figure, in
       about 55 s against about 225 s (schematic).
     - per-bench times printed by CI
   * - R15
     - thd_model is a stretch row and gates nothing, so while it missed −72 dBc at ss_cold (−70.8 dBc) the
       signoff verdict was PASS and nothing that CI printed showed the miss.
     - an unmet figure not printed
     - While a stretch row misses at any corner, it stands in signoff/pending under a key with no colon, with its
       best figure, and CI prints that list.
     - signoff/pending as printed by CI; the model_thd bench at every corner
   * - R16
     - The datasheet's phase timing table came from a deck run outside the project on one commit's netlist.
     - a figure no run of the project makes
     - The phases bench prints every interval of the table at each corner, with a row on the least p1 to p2
       gap (at least 1 ns, from the phase plan), and the datasheet takes the table from that bench's run.
     - phases bench, row phase_gap
   * - R17
     - The noise row ran at trim code 0 only, where the trim DAC's sinks and steering devices add least.
     - the locked row judges the quietest code
     - The noise deck runs codes 0, +15 and −15 and prints the worst. The operating-point check compares the
       held output with the parked output at the same code, since the trim itself moves both by up to 10 mV.
     - noise bench, rows noise and noise_operating_point
   * - EB-1
     - Minput, S1, Mfollow and Mcharge shared the boosted gate, so at each hold start Minput and Mbottom joined
       vin to vss (about 2 pC drawn from the source at tt), and at each track start the same path conducted
       until clear fell. No reordering can mend it while Minput hangs on the boosted gate.
     - a signal-dependent load on the source, twice a sample
     - Minput is replaced by an lvt transmission gate driven from the logic on the inner rails. Its enable and
       clear are a break-before-make pair of NOR gates, so the gate opens before clear rises at a hold start and
       closes only after clear falls at a track start, and the hold start keeps clear before the gate's
       discharge. S1 sits in an isolated p-well with its body on the bottom plate.
     - kick bench, row edge_charge (charge from the source over 30 ns after each edge, DC input at 0.4, 0.8 and
       1.2 V, at most 0.1 pC); well bench, row junction_forward
   * - R18
     - The extraction held no junction from S1's isolated p-well to its deep n-well (about 11.6 fF at zero
       bias), which is charged from the source at every track start, so edge_charge read 0.098 pC at ff_hot
       where more was drawn.
     - a passing row that misses once the circuit is whole
     - The bottom plate leaves ebesh_core as its port well, and ebesh_sampling in ebesh_th.spice adds the kit's
       pw2dn junction (without its series resistance, see the failure note on it) with the area and edge that
       layout/core.py draws, checked by a layout test. With it the track start read 0.106 pC at ff_hot. The
       track start's charge was budgeted item by item, Csteer was returned to the bottom plate and the bottom
       plate's track moved beside vin, which won back 0.027 pC (0.081 pC at ff_hot and 0.081 pC at
       fast_slow_passives on the present core, CI run of commit 63a2719 and doc/crossings.md).
     - kick bench, row edge_charge at every corner; kick at fast_slow_passives (doc/crossings.md)
   * - R19
     - THD at ss_cold was −77.3 dBc. A fit of x − vcm against dvin/dt over the tone's track phases put S2 at
       about 930 Ω with a square-law part of 0.11 mV at peak slope, which is the HD2.
     - the last distortion at the slow corner
     - S2's gate is lifted by a boost capacitor in the phase generator whose bottom plate goes to vcm in track,
       so S2 sees about 0.88·vddl from gate to source at every corner (about 123 Ω at ss_cold). S2 is 10 µm and
       S5 3.85 µm for the least pedestal shift. The fit is ebesh/slope.py. THD is −88.4, −86.7 and −88.7 dBc at tt,
       ss_cold and ff_hot (CI run of commit 63a2719) and −86.5 dBc at slow_fast_passives.
     - thd bench at every corner, project row thd_target at −80 dBc
   * - R20
     - junction_forward missed: S1's well was forward-biased by 0.67 V at ss_cold during the supply ramp, through
       the input gate's p-fet while the logic was not up.
     - a junction forward-biased at power-up
     - Mlift holds enb up and Mkeep, gated by a start node that Mstart and Cstart hold high until half the
       supply turns Mready on, holds the bottom plate at vss; Cenb and Cclear return to vdd. The CI run of commit
       63a2719 read at most 0.254 V on the 100 ns ramp and 0.170 V on the 20 µs ramp.
     - well bench (100 ns ramp) and well_slow bench (20 µs ramp), rows junction_forward and
       junction_forward_slow
   * - R21
     - The datasheet reported thd_model met while the transistors gave less, because the model's α depends on
       level only and has no term in (dvin/dt)².
     - a model that reads better than the circuit
     - The datasheet gives thd_model beside the transistors' THD at each corner. After the S2 rework the model
       reads worse than the transistors at ss_cold, from HD3 of its level table, and the slope term the plate
       fit gives is 0.4 µV, so the term was not added. The gap stands in signoff/pending.
     - datasheet table of both; model_thd and thd benches
   * - R22
     - The settle bench steps only up. A falling step, extracted core of commit 63a2719 outside CI, settled
       0.064 against 0.019 mV at ss_cold.
     - overstated figure
     - Documents say the step rises; no falling step runs.
     - settle bench
   * - EB-6
     - A capacitor from enb to vdd lifts enb only at the bench's ramp rate, 36 pA on a 1 ms soft start against
       nanoamps of leakage in the undefined logic.
     - a fix that mends the bench and not the chip
     - The DC paths of R20 (Mlift, Mstart with Mready, Mkeep) hold the input gate's p-fet off and the bottom
       plate at vss without logic. A 1 ms ramp at ss_cold was run by hand once (0.176 V of forward bias).
     - well_slow bench (20 µs ramp); the 1 ms run is recorded in the power-up failure note
   * - EB-7
     - Diodes attached by flat net names in each deck must be repeated for every copy, and a name that does not
       resolve leaves a floating diode with no error.
     - a junction silently missing
     - The junction sits in ebesh_sampling, through the core's own port, so every copy of the macro gets it.
       The kick bench prints the junction's bias in track and in hold for the 1.2 V copy, and the well bench its
       largest forward bias.
     - kick and well benches
