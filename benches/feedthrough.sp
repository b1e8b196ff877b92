EBESH feedthrough: the 968.75 kHz tone with the clock stopped in hold

.param vdd=1.8 vcm=0.8 ibias=10u
.param tone=968.75k
.include ../cells/ebesh_th.spice
.include fixture.spice

xdut vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th

* one track phase, then hold for the rest of the run
vclock clock_source 0 pwl(0 0 1n {vdd} 250n {vdd} 251n 0)
rclock clock_source clk 50
vsignal source 0 sin({vcm} 0.4 {tone})
rsource source vin 1k

* eight tone cycles from 2 us
.options reltol=1e-5 vntol=1e-8
.save v(vout) v(vin)
.tran 1n 10.4u

.control
run
wrdata tone.txt v(vout) v(vin)
.endc

.end
