.subckt ebesh_clkgen clk p1 p1b p1e p2 p2b vdd vss

* input buffer
XMclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMclkbufn clkbuf clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMclkbufp clkbuf clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* non-overlap latch
XMtrackna track_req clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMtracknb track_req hold_done vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMtrackpa mtrack_stack clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMtrackpb track_req hold_done mtrack_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMholdna hold_req clkbuf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMholdnb hold_req track_done vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMholdpa mhold_stack clkbuf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMholdpb hold_req track_done mhold_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* early track phase for the bottom-plate switch
* p1e rises only after track_done, so S1 is already on when S2 closes. Otherwise x, lifted from an
* unknown hold level to vcm, drives a above vdd through Cs while S1 and S4 are still off.
XMearlyna p1en track_req mearly_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMearlynb mearly_stack track_done vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMearlypa p1en track_req vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMearlypb p1en track_done vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp1en p1e p1en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives S2 gate, about 60 fF
XMp1ep p1e p1en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* track phase, falling after p1e
XMfallan fall_drive track_req vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMfallap fall_drive track_req vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRfall fall_drive fall_ramp vss sky130_fd_pr__res_high_po W=0.35 L=36 mult=1 m=1 $ about 43 kohm
XCfall fall_ramp vss sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 mult=1 m=1 $ p1 falls 1.1 ns after p1e at tt
XMfallbn track_slow fall_ramp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMfallbp track_slow fall_ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMlatena p1n track_req vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMlatenb p1n track_slow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMlatepa mlate_stack track_req vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMlatepb p1n track_slow mlate_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp1n p1 p1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp1p p1 p1n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp1bn p1b p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp1bp p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* hold phase
XMp2bn p2b hold_req vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives S4 pfet, about 45 fF
XMp2bp p2b hold_req vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp2n p2 p2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives S4 nfet and S5, about 50 fF
XMp2p p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* gap delays
XMgap1an track_drive p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMgap1ap track_drive p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRgap1 track_drive track_ramp vss sky130_fd_pr__res_high_po W=0.35 L=44 mult=1 m=1 $ about 52 kohm
XCgap1 track_ramp vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1 mult=1 m=1 $ gap of 3.6 ns at tt, 2.5 ns at ff_hot
XMgap1bn track_done track_ramp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMgap1bp track_done track_ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMgap2an hold_drive p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMgap2ap hold_drive p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRgap2 hold_drive hold_ramp vss sky130_fd_pr__res_high_po W=0.35 L=44 mult=1 m=1 $ about 52 kohm
XCgap2 hold_ramp vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1 mult=1 m=1 $ gap of 3.6 ns at tt, 2.5 ns at ff_hot
XMgap2bn hold_done hold_ramp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMgap2bp hold_done hold_ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* edge loads
* The small nodes that feed large stages are loaded, so that their edges are no faster than the
* outputs they drive and the phases do not overshoot the rails through Miller coupling.
XCclkb clkb vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCclkbuf clkbuf vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCtrack_req track_req vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCtrack_slow track_slow vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCp1n p1n vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1
XCp1en p1en vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCp1b p1b vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1
XChold_req hold_req vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1
XCtrack_done track_done vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1
XChold_done hold_done vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1

* wire loads
Cw_clkb clkb vss 2f
Cw_clkbuf clkbuf vss 2f
Cw_track_req track_req vss 3f
Cw_hold_req hold_req vss 2f
Cw_p1en p1en vss 2f
Cw_mearly_stack mearly_stack vss 0.5f
Cw_fall_drive fall_drive vss 1f
Cw_track_drive track_drive vss 1f
Cw_hold_drive hold_drive vss 1f
Cw_p1n p1n vss 2f
Cw_track_slow track_slow vss 1f
Cw_fall_ramp fall_ramp vss 1f
Cw_track_ramp track_ramp vss 1f
Cw_hold_ramp hold_ramp vss 1f
Cw_track_done track_done vss 2f
Cw_hold_done hold_done vss 2f
Cw_mtrack_stack mtrack_stack vss 0.5f
Cw_mhold_stack mhold_stack vss 0.5f
Cw_mlate_stack mlate_stack vss 0.5f
Cw_p1 p1 vss 10f $ runs to S3 and the bootstrap
Cw_p1b p1b vss 10f $ runs to the bootstrap
Cw_p1e p1e vss 10f $ runs to S2
Cw_p2 p2 vss 10f $ runs to S4 and S5
Cw_p2b p2b vss 10f $ runs to S4

.ends ebesh_clkgen
