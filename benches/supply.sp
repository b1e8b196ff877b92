EBESH supply: mean vdd current over 8 periods of a mid-scale tone at 2 MS/s

.param vdd=1.8 vcm=0.8 ibias=10u
.param period=500n tone=968.75k
.include ../cells/ebesh_th.spice
.include fixture.spice

xdut vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclock clock_source clk 50
vsignal source 0 sin({vcm} 0.4 {tone})
rsource source vin 1k

* the reference current is drawn from vdd too, so it is counted
.save i(vsupply)
.tran 1n {10*period}

.meas tran idd_ua avg par('-1e6*i(vsupply)') from={2*period} to={10*period}

.end
