# Start-up transient stopped as the ramp began

The startup bench stopped with a timestep too small 0.4 ps into the supply ramp at ff_hot with vdd at 1.6 V, at node mr7 of the trim DAC, and at ff with res and cap high, 1.95 V and 105 °C, at its node unit (startup bench, schematic). At that instant every node is within a few microvolts of zero and held only by devices that are off. The stop needed vcm to begin its ramp in the same step as the supply. With vcm starting 1 ns later the ff_hot case ran, and 9 ns later both did, while a smooth raised-cosine ramp of all three sources, and reltol from 1e-3 to 1e-5, still stopped. A deck of the trim DAC and the bias alone stopped the same way, and ran once the enable switches XE0 to XE3 were taken out, but no single device or model was found at fault.

vcm and the reference current now start 9 ns after the supply, as they do in the product, where both are made from it. The wake-up is then 1.10 µs at ff_hot with 1.6 V, 1.60 µs at tt and ff_hot, 2.10 µs at ss_cold, and 2.10 µs at ff with res and cap high, 1.95 V and 105 °C (startup bench, schematic). The cells as they were before the diffusion resistances were given also run with these ramps.
