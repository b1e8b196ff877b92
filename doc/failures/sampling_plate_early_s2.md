# Plate capacitor raised the held trim step

S2 closed about 4 ns after S1 at each track start, and x followed a until it did, so a 0.13 pF MIM capacitor on x had been added to keep x within the supply on a 0.8 V step. That capacitor was most of the parasitic on x, and it made the held offset move 1.113 times as far as the parked one, which put the worst adjacent-code step at about 0.85 mV at the held output (trim bench, tt, schematic).

p1e now follows track_req without the gap delay. It rises 0.3 ns before p1 at tt, and the gate of S1 reaches 1.2 V 1.5 ns after p1e, so S2 holds x at vcm before S1 conducts and x no longer follows a (function bench, tt, 20 ps step, schematic). The capacitor is removed, and the held to parked ratio is 1.027 over 30 mismatch samples at tt. The worst held step of those samples was still 0.825 mV (sample 11), because the whole scale of that sample was high, as in the note on the replica mirrors, so the input difference of the trim replica was cut from vcm/38 to vcm/44 with six more divider units. The worst held step then fell to 0.703 mV at tt, with a span of 8.23 to 10.18 mV against an untrimmed offset of at most 4.64 mV (trim bench, tt, 30 samples, schematic).

The late S2 had been chosen for the first track start from the hold operating point of the old benches, where x rested near 0.15 V with a near vdd. The first periods after power-up are those of the startup bench. From the end of the ramp through the third period a stays at least 118 mV and x at least 341 mV under vdd at tt, ss_cold, ff_hot and ff_hot at 1.6 V, and no plate node rises more than 0.04 mV over the supply during the ramp (startup bench, schematic). The closest approach is at ff with res and cap high, 1.95 V and 105 °C, where S2 lifts a to 34 mV under vdd at the second track start, against 93 mV with the late S2 (startup bench with the crossings' configuration, schematic). The function, settle and thd benches still start from the hold operating point, and at their first track start a now goes 0.6 V over vdd at tt, a state that the product does not reach and that those benches do not judge.
