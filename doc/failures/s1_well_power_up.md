# S1's well forward-biased during the supply ramp

The well bench ramps the supply, vcm and the bias together, as the power-up stress bench does, with the input
rising with the supply to 1.2 V and the clock starting at the end of the ramp. The largest forward voltage of S1's
drain junction (the isolated p-well, tied to the bottom plate, against node a) was 0.52 V at tt, 0.67 V at ss_cold
and 0.39 V at ff_hot, all during the ramp (well bench, CI run of commit 2da6514, extracted core). In runs
made while designing, on a slightly earlier bootstrap, every later track start and hold start, after 0.8 V steps
and through a full-scale tone, kept every junction of the well within 0.033 V of zero bias, and the deep n-well
junctions never reached 3 mV.

The first reading of it was that the phase generator comes out of the ramp in track, with p1 high, so that the
break-before-make pair joins the well to vin while the boost capacitor has never been charged and S1 is off. The
attempts below show that the path is the input gate's p-fet while the supply is still low.

This is not mended. The first attempt followed that reading: en was made a three-input NOR
whose third input, the inverse of the node stack (the boosted gate as Mguard passes it, below vddl), keeps the
input gate open until the gate has been boosted. The well bench still read 0.669 V at ss_cold and 0.517 V at tt,
with the peak at the end of the ramp (well bench, extracted core, runs f1_well_sc and f1_well_tt). So the well is
lifted by another path. The same attempt cost 0.009 pC of edge charge at tt (the extra track on stack) and put the gate stress at ss_cold
at −39 mV, so it was not kept.

A second attempt made clear an AND-OR-invert of p1, late, en and a buffered copy of stack, so that Mbottom lets go of
the bottom plate only once the gate has its charge. It read 0.667 V at ss_cold and 0.511 V at tt (runs f2_well_sc
and f2_well_tt) and lowered the stress margin at ss_cold to 28.0 mV, so it was not kept either. The well deck of
that attempt, rerun at tt with the bootstrap's nodes saved, showed the path. While the supply is below about
1.3 V the inner-rail logic cannot hold its outputs at the rails: clear, en and the other control nodes sit between
0.1 and 0.4 V, so Mbottom is off. enb was not saved, but its driver sits on the same rails and cannot hold it high,
so the input gate's p-fet, whose source is vin at two thirds of the supply, most likely conducts. The bottom plate and the well follow vin, while S1, whose gate has no boost yet, leaves node a
on Cs. The forward bias peaks at 0.46 V at 70 ns, just before the logic comes up, and vanishes once clear rises at
about 75 ns. At ss_cold the logic comes up only at the end of the ramp.

So the fault is one of the supply ramp itself, and any control of the input gate from the inner-rail logic is too
late. A mend needs the input gate's p-fet held off by a node that is high from the first tens of millivolts of
supply, for example its gate pulled to vdd through a device that needs no logic, or the well tied to node a rather
than to vin until the supply is up. The row junction_forward stands in signoff/pending until then.
