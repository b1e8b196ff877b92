# Hold settling lost to slewing at ss_cold

A 30 µA tail with an 8.5 pF Miller capacitor (65 µm square) and a 6 pF output capacitor slewed at about 3 V/µs and left 2.2 mV of settling error at ss_cold (settle deck, ss_cold). A longer nulling resistor (2.1 kΩ) in the same loop also slowed the last approach, 0.55 mV at ss_cold with a 7 pF Miller capacitor. The tail went to 45 µA with the input pair widened to 90 µm at the same current density, the trim unit mirror to 1.5 times the replica difference so that the step stays near 0.72 mV, and the nulling resistor to 1.5 kΩ, which gives 0.013 mV at ss_cold.
