# S2's lifted gate drove its bottom plate past the rails

The boost circuit that lifts p1e took four versions before its nodes stayed within the supply. Each was read in the
phases deck at ss_cold, tt and ff_hot on the extracted core, with the boost capacitor's plates, steer and the order
signals saved, and the last one in the stress bench.

In the first version bottom_vss was the NOR of track_req, and the discharge stack of p1e was gated by bottom_vss. At
a track start bottom_vss fell at once, so the bottom plate floated while the top plate shared its charge with p1e,
and the top plate's drop pulled the bottom plate to −0.46 V at ss_cold (run l1_ph). At a hold start Mliftpull, gated
by track_req, lifted steer and, through Mliftfollow, the floating bottom plate to 1.12 V, which took p1e to 2.21 V.

lift, the NOR of p1en and p1n, now holds the bottom plate at vss until p1 rises, after p1e has taken its charge.
With the discharge stack still on bottom_vss it now fought the top plate for p1e at a track start and drained the
top plate from 1.50 to 1.22 V at ss_cold (l2_ph). Gating the stack with p1en ended the fight (l3_ph), but the bottom
plate was still lifted to 1.09 V at a hold start. Mliftpull is now gated by p1e, so it stays off while p1e is high
(l4_ph). The stack on p1en then emptied p1e and the top plate before bottom_vss held the bottom plate, which went to
−0.30 V at tt.

The stack is now Mliftguard, Mliftoff on p1en and Mliftrest on bottom_vss, so it opens early at a track start and
late at a hold start, together with Mliftbottom. The bottom plate then stayed within 0.06 V of vss (s2_phases). The
stress bench then put Mliftfollow 4.4 mV inside the supply at ss_cold (s2_stress): Mliftbottom dropped the bottom
plate faster than p1e could follow the top plate through Mlifttop, so p1e stood 1.595 V above the bottom plate for a
moment. Mlifttop is now 6 µm and Mliftbottom 6 µm. The bottom plate stays within 0.09 V of vss (s2b_phases), and
every device of the boost circuit stays 58 mV or more inside the supply at the three corners, while the worst gate
of the macro is again Mrest of the input bootstrap, 30.3 mV at ss_cold (s2b_stress).
