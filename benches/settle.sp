EBESH settle: 0.8 V step held at 2 MS/s against the same sample at 0.5 MS/s

.param vdd=1.8 vcm=0.8 ibias=10u
.param fast=500n slow=2u
.param low=0.4 high=1.2
.include ../cells/ebesh_th.spice
.include fixture.spice

* copy at 2 MS/s
xfast vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {fast/2-1n} {fast})
rclock clock_source clk 50
rsource source vin 1k

* reference copy at 0.5 MS/s
xslow vin_slow vout_slow vcm clk_slow ibias_slow vss vss vss vss vss vdd vss ebesh_th
ireference_slow vdd ibias_slow {ibias}
vclock_slow clock_slow_source 0 pulse(0 {vdd} 0 1n 1n {slow/2-1n} {slow})
rclock_slow clock_slow_source clk_slow 50
rsource_slow source vin_slow 1k
xload_slow vout_slow vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1

* step in the hold that both copies share
vsignal source 0 pwl(0 {low} 3.3u {low} 3.301u {high})

.options reltol=1e-5 vntol=1e-7
.save v(vout) v(vout_slow)
.tran 1n 6u

.meas tran held_fast find v(vout) at={4u-3n}
.meas tran held_slow find v(vout_slow) at={6u-3n}
.meas tran held_slow_low find v(vout_slow) at={4u-3n}
.meas tran error_mv param='1000*abs(held_fast-held_slow)'
.meas tran gain_error_pct param='100*((held_slow-held_slow_low)/(high-low)-1)'

.end
