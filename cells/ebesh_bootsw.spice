.subckt ebesh_bootsw vin a p1 p1b vdd vss

* sampling switch
XMS1 a gate vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ Ron 130 ohm at ss_cold, swing 40 ohm

* boost capacitor
XCboost top bottom sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2 MF=1 mult=1 m=1 $ gate at about 0.84*vdd above vin after sharing with its parasitics

* track side
XMinput bottom gate vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMtop gate steer top top sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ well on top, the highest node
XMfollow steer gate bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMkick steer track bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum, steer drains into the bottom plate through it

* hold side
XMcharge top gate vdd top sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMbottom bottom clear vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMpull steer track vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum, its channel charge kicks steer at track start
XMguard gate vdd stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ keeps the boosted gate off Moff
XMoff stack discharge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum overlap, its turn-off pulls the gate below vss

* clock logic
* The bottom plate is held at vss until the gate has taken its charge from the top plate, and is
* cleared before the gate is discharged. Either order the other way round lifts the top plate more
* than vdd above the gate of Mcharge.
XMlaten late p1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMlatep late p1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XClate late vss sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 mult=1 m=1 $ about 0.5 ns of overlap
XMclearna clear p1 mclear_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMclearnb mclear_stack late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMclearpa clear p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMclearpb clear late vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMdischargena discharge p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMdischargenb discharge late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMdischargepa mdischarge_stack p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMdischargepb discharge late mdischarge_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMtrackn track discharge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMtrackp track discharge vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* edge shaping
* Loads on the control nodes slow their edges, so that the overlaps of Mkick, Mpull and Moff push
* steer and the gate less far beyond the rails at track start.
XCtrack track vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 mult=1 m=1
XCdischarge discharge vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCclear clear vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 mult=1 m=1
XCsteer steer vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 mult=1 m=1

* wire loads
Cw_gate gate vss 3f
Cw_top top vss 8f $ includes the well of Mtop and Mcharge
Cw_bottom bottom vss 6f $ boost capacitor bottom plate to substrate
Cw_steer steer vss 1f
Cw_stack stack vss 1f
Cw_late late vss 1f
Cw_clear clear vss 2f
Cw_discharge discharge vss 2f
Cw_track track vss 2f
Cw_mclear_stack mclear_stack vss 0.5f
Cw_mdischarge_stack mdischarge_stack vss 0.5f
Cw_a a vss 4f
Cw_vin vin vss 4f

.ends ebesh_bootsw
