.subckt ebesh_trimdac trim0 trim1 trim2 trim3 trim4 trimp trimn vcm vbt vdd vss

* vcm divider
XD0 vcm tap vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1 $ tap at vcm/44
XD1 tap div1 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD2 div1 div2 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD3 div2 div3 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD4 div3 div4 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD5 div4 div5 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD6 div5 div6 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD7 div6 div7 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD8 div7 div8 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD9 div8 div9 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD10 div9 div10 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD11 div10 div11 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD12 div11 div12 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD13 div12 div13 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD14 div13 div14 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD15 div14 div15 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD16 div15 div16 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD17 div16 div17 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD18 div17 div18 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD19 div18 div19 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD20 div19 div20 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD21 div20 div21 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD22 div21 div22 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD23 div22 div23 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD24 div23 div24 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD25 div24 div25 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD26 div25 div26 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD27 div26 div27 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD28 div27 div28 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD29 div28 div29 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD30 div29 div30 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD31 div30 div31 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD32 div31 div32 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD33 div32 div33 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD34 div33 div34 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD35 div34 div35 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD36 div35 div36 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD37 div36 div37 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD38 div37 div38 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD39 div38 div39 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD40 div39 div40 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD41 div40 div41 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD42 div41 div42 vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
XD43 div42 vss vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1

* replica pair
XR1 ra vcm rtail vss sky130_fd_pr__nfet_01v8_lvt L=8 W=32 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.004375 nrs=0.004375 sa=0 sb=0 sd=0 mult=1 m=1 $ input pair density, long for matching
XR2 rb tap rtail vss sky130_fd_pr__nfet_01v8_lvt L=8 W=32 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.004375 nrs=0.004375 sa=0 sb=0 sd=0 mult=1 m=1
XR3 rtail vbt vss vss sky130_fd_pr__nfet_01v8 L=2 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.04375 nrs=0.04375 sa=0 sb=0 sd=0 mult=1 m=1 $ copy of the vbt diode

* replica load, each device two in series, since the lvt pmos mismatch of the replica mirrors set the step's spread
XR4a rb rb mr4 vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 mult=1 m=1
XR4b mr4 rb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 mult=1 m=1
XR5a ra rb mr5 vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 mult=1 m=1
XR5b mr5 rb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.0175 nrs=0.0175 sa=0 sb=0 sd=0 mult=1 m=1
XR6a ra ra mr6 vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 m=1 $ takes the difference
XR6b mr6 ra vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 m=1
XR7a unit ra mr7 vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.02333 nrs=0.02333 sa=0 sb=0 sd=0 mult=1 m=1 $ 1.5x the difference, for the 45 uA tail
XR7b mr7 ra vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.02333 nrs=0.02333 sa=0 sb=0 sd=0 mult=1 m=1

* unit reference
XU0 unit unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1 $ two units, so a sink unit is half the replica difference
XU1 unit unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1

* weighted sinks
XS0_0 sink0 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS1_0 sink1 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS1_1 sink1 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS2_0 sink2 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS2_1 sink2 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS2_2 sink2 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS2_3 sink2 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS3_0 sink3 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS3_1 sink3 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS3_2 sink3 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS3_3 sink3 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS3_4 sink3 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS3_5 sink3 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS3_6 sink3 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XS3_7 sink3 unit vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1

* steering
XE0 steer0 trim0 sink0 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XP0 trimp positive steer0 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XN0 trimn trim4 steer0 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XE1 steer1 trim1 sink1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XP1 trimp positive steer1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XN1 trimn trim4 steer1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XE2 steer2 trim2 sink2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XP2 trimp positive steer2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XN2 trimn trim4 steer2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XE3 steer3 trim3 sink3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XP3 trimp positive steer3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XN3 trimn trim4 steer3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1

* dump to the inner rail while the bit is low
* a sink must keep a dc path with its bit off, because at power-up the forming channels of its long gates lift an isolated drain node volts over vdd
* the switches return to inner and not to vdd, because the same channels push current back out through them, which held a drain tied to vdd a few mV over it
XV0 inner trim0 sink0 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XV1 inner trim1 sink1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XV2 inner trim2 sink2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XV3 inner trim3 sink3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1

