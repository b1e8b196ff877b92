EBESH well_slow: forward voltage of the junctions of S1's isolated p-well through a 20 us supply ramp

.param vdd=1.8 vcm=0.8 ibias=10u
.param period=500n ramp=20u
.include ../cells/ebesh_th.spice

* the well bench's ramps, stretched to a regulator's fast soft start
vsupply vdd 0 pwl(0 0 1n 0 {ramp} {vdd})
vground vss 0 0
vreference vcm 0 pwl(0 0 10n 0 {ramp} {vcm})
ireference vdd ibias pwl(0 0 10n 0 {ramp} {ibias})
xload vout vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1

xdut vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th

* the clock starts as the supply reaches its level
vclock clock_source 0 pulse(0 {vdd} {ramp} 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

* the input rises with the supply to the top of its range
vsource source 0 pwl(0 0 {ramp} 1.2)
rsource source vin 1k

* forward voltage of each junction, p side less n side
bdrain well_drain 0 v=v(xdut.xopen.xsampling.well)-v(xdut.xopen.xsampling.xcore.a)
bsource well_source 0 v=v(xdut.xopen.xsampling.well)-v(vin)
bdeep well_deep 0 v=v(xdut.xopen.xsampling.well)-v(vdd)
bsubstrate well_substrate 0 v=v(vss)-v(vdd)

* fine steps
* The ramp itself moves every node by less than 1 mV in 5 ns, so steps of 5 ns serve there. Pulse trains as
* in the well bench keep steps under 20 ps from 1 ns before to 34 ns after each of the first four clock edges.
vfine_00 fine_00 0 pulse(0 1 {ramp-1n} 36p 36p 36p 108p 241)
vfine_01 fine_01 0 pulse(0 1 {ramp+1*period/2-1n} 36p 36p 36p 108p 241)
vfine_02 fine_02 0 pulse(0 1 {ramp+2*period/2-1n} 36p 36p 36p 108p 241)
vfine_03 fine_03 0 pulse(0 1 {ramp+3*period/2-1n} 36p 36p 36p 108p 241)

.options reltol=1e-5
.save v(well_drain) v(well_source) v(well_deep) v(well_substrate)
.tran 1n {ramp+2*period} 0 5n

.meas tran well_drain_v max v(well_drain)
.meas tran well_source_v max v(well_source)
.meas tran well_deep_v max v(well_deep)
.meas tran well_substrate_v max v(well_substrate)
.meas tran junction_forward_v param='max(max(well_drain_v,well_source_v),max(well_deep_v,well_substrate_v))'

.end
