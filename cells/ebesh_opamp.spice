.subckt ebesh_opamp inp inn out trimp trimn vbn vdd vss

* input pair
XM1 trimp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=60 nf=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ gm/Id 19 at ff_hot, 60 um2 for offset
XM2 trimn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=60 nf=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* tail
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 3x the vbn diode, 30 uA

* mirror load
XM3 trimn trimn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ long for first-stage gain
XM4 trimp trimn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* second stage
XM6 out trimp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=180 nf=24 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ short to keep trimp light
XM7 out vbn vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=30 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ about 110 uA, long for gain

* compensation
XR1 trimp comp vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1 $ 3.7 kohm, LHP zero
XC1 comp out sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 mult=1 m=1 $ 2.7 pF at cap low

* wire loads
cw_inp inp vss 3f
cw_inn inn vss 3f
cw_tail tail vss 2f
cw_trimp trimp vss 4f $ runs to the trim DAC
cw_trimn trimn vss 4f
cw_comp comp vss 2f
cw_out out vss 5f
cw_vbn vbn vss 3f

.ends ebesh_opamp
