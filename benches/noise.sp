EBESH noise: hold-phase output noise from .noise plus the noise sampled on Cs in track

.param vdd=1.8 vcm=0.8 ibias=10u
.param level=0.8
.include ../cells/ebesh_th.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 {vcm}

* hold: the loop is closed through Cs, and a noiseless 10 Mohm with the level offset sets the operating point
xhold vcm hold vcm vss bias_hold vss vss vss vss vss vdd vss inn_hold inn_hold vcm ebesh_th_open
ihold vdd bias_hold {ibias}
xload_hold hold vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1
vlevel hold tap {level-vcm}
rdc tap inn_hold 10meg noisy=0

* charge into inn, which the hold loop turns into held output through Cs
iprobe 0 inn_hold dc 0 ac 1

* track: the input through 1 kohm, Cs charged through S1 and S2
xtrack vin track vcm vdd bias_track vss vss vss vss vss vdd vss inn_track inn_track plate ebesh_th_open
itrack vdd bias_track {ibias}
xload_track track vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1
vsignal source 0 dc {level} ac 1
rsource source vin 1k

* charge through S2 onto the plate, integrated on 1 F
* The plate's charge is what S2 leaves on it when it opens, and only vcm reaches it in track.
vplate vcm plate 0
fplate 0 charge vplate 1
cplate charge 0 1
rplate charge 0 1k noisy=0

.control
op
let op_error_mv = 1000*abs(v(hold) - 0.8)

* charge-to-output gain of the hold copy, above the 10 Mohm pole and far below the crossover
ac lin 1 20k 20k
let hold_cs_pf = 1e12*imag(-1/v(hold))/(2*pi*20k)

* charge on the plate at the end of track
noise v(charge) vsignal dec 20 100 10g

* output noise in hold, which the SAR samples at the end of hold
noise v(hold) vsignal dec 20 100 10g

setplot noise4
let op_error_mv = op1.op_error_mv
let hold_cs_pf = ac1.hold_cs_pf
let sampled_uvrms = 1e18*noise2.onoise_total/hold_cs_pf
let hold_uvrms = 1e6*onoise_total
print op_error_mv hold_cs_pf sampled_uvrms hold_uvrms
if op_error_mv < 10
  let noise_uvrms = sqrt(sampled_uvrms^2 + hold_uvrms^2)
  print noise_uvrms
else
  echo "the held output is more than 10 mV from its level at the operating point, so no noise is printed"
end
.endc

.end
