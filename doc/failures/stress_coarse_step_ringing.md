# False stress from coarse steps after the fine windows

The stress bench had a 10 ps step ceiling over its whole 4 µs, which took 219 s at tt and 228 s at ss_cold. The
fine steps were first kept only from 1 ns before to 6 ns after each clock edge, with a 1 ns ceiling elsewhere. Part
of every track start lies beyond that window, since the boosted gate of S1 settles 7 to 11 ns after the clock
rises, and at ss_cold the switches' last kicks come about 20 ns after either edge. The first 1 ns steps then met
these edges, and the trapezoidal rule swung from one point to the next by up to 40 mV on the phase logic nodes. This
read as stress that the 10 ps run did not have. XMgap2a gained 12 mV at tt, and XMdischargepa gained 38 mV at
ss_cold, where the margin fell from 50.0 mV to 16.4 mV. S1 lost 61 mV at tt, because its peak fell between coarse
steps (stress bench, tt and ss_cold, schematic, build/stress/win1_stress_*).

The windows now run from 1 ns before to 25 ns after every edge, with a breakpoint every 20 ps inside them. Every
device's largest stress is then within 0.33 mV of the 10 ps run at tt and ss_cold, the worst device is still
XMp2bn (59.06 mV against 59.14 mV at tt, 50.14 mV against 50.04 mV at ss_cold), and a run takes 54 s (stress bench,
build/stress/win4_stress_*, schematic).
