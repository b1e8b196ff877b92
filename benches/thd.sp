EBESH thd: 64 held samples of 0.8 Vpp at 968.75 kHz, 31 cycles

.param vdd=1.8 vcm=0.8 ibias=10u
.param period=500n tone=968.75k
.include ../cells/ebesh_th.spice
.include fixture.spice

xdut vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclock clock_source clk 50
vsignal source 0 sin({vcm} 0.4 {tone})
rsource source vin 1k

* two warm-up periods, then 64 samples held until 3 ns before each track
.options reltol=1e-5
.save v(vin) v(vout)
.tran 1n 33u

.control
run
wrdata held.txt v(vin) v(vout)
.endc

.end
