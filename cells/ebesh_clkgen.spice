.subckt ebesh_clkgen clk p1 p1b p1e p2 p2b vcm vdd vss

* inner rails
* The logic inside runs between vssh and vddl, about 3.6 % of the supply inside the rails, and only the
* output drivers swing rail to rail. A Miller kick on any phase then stays within the supply across
* the gate that receives it, which a rail-to-rail input edge cannot guarantee.
XRtop vdd vddl vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1 $ about 4 kohm, 65 mV at 1.8 V
XRmid vddl vssh vss sky130_fd_pr__res_high_po W=0.35 L=98 mult=1 m=1 $ about 17 uA at 1.8 V
XRbot vssh vss vss sky130_fd_pr__res_high_po W=0.35 L=3 mult=1 m=1
XCvddl vddl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 mult=1 m=1 $ supplies the inner edges
XCvssh vssh vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 mult=1 m=1

* input buffer
XMclkbn clkb clk vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMclkbp clkb clk vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMclkbufn clkbuf clkb vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMclkbufp clkbuf clkb vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1

* non-overlap latch
XMtrackna track_req clkb vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMtracknb track_req hold_done vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMtrackpa mtrack_stack clkb vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMtrackpb track_req hold_done mtrack_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMholdna hold_req clkbuf vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMholdnb hold_req track_done vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMholdpa mhold_stack clkbuf vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMholdpb hold_req track_done mhold_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1

* early track phase for the bottom-plate switch
* p1e follows track_req without the gap delay, so S2 pins x at vcm before the bootstrap turns S1 on
* and x never follows a at track start.
XMearlyn p1en track_req vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMearlyp p1en track_req vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1

* order of the lift's bottom plate
* lift rises with p1, once p1e has taken the boost capacitor's charge, and falls with p1en. bottom_vss and
* bottom_vcm are a break-before-make pair of NORs, so vcm never sees a path to vss.
XMliftna lift p1en vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMliftnb lift p1n vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMliftpa mlift_stack p1en vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMliftpb lift p1n mlift_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMbvssna bottom_vss lift vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMbvssnb bottom_vss bottom_vcm vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMbvsspa mbvss_stack lift vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 m=1 $ a fast rise keeps the bottom plate's float short at hold start
XMbvsspb bottom_vss bottom_vcm mbvss_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 m=1
XMbvcmna bottom_vcm p1en vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMbvcmnb bottom_vcm bottom_vss vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMbvcmpa mbvcm_stack p1en vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMbvcmpb bottom_vcm bottom_vss mbvcm_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1

* lifted gate of S2
* The boost capacitor charges to vddl in hold. In track its top plate drives p1e and its bottom plate is
* lifted to vcm, so S2 sees close to vddl from gate to source at every corner, where vdd on its gate left
* it about 0.1 V of overdrive at ss_cold. p1e reaches about 2.1 V at ss_cold and 2.3 V at ff_hot, which
* keeps S2 0.3 V or more inside the supply, and rests at vss in hold.
* The discharge stack opens only with bottom_vss, so Mliftbottom already holds the bottom plate near vss
* when the top plate falls with p1e.
XClift lift_top lift_bottom sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 mult=1 m=1 $ shares about 0.88 of vddl onto p1e
XMliftcharge lift_top p1e vddl lift_top sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
XMlifttop p1e lift_steer lift_top lift_top sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.02333 nrs=0.02333 sa=0 sb=0 sd=0 mult=1 m=1 $ p1e must follow the top plate down when the bottom plate drops to vss, or Mliftfollow sees more than vdd at ss_cold
XMliftfollow lift_steer p1e lift_bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMliftkick lift_steer track_req lift_bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMliftpull lift_steer p1e vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1 $ gated by p1e, so it cannot lift the floating bottom plate at hold start
XMliftguard p1e vddl lift_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 mult=1 m=1
XMliftoff lift_stack p1en lift_rest vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 mult=1 m=1
XMliftrest lift_rest bottom_vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 mult=1 m=1
XMliftbottom lift_bottom bottom_vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.02333 nrs=0.02333 sa=0 sb=0 sd=0 mult=1 m=1 $ holds the bottom plate near vss while the top plate shares its charge at track start
XMliftvcm lift_bottom bottom_vcm vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1 $ lvt, its gate at vddl must pass vcm at ss_cold

