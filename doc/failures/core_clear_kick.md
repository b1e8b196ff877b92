# Bootstrap clear node kicked over the supply in the drawn core

With the core extracted, the gate stress margin at ss_cold fell from 50.1 mV on the schematic to −7.2 mV, at the
two fingers of Mbottom 15 ns after the first track start (stress bench, ss_cold, extracted core, on commit
f8e924f). The node clear, which drives Mbottom and rests at vddl, was lifted to 1.607 V on the 1.6 V supply. The
extraction gives clear about 5 fF to discharge, 3.8 fF to track and 2.8 fF to late, the control lines that run
beside it in the drawn row, against the 2 fF that the schematic's wire load had estimated, so their edges kick it
harder than the 2 × 2 µm MIM on clear could hold. The same run at the crossing of slow devices with fast passives
gave −2.0 mV.

XCclear is now a 4 × 4 µm MIM, drawn in the same place. The margin is 32.7 mV at ss_cold, 28.0 mV at that crossing
and 48.8 mV at the slow cold crossing with the high supply, and the worst device is now Mlaten at a hold start
(stress bench, extracted core, with the larger capacitor).
