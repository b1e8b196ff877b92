EBESH kick: charge drawn from the 1 kohm source after each clock edge, DC input at 0.4, 0.8 and 1.2 V

.param vdd=1.8 vcm=0.8 ibias=10u
.param period=500n
.param rise_edge={3*period} fall_edge={3.5*period} window=30n
.include ../cells/ebesh_th.spice
.include fixture.spice

* one clock for the three copies, high is track
* The clock starts high, so the operating point is the track state. Started in hold, x floats, the op-amp
* sits at a rail, and the first track start dumps Cs into the source, which stopped runs on a too small step.
vclock clock_source 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

* copy at 0.4 V, on the fixture's load and reference
xlow vin_0v4 vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th
vsource_0v4 source_0v4 0 0.4
rsource_0v4 source_0v4 vin_0v4 1k

* copy at 0.8 V
xmid vin_0v8 vout_0v8 vcm clk ibias_0v8 vss vss vss vss vss vdd vss ebesh_th
ireference_0v8 vdd ibias_0v8 {ibias}
xload_0v8 vout_0v8 vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1
vsource_0v8 source_0v8 0 0.8
rsource_0v8 source_0v8 vin_0v8 1k

* copy at 1.2 V
xhigh vin_1v2 vout_1v2 vcm clk ibias_1v2 vss vss vss vss vss vdd vss ebesh_th
ireference_1v2 vdd ibias_1v2 {ibias}
xload_1v2 vout_1v2 vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1
vsource_1v2 source_1v2 0 1.2
rsource_1v2 source_1v2 vin_1v2 1k

* magnitude of the drop across each source resistor
bdrop_0v4 drop_0v4 0 v=abs(v(source_0v4)-v(vin_0v4))
bdrop_0v8 drop_0v8 0 v=abs(v(source_0v8)-v(vin_0v8))
bdrop_1v2 drop_1v2 0 v=abs(v(source_1v2)-v(vin_1v2))

* bias of the 1.2 V copy's well junction, p side less n side, reverse in track and in hold
bwell_1v2 well_1v2 0 v=v(xhigh.xopen.xsampling.well)-v(vdd)

* fine steps around the measured edges
* Each corner of these pulse trains ends a time step, so a corner every 40 ps keeps the steps at or under
* about 20 ps from 1 ns before each measured edge to 32 ns after it, and the rest runs at 1 ns.
vfine_rise fine_rise 0 pulse(0 1 {rise_edge-1n} 40p 40p 40p 120p 267)
vfine_fall fine_fall 0 pulse(0 1 {fall_edge-1n} 40p 40p 40p 120p 267)

* three warm-up periods for the phase rails, then the track start and hold start of the fourth
.options reltol=1e-5
.save v(drop_0v4) v(drop_0v8) v(drop_1v2) v(well_1v2)
.tran 1n {fall_edge+window+1n} 0 1n

.meas tran integral_track_0v4 integ v(drop_0v4) from={rise_edge} to={rise_edge+window}
.meas tran integral_track_0v8 integ v(drop_0v8) from={rise_edge} to={rise_edge+window}
.meas tran integral_track_1v2 integ v(drop_1v2) from={rise_edge} to={rise_edge+window}
.meas tran integral_hold_0v4 integ v(drop_0v4) from={fall_edge} to={fall_edge+window}
.meas tran integral_hold_0v8 integ v(drop_0v8) from={fall_edge} to={fall_edge+window}
.meas tran integral_hold_1v2 integ v(drop_1v2) from={fall_edge} to={fall_edge+window}

* volt-seconds over 1 kohm, in pC
.meas tran charge_track_0v4_pc param='integral_track_0v4*1e9'
.meas tran charge_track_0v8_pc param='integral_track_0v8*1e9'
.meas tran charge_track_1v2_pc param='integral_track_1v2*1e9'
.meas tran charge_hold_0v4_pc param='integral_hold_0v4*1e9'
.meas tran charge_hold_0v8_pc param='integral_hold_0v8*1e9'
.meas tran charge_hold_1v2_pc param='integral_hold_1v2*1e9'
.meas tran well_track_1v2_v find v(well_1v2) at={fall_edge-1n}
.meas tran well_hold_1v2_v find v(well_1v2) at={rise_edge-1n}
.meas tran edge_charge_pc param='max(max(max(charge_track_0v4_pc,charge_track_0v8_pc),max(charge_track_1v2_pc,charge_hold_0v4_pc)),max(charge_hold_0v8_pc,charge_hold_1v2_pc))'

.end
