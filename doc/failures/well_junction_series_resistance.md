# Solver noise from the well junction's series resistance

Once the junction of S1's isolated p-well to its deep n-well was simulated beside the core with the kit's card
(sky130_fd_pr__model__parasitic__diode_pw2dn), THD fell to −62.9 dBc at tt and −58.8 dBc at ss_cold on the core
of the fourth attempt in Charge drawn from the source at a track start (thd bench, extracted core, run a4_thd), and
to −64.3 dBc at tt on the core of commit 9b92f48 (below). The kick bench stopped on a too small time step at tt and ss_cold inside the measured
window (run a4_kick), and model_settle stopped because the track level at 1 V moved by 0.8 mV on a 5 mV step (run
a4_model_sc). The kick figure itself moved by up to 4.7 fC with nothing but the warm-up's time steps changed, and vin
sat up to 3.6 mV off its source at the end of a track with a DC input.

The cause is the card's series resistance, 0.9 nΩ, whose internal node is joined to the bottom plate by about
10⁹ S. The solver leaves millivolts of noise on the bottom plate and vin, and the held samples carry it. The thd
deck at tt was rerun by hand outside signoff, with the extracted core of commit 9b92f48 and only the junction
changed, once each:

| junction | THD at tt, dBc | folder |
|---|---|---|
| kit's card | −64.3 | thd_base_tt |
| none | −88.6 | thd_base_nowell_tt |
| linear 8 fF to vdd | −89.1 | thd_base_cap_tt |
| kit's card without rs | −88.8 | thd_base_nors_tt |

ebesh_sampling now places ebesh_well_junction, a copy of the kit's card with every value kept except rs, at the
drawn area and edge. With it the ammeter copies of the kick deck give the bench's own figure to four digits, the
kick runs finish at every corner, and THD is −88.3 dBc at tt and −77.2 dBc at ss_cold on the final core (run
f_thd). A series resistance of a few ohms, the physical order for a well contact, would matter to none of the
benches, and leaving it out removes the node.

## Seen in a slow supply ramp

The junction of S1's isolated p-well to its deep n-well is simulated beside the extracted core in ebesh_sampling.
It was first the kit's sky130_fd_pr__model__parasitic__diode_pw2dn with the drawn area and edge. In a 20 µs supply
ramp at ss_cold (well deck with the ramp lengthened, extracted core, runs s0b_sc and s0d_sc) the floating well
swung between 0.51 and 0.74 V every few tens of nanoseconds while the supply was held at 0.72 V, above vin and at
times above vdd. No device of the well carried more than 1 nA except the input gate's p-fet, which drained the well
into vin at 112 nA on average. A supply held still cannot feed such a swing, so the current came from the
simulation and not from the circuit.

The kit's model gives rs as 900e-12 and ngspice divides it by the instance area in square microns, which leaves
61 pΩ between the anode and an internal node. A conductance of 1.6·10¹⁰ S turns the rounding of that node into
current steps of about 1.9 µA. A block deck of the junction alone at −40 °C, driven by a 0.8 V/µs ramp, read its
current only in those steps, and on a floating 250 fF node it moved the node from 0.55 to 0.73 V in 250 ns. In
steady track at 1.2 V on the well deck at ss_cold the input gate's p-fet carried 0.5 nA to 4.0 µA with the kit's
junction (run d1_well_sc) and 3 to 108 nA without its series resistance (run j0_sc), so the false current also
reached the input in every bench.

With the copy without rs the same block deck gives 10.9 fF at 0.52 V of reverse bias and 12.8 fF at zero bias at
ss_cold and −40 °C, with a smooth current, and the floating node holds its charge. The series resistance of a 15 µm² junction has no bearing
on its charge or its bias at these currents. The well deck reads 0.676 V at ss_cold and 0.519 V at tt (runs
j1_well_sc and j1_well_tt, extracted core) against 0.675 V and 0.519 V with the kit's model, and its run at
ss_cold took 93 s in place of 231 s, since the time step no longer follows the noise. No other bench was rerun for
this change alone.
