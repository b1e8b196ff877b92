# Bootstrap control edges kicking steer and the gate

At track start the rising edge of track coupled through Mpull and Mkick into steer while only the turning-off Mpull held it, steer rose to 1.87 V, and the turn-off of Moff pulled the S1 gate to -0.05 V (whole macro, tt, 10 ps step: 1.91 V on Mtop and Mfollow). Mpull, Mfollow, Mkick and Moff are now minimum width, Mbottom is 3 µm, and small MIM loads slow track, discharge, clear and steer, which brought the worst bootstrap device to 1.83 V at tt (Mbottom, Mcharge) and 1.63 V at ss_cold, still about 30 mV over the supply for about 0.1 ns.
