.subckt ebesh_bias ibias vbn vbt vdd vss

* nrd and nrs are 0.14/W with W over all fingers, since each finger reaches its contact 0.14 um from the
* gate and the fingers are in parallel.

* reference diode
XB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 mult=1 m=1 $ 10 uA

* pmos relay
XB2 relay ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 mult=1 m=1
XB3 relay relay vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 mult=1 m=1
XB4 vbn relay vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 mult=1 m=1
XB6 vbt relay vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1 $ one finger, 2 uA

* output diodes
XB5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 mult=1 m=1
XB7 vbt vbt vss vss sky130_fd_pr__nfet_01v8 L=2 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.04375 nrs=0.04375 sa=0 sb=0 sd=0 mult=1 m=1 $ vbn density at 2 uA

* wire loads
cw_ibias ibias vss 10f $ pin route
cw_relay relay vss 3f
cw_vbn vbn vss 10f $ runs to the op-amp
cw_vbt vbt vss 5f

.ends ebesh_bias
