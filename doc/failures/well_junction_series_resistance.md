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
