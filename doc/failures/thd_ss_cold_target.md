# THD at ss_cold short of the design target

The input switch rework aimed at −80 dBc at every corner on the extracted core. tt and ff_hot reached −95.1 and
−97.1 dBc, but ss_cold stays near −77.5 dBc with HD2 dominant (thd bench, extracted core). Three attempts were
recorded, each a thd run at ss_cold:

| attempt | change | THD, dBc | run |
|---|---|---|---|
| 1 | S1 in an isolated p-well with its body on the bottom plate, input gate off the boosted node, gate and top drawn as short bars (from −70.0 dBc) | −77.7 | a1_thd_sc |
| 2 | hold-start sequence three stages deep, so S1 is off before S4 closes at ss_cold | −77.6 | b4_thd_sc |
| 3 | boost capacitor 14.5 × 14.5 µm and S1 14 µm wide, on top of attempt 2 | −77.6 | e3_thd_sc |

The final sizes, with the wider input gate, gave −77.3 dBc (e4_thd_sc). On the schematic, with no drawn wiring, the
reworked core gave −81.0 dBc at ss_cold (a0_thd_sc), the larger boost capacitor and S1 −80.9 dBc (e1_thd_sc), and
op-amp bias filters ten times faster −81.3 dBc (e2_thd_sc). The model, whose track time constant and pedestal come
from the extracted sampling network at five levels, gave −80.1 dBc for attempt 1 (a1_mt_sc), and the final sizes
give a Ron swing of 29 Ω over the input range at ss_cold (e4_ms_sc). The held error of the thd record is close to a quadratic of the sampled level, about 0.1 mV at ±0.4 V,
while the function bench's slow staircase bows by only about 0.03 mV, so the error is not static and not the
op-amp's DC gain, which is within 2 µV of linear over 0.4 to 1.2 V at ss_cold (hold state with the 10 MΩ DC path).
Its source was not found. The specification's −66 dBc is met with 11 dB to spare.
