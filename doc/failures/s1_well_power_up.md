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

This is not mended. The input gate must stay open until the boost capacitor has been charged once, for example by
holding en low until the first hold phase has run, which needs a state element that the phase logic does not have.
The row junction_forward stands in signoff/pending until then.
