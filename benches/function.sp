EBESH function: 8-level staircase sampled and held at 2 MS/s

.param vdd=1.8 vcm=0.8 ibias=10u
.param period=500n
.param low=0.4 rise=0.8/7
.include ../cells/ebesh_th.spice
.include fixture.spice

xdut vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th

* clock: high is track, 1 ns edges through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

* staircase: three warm-up periods at the lowest level, then one level per period, changed mid-hold
vsignal source 0 pwl(0 {low}
+ {2.75*period} {low} {2.75*period+1n} {low+1*rise}
+ {3.75*period} {low+1*rise} {3.75*period+1n} {low+2*rise}
+ {4.75*period} {low+2*rise} {4.75*period+1n} {low+3*rise}
+ {5.75*period} {low+3*rise} {5.75*period+1n} {low+4*rise}
+ {6.75*period} {low+4*rise} {6.75*period+1n} {low+5*rise}
+ {7.75*period} {low+5*rise} {7.75*period+1n} {low+6*rise}
+ {8.75*period} {low+6*rise} {8.75*period+1n} {low+7*rise})
rsource source vin 1k

.options reltol=1e-5
.save v(vout)
.tran 1n {11*period}

* held values at the end of each hold
.meas tran held0 find v(vout) at={3*period-3n}
.meas tran held1 find v(vout) at={4*period-3n}
.meas tran held2 find v(vout) at={5*period-3n}
.meas tran held3 find v(vout) at={6*period-3n}
.meas tran held4 find v(vout) at={7*period-3n}
.meas tran held5 find v(vout) at={8*period-3n}
.meas tran held6 find v(vout) at={9*period-3n}
.meas tran held7 find v(vout) at={10*period-3n}

* errors against the mid-level offset
.meas tran offset_mv param='500*(held3+held4-2*low-7*rise)'
.meas tran held_error_mv param='1000*max(max(max(abs(held0-low-offset_mv/1000),abs(held1-low-rise-offset_mv/1000)),max(abs(held2-low-2*rise-offset_mv/1000),abs(held3-low-3*rise-offset_mv/1000))),max(max(abs(held4-low-4*rise-offset_mv/1000),abs(held5-low-5*rise-offset_mv/1000)),max(abs(held6-low-6*rise-offset_mv/1000),abs(held7-low-7*rise-offset_mv/1000))))'

.end
