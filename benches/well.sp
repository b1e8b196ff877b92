EBESH well: forward voltage of the junctions of S1's isolated p-well, from power-up through 0.8 V steps and the tone

.param vdd=1.8 vcm=0.8 ibias=10u
.param period=500n ramp=100n tone=968.75k
.param start={ramp+3*period}
.include ../cells/ebesh_th.spice

* the powerup bench's ramps, the supply after 1 ns at zero and the references 9 ns behind it
vsupply vdd 0 pwl(0 0 1n 0 {ramp} {vdd})
vground vss 0 0
vreference vcm 0 pwl(0 0 10n 0 {ramp} {vcm})
ireference vdd ibias pwl(0 0 10n 0 {ramp} {ibias})
xload vout vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1

xdut vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th

* the clock starts as the supply reaches its level
vclock clock_source 0 pulse(0 {vdd} {ramp} 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

* input
* The input ramps with the supply to the top of its range and rests there for three periods. Steps of
* 0.8 V down and up follow mid-hold, so that a track start finds a still holding the other end of the
* range, then the tone from vcm.
vstep step 0 pwl(0 0 {ramp} 1.2 {start+0.75*period} 1.2 {start+0.75*period+1n} 0.4
+ {start+1.75*period} 0.4 {start+1.75*period+1n} 1.2 {start+2.75*period} 1.2 {start+2.75*period+1n} {vcm})
vtone source step sin(0 0.4 {tone} {start+3*period})
rsource source vin 1k

* forward voltage of each junction, p side less n side
* The well is the core's own port, the bottom plate, so these probes hold on the schematic and on the
* extracted core alike. well_deep is the bias of the junction that ebesh_sampling adds.
bdrain well_drain 0 v=v(xdut.xopen.xsampling.well)-v(xdut.xopen.xsampling.xcore.a)
bsource well_source 0 v=v(xdut.xopen.xsampling.well)-v(vin)
bdeep well_deep 0 v=v(xdut.xopen.xsampling.well)-v(vdd)
bsubstrate well_substrate 0 v=v(vss)-v(vdd)

* fine steps
* Every corner of a pulse train ends a time step, and the steps after it grow from a few picoseconds, so
* corners 36 ps apart keep every step under 20 ps (40 ps apart allowed 21 ps). The trains cover the ramp
* and the first clock edge, and 1 ns before to 25 ns after every later edge.
vfine_ramp fine_ramp 0 pulse(0 1 0 36p 36p 36p 108p 1167)
vfine_01 fine_01 0 pulse(0 1 {ramp+1*period/2-1n} 36p 36p 36p 108p 241)
vfine_02 fine_02 0 pulse(0 1 {ramp+2*period/2-1n} 36p 36p 36p 108p 241)
vfine_03 fine_03 0 pulse(0 1 {ramp+3*period/2-1n} 36p 36p 36p 108p 241)
vfine_04 fine_04 0 pulse(0 1 {ramp+4*period/2-1n} 36p 36p 36p 108p 241)
vfine_05 fine_05 0 pulse(0 1 {ramp+5*period/2-1n} 36p 36p 36p 108p 241)
vfine_06 fine_06 0 pulse(0 1 {ramp+6*period/2-1n} 36p 36p 36p 108p 241)
vfine_07 fine_07 0 pulse(0 1 {ramp+7*period/2-1n} 36p 36p 36p 108p 241)
vfine_08 fine_08 0 pulse(0 1 {ramp+8*period/2-1n} 36p 36p 36p 108p 241)
vfine_09 fine_09 0 pulse(0 1 {ramp+9*period/2-1n} 36p 36p 36p 108p 241)
vfine_10 fine_10 0 pulse(0 1 {ramp+10*period/2-1n} 36p 36p 36p 108p 241)
vfine_11 fine_11 0 pulse(0 1 {ramp+11*period/2-1n} 36p 36p 36p 108p 241)
vfine_12 fine_12 0 pulse(0 1 {ramp+12*period/2-1n} 36p 36p 36p 108p 241)
vfine_13 fine_13 0 pulse(0 1 {ramp+13*period/2-1n} 36p 36p 36p 108p 241)
vfine_14 fine_14 0 pulse(0 1 {ramp+14*period/2-1n} 36p 36p 36p 108p 241)
vfine_15 fine_15 0 pulse(0 1 {ramp+15*period/2-1n} 36p 36p 36p 108p 241)
vfine_16 fine_16 0 pulse(0 1 {ramp+16*period/2-1n} 36p 36p 36p 108p 241)
vfine_17 fine_17 0 pulse(0 1 {ramp+17*period/2-1n} 36p 36p 36p 108p 241)
vfine_18 fine_18 0 pulse(0 1 {ramp+18*period/2-1n} 36p 36p 36p 108p 241)
vfine_19 fine_19 0 pulse(0 1 {ramp+19*period/2-1n} 36p 36p 36p 108p 241)

* the startup bench's reltol, without which ff_hot stops on a timestep too small as the ramp starts
.options reltol=1e-5
.save v(well_drain) v(well_source) v(well_deep) v(well_substrate)
.tran 1n {ramp+9.5*period+26n} 0 1n

.meas tran well_drain_v max v(well_drain)
.meas tran well_source_v max v(well_source)
.meas tran well_deep_v max v(well_deep)
.meas tran well_substrate_v max v(well_substrate)
.meas tran junction_forward_v param='max(max(well_drain_v,well_source_v),max(well_deep_v,well_substrate_v))'

.end
