# S1's well forward-biased during the supply ramp

The well bench ramps the supply, vcm and the bias together, as the power-up stress bench does, with the input
rising with the supply to 1.2 V and the clock starting at the end of the ramp. The largest forward voltage of S1's
drain junction (the isolated p-well, tied to the bottom plate, against node a) was 0.55 V at tt, 0.66 V at ss_cold
and 0.40 V at ff_hot, all during the ramp or at the first track start after it (well bench, extracted core). At
every later track start and hold start, after 0.8 V steps and through a full-scale tone, every junction of the well
stayed within 0.033 V of zero bias, and the deep n-well junctions never reached 3 mV.

The phase generator comes out of the ramp in track, with p1 high. The break-before-make pair then opens the input
gate and joins the well to vin, which is near 1 V, while the boost capacitor has never been charged, so S1's gate
sits near 0.5 V and S1 is off. Node a stays on Cs near 0.3 to 0.5 V, and the junction from the well to a conducts
until the first hold start clears the bottom plate.

This is not mended, and the mechanism above is only part of it. One attempt was run: en was made a three-input NOR
whose third input, the inverse of the node stack (the boosted gate as Mguard passes it, below vddl), keeps the
input gate open until the gate has been boosted. The well bench still read 0.669 V at ss_cold and 0.517 V at tt,
with the peak at the end of the ramp (well bench, extracted core, runs f1_well_sc and f1_well_tt). So the well is
lifted by another path as well. The most likely one is the boost capacitor: while clear is low, Mbottom leaves the
bottom plate floating, and the top plate, charged towards vddl through Mcharge as the supply rises, carries it up.
The same attempt cost 0.009 pC of edge charge at tt (the extra track on stack) and put the gate stress at ss_cold
at −39 mV, so it was not kept. The next step is to hold Mbottom on, and the input gate open, from power-up until
the first hold phase has charged the boost capacitor. The row junction_forward stands in signoff/pending until then.