* sign inverter on an inner rail
* positive stays 75 mV or more under vdd, because trimp moving under XP0 to XP3 kicks it, and a kick at vdd overstresses XI1 and XI2
XF1 vdd inner vss sky130_fd_pr__res_high_po W=0.35 L=9.5 mult=1 m=1 $ 10 kohm
XF2 inner fall1 vss sky130_fd_pr__res_high_po W=0.35 L=47.5 mult=1 m=1 $ 250 kohm in five, about 7 uA
XF3 fall1 fall2 vss sky130_fd_pr__res_high_po W=0.35 L=47.5 mult=1 m=1
XF4 fall2 fall3 vss sky130_fd_pr__res_high_po W=0.35 L=47.5 mult=1 m=1
XF5 fall3 fall4 vss sky130_fd_pr__res_high_po W=0.35 L=47.5 mult=1 m=1
XF6 fall4 vss vss sky130_fd_pr__res_high_po W=0.35 L=47.5 mult=1 m=1
XC2 inner vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 mult=1 m=1 $ 0.46 pF holds the rail through a sign change
XI1 positive trim4 inner vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 mult=1 m=1 $ holds positive against the channels of XP0 to XP3
XI2 positive trim4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XC1 positive vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 mult=1 m=1 $ 0.13 pF, holds positive against trimp coupling through XP0 to XP3

* unit lift at power-up
* XC3 couples the supply ramp into unit and leaves it near 0.3 V, because just after the ramp the forming channels of the replica pair push ra up to 80 mV over vdd while XR7 is still off, and the drain of XR7a must be clear of vss by then
XC3 unit vdd sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 mult=1 m=1 $ 0.13 pF

* wire loads
cw_vcm vcm vss 5f
cw_tap tap vss 2f
cw_div1 div1 vss 0.5f
cw_div2 div2 vss 0.5f
cw_div3 div3 vss 0.5f
cw_div4 div4 vss 0.5f
cw_div5 div5 vss 0.5f
cw_div6 div6 vss 0.5f
cw_div7 div7 vss 0.5f
cw_div8 div8 vss 0.5f
cw_div9 div9 vss 0.5f
cw_div10 div10 vss 0.5f
cw_div11 div11 vss 0.5f
cw_div12 div12 vss 0.5f
cw_div13 div13 vss 0.5f
cw_div14 div14 vss 0.5f
cw_div15 div15 vss 0.5f
cw_div16 div16 vss 0.5f
cw_div17 div17 vss 0.5f
cw_div18 div18 vss 0.5f
cw_div19 div19 vss 0.5f
cw_div20 div20 vss 0.5f
cw_div21 div21 vss 0.5f
cw_div22 div22 vss 0.5f
cw_div23 div23 vss 0.5f
cw_div24 div24 vss 0.5f
cw_div25 div25 vss 0.5f
cw_div26 div26 vss 0.5f
cw_div27 div27 vss 0.5f
cw_div28 div28 vss 0.5f
cw_div29 div29 vss 0.5f
cw_div30 div30 vss 0.5f
cw_div31 div31 vss 0.5f
cw_div32 div32 vss 0.5f
cw_div33 div33 vss 0.5f
cw_div34 div34 vss 0.5f
cw_div35 div35 vss 0.5f
cw_div36 div36 vss 0.5f
cw_div37 div37 vss 0.5f
cw_div38 div38 vss 0.5f
cw_div39 div39 vss 0.5f
cw_div40 div40 vss 0.5f
cw_div41 div41 vss 0.5f
cw_div42 div42 vss 0.5f
cw_rtail rtail vss 2f
cw_ra ra vss 2f
cw_rb rb vss 2f
cw_mr4 mr4 vss 0.5f
cw_mr5 mr5 vss 0.5f
cw_mr6 mr6 vss 0.5f
cw_mr7 mr7 vss 0.5f
cw_unit unit vss 3f
cw_vbt vbt vss 3f
cw_sink0 sink0 vss 1f
cw_sink1 sink1 vss 1f
cw_sink2 sink2 vss 1f
cw_sink3 sink3 vss 1f
cw_steer0 steer0 vss 1f
cw_steer1 steer1 vss 1f
cw_steer2 steer2 vss 1f
cw_steer3 steer3 vss 1f
cw_positive positive vss 2f
cw_inner inner vss 2f
cw_fall1 fall1 vss 0.5f
cw_fall2 fall2 vss 0.5f
cw_fall3 fall3 vss 0.5f
cw_fall4 fall4 vss 0.5f
cw_trimp trimp vss 5f $ to the op-amp
cw_trimn trimn vss 5f $ to the op-amp

.ends ebesh_trimdac
