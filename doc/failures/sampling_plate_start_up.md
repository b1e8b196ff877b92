# Sampling plate lifted above vdd at the first track start

In hold the plate x and the op-amp input have no DC path, so the operating point left x at 0.16 V with the op-amp railed and a at 1.79 V. S2 closed with p1, before the bootstrap had turned S1 on, and lifting x to vcm pushed a to 2.40 V through Cs while S1 and S4 were off (whole macro with the 0.8 V steps, tt, 10 ps step: 2.44 V from gate to drain of S1). p1e now rises only when the delayed copy of p1 (track_done) is high, so S1 holds a when S2 closes and x takes the difference, clamped by the drain junctions near -0.6 V, which brought S1 down to 1.83 V. In the 3 to 6 ns before S2 closes x follows a, and on a 0.8 V step up at ss_cold it reaches 1.61 V against a 1.6 V supply, which is left open.
