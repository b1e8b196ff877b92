EBESH phases: edges of p1e, p1 and p2 against clk at half the supply, after four periods of warm-up

.param vdd=1.8 vcm=0.8 ibias=10u
.param period=500n
.param window=20n
.include ../cells/ebesh_th.spice
.include fixture.spice

xdut vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th

* clock: high is track, 1 ns edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

vsignal source 0 {vcm}
rsource source vin 1k

* steps of 20 ps or less from 1 ns before each measured clock edge to 20 ns after it
* The pulses' corners are breakpoints, which cut the step there, while the warm-up runs at up to 1 ns.
* ngspice's own step control alone put p1e rise to p1 rise 0.19 ns off.
.param fine=20p pulses={(window+1n)/(4*fine)+1}
vfine_track fine_track 0 pulse(0 1 {4*period-1n} {fine} {fine} {fine} {4*fine} {pulses})
vfine_hold fine_hold 0 pulse(0 1 {4.5*period-1n} {fine} {fine} {fine} {4*fine} {pulses})
vfine_next fine_next 0 pulse(0 1 {5*period-1n} {fine} {fine} {fine} {4*fine} {pulses})

.save v(clk) v(xdut.xopen.p1e) v(xdut.xopen.p1) v(xdut.xopen.p2)
.tran 1n {5*period+window}

* edges of the fifth period, track first
.meas tran clk_rise_s when v(clk)={vdd/2} rise=1 td={4*period-1n}
.meas tran p2_fall_s when v(xdut.xopen.p2)={vdd/2} fall=1 td={4*period-1n}
.meas tran p1e_rise_s when v(xdut.xopen.p1e)={vdd/2} rise=1 td={4*period-1n}
.meas tran p1_rise_s when v(xdut.xopen.p1)={vdd/2} rise=1 td={4*period-1n}
.meas tran clk_fall_s when v(clk)={vdd/2} fall=1 td={4.5*period-1n}
.meas tran p1e_fall_s when v(xdut.xopen.p1e)={vdd/2} fall=1 td={4.5*period-1n}
.meas tran p1_fall_s when v(xdut.xopen.p1)={vdd/2} fall=1 td={4.5*period-1n}
.meas tran p2_rise_s when v(xdut.xopen.p2)={vdd/2} rise=1 td={4.5*period-1n}
.meas tran p2_fall_next_s when v(xdut.xopen.p2)={vdd/2} fall=1 td={5*period-1n}

* intervals
.meas tran clk_fall_to_p1e_fall_ns param='1e9*(p1e_fall_s-clk_fall_s)'
.meas tran p1e_fall_to_p1_fall_ns param='1e9*(p1_fall_s-p1e_fall_s)'
.meas tran gap_hold_ns param='1e9*(p2_rise_s-p1_fall_s)'
.meas tran clk_rise_to_p2_fall_ns param='1e9*(p2_fall_s-clk_rise_s)'
.meas tran gap_track_ns param='1e9*(p1e_rise_s-p2_fall_s)'
.meas tran p1e_rise_to_p1_rise_ns param='1e9*(p1_rise_s-p1e_rise_s)'
.meas tran p1_high_ns param='1e9*(p1_fall_s-p1_rise_s)'
.meas tran p2_high_ns param='1e9*(p2_fall_next_s-p2_rise_s)'
.meas tran gap_ns param='min(gap_hold_ns,gap_track_ns)'

.end
