EBESH stress: gate-to-channel voltage of every MOS during the 0.8 V steps and the full-scale tone

.param vdd=1.8 vcm=0.8 ibias=10u
.param period=500n tone=968.75k
.include ../cells/ebesh_th.spice
.include fixture.spice

xdut vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th
* the clock starts high, so the operating point is the track state, in which x and inn have a DC path
vclock clock_source 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

* steps of 0.8 V up and down, mid-hold, for four periods, then the tone from vcm
vstep step 0 pwl(0 0.4 {0.75*period} 0.4 {0.75*period+1n} 1.2 {1.75*period} 1.2 {1.75*period+1n} 0.4
+ {2.75*period} 0.4 {2.75*period+1n} 1.2 {3.75*period} 1.2 {3.75*period+1n} {vcm})
vtone source step sin(0 0.4 {tone} {4*period})
rsource source vin 1k

* the stress command keeps steps to 20 ps or less from 1 ns before to 25 ns after every clock edge
.tran 1n {8*period} 0 1n

.end
