# Delay ramps kicked beyond the rails

The phase generator's delays were inverters starved by a 1 µm channel into a small MIM capacitor. Their gate-to-channel capacitance coupled each fast input edge into the ramp node, which swung to -0.23 V and 1.97 V and put 2.03 V across the next inverter (whole macro, tt, 10 ps step). Each delay is now a minimum inverter, a res_high_po resistor and the MIM capacitor, so the ramp is filtered and only crosses the threshold mid-rail, and the worst stress in the delay stages fell to 1.84 V at tt.
