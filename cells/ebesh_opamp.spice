.subckt ebesh_opamp inp inn out trimp trimn vbn vdd vss

* nrd and nrs are 0.14/W with W over all fingers, since each finger reaches its contact 0.14 um from the
* gate and the fingers are in parallel.

* input pair
XM1 trimp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=90 nf=9 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.001556 nrs=0.001556 sa=0 sb=0 sd=0 mult=1 m=1 $ trim replica density, 90 um2 for offset
XM2 trimn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=90 nf=9 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.001556 nrs=0.001556 sa=0 sb=0 sd=0 mult=1 m=1

* tail
XM5 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=72 nf=9 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.001944 nrs=0.001944 sa=0 sb=0 sd=0 mult=1 m=1 $ 4.5x the vbn diode, 45 uA for slewing into Cc

* mirror load
XM3 trimn trimn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.002333 nrs=0.002333 sa=0 sb=0 sd=0 mult=1 m=1 $ long for first-stage gain
XM4 trimp trimn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.002333 nrs=0.002333 sa=0 sb=0 sd=0 mult=1 m=1

* second stage
XM6 out trimp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=225 nf=30 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.0006222 nrs=0.0006222 sa=0 sb=0 sd=0 mult=1 m=1 $ load density at 150 uA
XM7 out sink_gate vss vss sky130_fd_pr__nfet_01v8 L=3 W=45 nf=15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.003111 nrs=0.003111 sa=0 sb=0 sd=0 mult=1 m=1 $ 15x XM11, gm/Id about 7

* second-stage bias
* The sink runs at about ten times the vbn density so that its gm, and its noise into out, stays well below gm6.
XM8 relay vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 mult=1 m=1 $ copy of the vbn diode, 10 uA
XM9 relay relay vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 mult=1 m=1
XM10 sink relay vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 mult=1 m=1
XM11 sink sink vss vss sky130_fd_pr__nfet_01v8 L=3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 mult=1 m=1 $ one XM7 finger

* bias filters
* Both gates are fed through an RC to keep the bias tree's white noise out of the hold band.
* Slower filters than these (300 kohm) stretched wake-up past 3 us, so the poles sit near 1 MHz.
XR2 sink sink_gate vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1 $ 100 kohm, 0.9 MHz with XC2
XC2 sink_gate vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 mult=1 m=1
XR3 vbn tail_gate vss sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1 $ 50 kohm, 1.8 MHz with XC4
XC4 tail_gate vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 mult=1 m=1

* compensation
XR1 trimp comp vss sky130_fd_pr__res_high_po W=0.35 L=0.5 mult=1 m=1 $ 1.5 kohm, mostly head resistance
XC1 comp out sky130_fd_pr__cap_mim_m3_1 W=62 L=62 MF=1 mult=1 m=1 $ 7.7 pF, hold noise against ss_cold slewing

* output capacitor
* Extra load on out narrows the band of the second-stage and nulling-resistor noise above the loop crossover.
XC3 out vss sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1 mult=1 m=1 $ 7.2 pF

* wire loads
cw_inp inp vss 3f
cw_inn inn vss 3f
cw_tail tail vss 3f
cw_trimp trimp vss 5f $ runs to the trim DAC
cw_trimn trimn vss 5f
cw_comp comp vss 3f
cw_out out vss 8f
cw_vbn vbn vss 3f
cw_tail_gate tail_gate vss 3f
cw_relay relay vss 2f
cw_sink sink vss 3f
cw_sink_gate sink_gate vss 4f $ spans the second stage

.ends ebesh_opamp