* track phase, falling after p1e
XMfallan fall_drive track_req vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMfallap fall_drive track_req vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 mult=1 m=1
XRfall fall_drive fall_ramp vss sky130_fd_pr__res_high_po W=0.35 L=36 mult=1 m=1 $ about 43 kohm
XCfall fall_ramp vss sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 mult=1 m=1 $ p1 falls 1.5 ns after p1e at tt
XMfallbn track_slow fall_ramp vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMfallbp track_slow fall_ramp vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMlatena p1n track_req vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMlatenb p1n track_slow vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMlatepa mlate_stack track_req vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 m=1
XMlatepb p1n track_slow mlate_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 sa=0 sb=0 sd=0 mult=1 m=1
XMp1n p1 p1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMp1p p1 p1n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1 $ sized to S3 and the bootstrap logic, a slower p1 kicks p1b less
XMp1cn p1c p1n vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMp1cp p1c p1n vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMp1bn p1b p1c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMp1bp p1b p1c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1

* hold phase
XMp2bn p2b hold_req vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.09333 nrs=0.09333 sa=0 sb=0 sd=0 mult=1 m=1 $ drives S4 pfet, about 45 fF
XMp2bp p2b hold_req vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 mult=1 m=1
XMp2cn p2c hold_req vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMp2cp p2c hold_req vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
* p2 rests at vssh, so that S4n stays within the supply when the railed output of the first
* period is kicked above vdd
XMp2n p2 p2c vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.04667 nrs=0.04667 sa=0 sb=0 sd=0 mult=1 m=1 $ drives S4 nfet and S5, about 50 fF
XMp2p p2 p2c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.02333 nrs=0.02333 sa=0 sb=0 sd=0 mult=1 m=1

* gap delays
XMgap1an track_drive p1 vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMgap1ap track_drive p1 vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 mult=1 m=1
XRgap1 track_drive track_ramp vss sky130_fd_pr__res_high_po W=0.35 L=44 mult=1 m=1 $ about 52 kohm
XCgap1 track_ramp vss sky130_fd_pr__cap_mim_m3_1 W=4.0 L=4.0 MF=1 mult=1 m=1 $ gap of about 4 ns at tt on the inner rails
XMgap1bn track_done track_ramp vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMgap1bp track_done track_ramp vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1
XMgap2an hold_drive p2 vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 mult=1 m=1
XMgap2ap hold_drive p2 vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.1667 nrs=0.1667 sa=0 sb=0 sd=0 mult=1 m=1
XRgap2 hold_drive hold_ramp vss sky130_fd_pr__res_high_po W=0.35 L=44 mult=1 m=1 $ about 52 kohm
XCgap2 hold_ramp vss sky130_fd_pr__cap_mim_m3_1 W=4.0 L=4.0 MF=1 mult=1 m=1 $ gap of about 4 ns at tt on the inner rails
XMgap2bn hold_done hold_ramp vssh vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.28 nrs=0.28 sa=0 sb=0 sd=0 mult=1 m=1
XMgap2bp hold_done hold_ramp vddl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1

* edge loads
* The small nodes that feed large stages are loaded, so that their edges are no faster than the
* outputs they drive and the phases do not overshoot the rails through Miller coupling.
XCclkb clkb vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCclkbuf clkbuf vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCtrack_req track_req vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCtrack_slow track_slow vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCp1n p1n vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 mult=1 m=1
XCp1en p1en vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1
XCp1c p1c vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCp2c p2c vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 mult=1 m=1
XCp1b p1b vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1
XChold_req hold_req vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1
XCtrack_done track_done vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1
XChold_done hold_done vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 mult=1 m=1

* wire loads
Cw_vddl vddl vss 5f $ inner rails run along the logic
Cw_vssh vssh vss 5f
Cw_p1c p1c vss 1f
Cw_p2c p2c vss 1f
Cw_clkb clkb vss 2f
Cw_clkbuf clkbuf vss 2f
Cw_track_req track_req vss 3f
Cw_hold_req hold_req vss 2f
Cw_p1en p1en vss 2f
Cw_lift lift vss 1f
Cw_mlift_stack mlift_stack vss 0.5f
Cw_bottom_vss bottom_vss vss 1f
Cw_bottom_vcm bottom_vcm vss 1f
Cw_mbvss_stack mbvss_stack vss 0.5f
Cw_mbvcm_stack mbvcm_stack vss 0.5f
Cw_lift_top lift_top vss 2f
Cw_lift_bottom lift_bottom vss 2f
Cw_lift_steer lift_steer vss 1f
Cw_lift_stack lift_stack vss 0.5f
Cw_lift_rest lift_rest vss 0.5f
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
