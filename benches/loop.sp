EBESH loop: hold-loop and park-loop gain broken at inn, held levels 0.4 to 1.2 V

.param vdd=1.8 vcm=0.8 ibias=10u
.param level=0.8
.include ../cells/ebesh_th.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 {vcm}

* hold, voltage and current injection (Tian), each copy with its own load and bias
* 1 Tohm lost to the junctions' gmin and leakage and railed the op-amp, so a noiseless 10 Mohm sets the level
xhv vcm hold_v vcm vss bias_hv vss vss vss vss vss vdd vss inj_hv ret_hv vcm ebesh_th_open
ihv vdd bias_hv {ibias}
xlhv hold_v vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1
vinj_hv inj_hv ret_hv dc 0 ac 1
vlevel_hv hold_v tap_hv {level-vcm}
rdc_hv tap_hv inj_hv 10meg noisy=0

xhi vcm hold_i vcm vss bias_hi vss vss vss vss vss vdd vss inj_hi ret_hi vcm ebesh_th_open
ihi vdd bias_hi {ibias}
xlhi hold_i vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1
vinj_hi inj_hi ret_hi dc 0 ac 0
iinj_hi 0 inj_hi dc 0 ac 1
vlevel_hi hold_i tap_hi {level-vcm}
rdc_hi tap_hi inj_hi 10meg noisy=0

* park (track, follower of vcm), voltage and current injection
xpv vcm park_v vcm vdd bias_pv vss vss vss vss vss vdd vss inj_pv ret_pv vcm ebesh_th_open
ipv vdd bias_pv {ibias}
xlpv park_v vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1
vinj_pv inj_pv ret_pv dc 0 ac 1

xpi vcm park_i vcm vdd bias_pi vss vss vss vss vss vdd vss inj_pi ret_pi vcm ebesh_th_open
ipi vdd bias_pi {ibias}
xlpi park_i vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1
vinj_pi inj_pi ret_pi dc 0 ac 0
iinj_pi 0 inj_pi dc 0 ac 1

.control
let worst = 180
let worst_crossover = 0
let worst_level = 0
let op_error = 0

* tail headroom of the hold copy, both inputs near vcm
op
let tail_vds = v(xhv.xamp.tail)
print tail_vds

foreach held 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam level = $held
  reset
  op
  let error = abs(v(hold_v) - $held)
  if error > op_error
    let op_error = error
  end
  ac dec 40 100 2g
  let hold = -1/(1-1/(2*(i(vinj_hv)*v(inj_hi)-v(inj_hv)*i(vinj_hi))+v(inj_hv)+i(vinj_hi)))
  let hold_db = db(hold)
  let hold_phase = 180*cph(hold)/pi
  meas ac hold_crossover when hold_db=0 fall=1
  meas ac hold_phase_at find hold_phase when hold_db=0 fall=1
  let margin = 180 + hold_phase_at
  echo "held level $held V: phase margin $&margin deg at $&hold_crossover Hz"
  if margin < worst
    let worst = margin
    let worst_crossover = hold_crossover
    let worst_level = $held
  end
end

let park = -1/(1-1/(2*(i(vinj_pv)*v(inj_pi)-v(inj_pv)*i(vinj_pi))+v(inj_pv)+i(vinj_pi)))
let park_db = db(park)
let park_phase = 180*cph(park)/pi
meas ac park_crossover when park_db=0 fall=1
meas ac park_phase_at find park_phase when park_db=0 fall=1
let park_margin_deg = 180 + park_phase_at
let crossover_mhz = worst_crossover/1e6
let op_error_mv = op_error*1000

print op_error_mv
if op_error < 10m
  let phase_margin_deg = worst
  print phase_margin_deg crossover_mhz worst_level park_margin_deg
else
  echo "the held output is more than 10 mV from its level at the operating point, so no margin is printed"
end
.endc

.end
