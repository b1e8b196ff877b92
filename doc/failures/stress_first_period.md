# Overstress in the first period from a railed start

The stress bench first started with the clock low, so its operating point was the hold state, in which x and inn reach only capacitors and off switches. ngspice settles them through gmin, with the op-amp at a rail, and at the first track start the output slews down from the rail, the Miller capacitor pulls trimp 0.22 mV below vss, and XM6 sees 0.22 mV more than vdd (stress bench, tt, clock starting low, after the inner-rail changes). The bench now starts with the clock high, in the track state, where S2 and S3 give x and inn a DC path, and the worst device of the macro is then 50 mV under the supply at ss_cold. The railed start is a state that only power-up reaches, and no bench judges the stress at power-up yet, so it stands on the list of open items.
