EBESH power-up: supply, vcm, bias and clock start together, with the stress of every MOS taken throughout

.param vdd=1.8 vcm=0.8 ibias=10u
.param period=500n ramp=100n
.include ../cells/ebesh_th.spice

* the startup bench's ramps, the supply after 1 ns at zero and the references 9 ns behind it
vsupply vdd 0 pwl(0 0 1n 0 {ramp} {vdd})
vground vss 0 0
vreference vcm 0 pwl(0 0 10n 0 {ramp} {vcm})
ireference vdd ibias pwl(0 0 10n 0 {ramp} {ibias})
xload vout vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1

xdut vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th

* the clock starts as the supply reaches its level
vclock clock_source 0 pulse(0 {vdd} {ramp} 1n 1n {period/2-1n} {period})
rclock clock_source clk 50
vsignal source 0 pwl(0 0 {ramp} 1.0)
rsource source vin 1k

* the stress command keeps steps to 20 ps or less through the ramp and from 1 ns before to 25 ns after every clock edge
* the startup bench's reltol, without which ff_hot stops on a timestep too small as the ramp starts
.options reltol=1e-5
.tran 1n {ramp+20*period} 0 1n

.end
