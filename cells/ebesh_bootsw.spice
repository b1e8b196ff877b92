.subckt ebesh_bootsw vin a p1 p1b vdd vss bottom

* inner rails
* The control logic runs between vssh and vddl, about 3.6 % of the supply inside the rails, and the boost
* capacitor charges to vddl. The kicks on the plates and on the gate at track start then stay within
* the supply across every device.
XRtop vdd vddl vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1 $ about 4 kohm, 65 mV at 1.8 V
XRmidupper vddl middle vss sky130_fd_pr__res_high_po W=0.35 L=49 mult=1 m=1 $ with Rmidlower about 17 uA at 1.8 V
XRmidlower middle vssh vss sky130_fd_pr__res_high_po W=0.35 L=49 mult=1 m=1 $ the joint gives Mready half the supply
XRbot vssh vss vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
XCvddl vddl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 mult=1 m=1 $ recharges the boost capacitor
XCvssh vssh vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 mult=1 m=1

* sampling switch
* S1 sits alone in an isolated p-well whose tap is the bottom plate, so its body follows vin in track and
* rests at vss in hold. The deep n-well under it and its n-well ring are tied to vdd. Magic extracts no
* well junctions, so the bottom plate is a port and the well's junction to the deep n-well is added beside
* the core in ebesh_sampling (ebesh_th.spice), with the area and edge that layout/core.py draws.
XMS1 a gate vin bottom sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 mult=1 m=1 $ the track time constant moves by 29 ohm of Ron over the input range at ss_cold

* boost capacitor
XCboost top bottom sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1 mult=1 m=1 $ a 14.5 um square gained nothing at ss_cold, since S1 no longer sets THD there

* input gate
* A transmission gate driven from the logic, not from the boosted gate, joins the bottom plate to vin only
* while Mbottom is off, so vin never sees a path to vss. en and clear are a break-before-make pair of NORs.
XMinputn bottom en vin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.04 nrs=0.04 sa=0 sb=0 sd=0 mult=1 m=1 $ weakest near vcm at ss_cold, where a slow bottom plate lags vin and raises the fitted Ron; 3.5 um holds the Ron swing to 25 ohm there
XMinputp bottom enb vin vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.028 nrs=0.028 sa=0 sb=0 sd=0 mult=1 m=1 $ wider adds junction charge at each track start

* power-up hold
* Until the supply passes about 0.95 V at ss_cold the inner-rail logic drives neither enb nor clear, and
* Mcharge fills the top plate from vddl while the bottom plate floats. Mlift and Cenb pull enb up instead,
* which holds the input gate's p-fet off, and the enb inverter overrides Mlift once the logic is up. Mlift
* runs from vddl, whose lag behind vdd in the ramp keeps its gate further inside the supply than a source at
* vdd and a gate at vssh would.
XMlift enb vss vddl vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 $ 0.6 uA at ss_cold and 1.5 uA at ff_hot while enb is low, lvt like the gate it holds off
* The node start stays high until half the supply turns Mready on, above 1.15 V at ss_cold and 0.85 V at ff_hot,
* which is after the logic is up at each corner. Mkeep holds the bottom plate at vss meanwhile. It is gated
* by start rather than enb, because an enb-gated keeper overlaps the input gate at each track start and
* added 0.016 pC to the charge drawn from a 1.2 V input at tt.
XMstart start vss vddl vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 $ the same pull-up as Mlift
XMready start middle vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 $ start under 0.07 V at full supply at every corner
XMkeep bottom start vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 $ 16 nA with 0.5 V on its gate at ss_cold, against Mcharge's leakage into the top plate
XCstart start vdd sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 mult=1 m=1 $ lifts start with a fast supply ramp, as Cenb does enb; 8 um against the 20 fF of its wiring to vss holds the well at ss_cold

* track side
XMtop gate steer top top sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.09333 nrs=0.09333 sa=0 sb=0 sd=0 mult=1 m=1 $ well on top, the highest node, narrow to slow the charge share
XMfollow steer gate bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMkick steer track bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum, steer drains into the bottom plate through it

* hold side
XMcharge top gate vddl top sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMbottom bottom clear vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.02333 nrs=0.02333 sa=0 sb=0 sd=0 mult=1 m=1 $ holds the bottom plate while the gate takes its charge
* Mpull sits in Mtop's well, on the top plate, beside Mkick and Mfollow, which keeps steer's track short. In track
* the top plate is vin above vddl, which only turns Mpull off harder.
XMpull steer track vddl top sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum, its channel charge kicks steer at track start
XMguard gate vddl stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1 $ keeps the boosted gate off Moff
XMoff stack clear off_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1 $ the gate empties as soon as clear rises
XMrest off_stack p1b vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1

* clock logic
* At track start the gate takes its charge while Mbottom holds the bottom plate, and the input gate closes
* only after clear has fallen. At hold start the input gate opens first, and clear then turns on Mbottom
* and the gate's discharge path together. Mbottom is far stronger than the stack of Mguard, Moff and Mrest,
* so the bottom plate reaches vss before the gate falls. Either order the other way round lifts the top
* plate more than vdd above the gate of Mcharge or joins vin to vss.
* The input gate's drivers run on the inner rails too, because rail-to-rail drivers there were kicked
* past the supply by their own input edges.
XMlaten late p1b vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMlatep late p1b vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XClate late vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 mult=1 m=1 $ holds the bottom plate until the gate has its charge at ss_cold
XMreqna reqb p1 mreq_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMreqnb mreq_stack late vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMreqpa reqb p1 vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMreqpb reqb late vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
* clear is the AND-OR-invert of p1, late and en, so it needs no inverted copy of the request
XMclearna clear p1 mclear_nstack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 mult=1 m=1
XMclearnc mclear_nstack late vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 mult=1 m=1
XMclearnb clear en vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMclearpa mclear_stack p1 vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMclearpc mclear_stack late vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMclearpb clear en mclear_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMclearbn clearb clear vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMclearbp clearb clear vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMenna en reqb vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMennb en clear vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMenpa men_stack reqb vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMenpb en clear men_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMenbn enb en vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMenbp enb en vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMdischargena discharge p1 vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMdischargenb discharge clearb vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMdischargepa mdischarge_stack p1 vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 mult=1 m=1
XMdischargepb discharge clearb mdischarge_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 mult=1 m=1
XMtrackn track discharge vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMtrackp track discharge vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 mult=1 m=1

* edge shaping
* Loads on the control nodes slow their edges, so that the overlaps of Mkick, Mpull and Moff push
* steer and the gate less far beyond the rails at track start.
XCtrack track vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 mult=1 m=1
XCdischarge discharge vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1
XCclear clear vdd sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1 $ holds clear within the supply against the kicks of late, track and discharge beside it, and lifts it with a fast supply ramp
XCstack stack vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 mult=1 m=1
XCenb enb vdd sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1 $ keeps the input gate's pfet within the supply as it closes, and lifts enb with the supply faster than Mlift can
XCsteer steer bottom sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1 $ on the bottom plate, which steer follows in track, so vin does not charge it at each track start

.ends ebesh_bootsw
