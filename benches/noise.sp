EBESH noise: hold-phase output noise from .noise plus the noise sampled on Cs in track, worst of trim codes 0, +15 and -15

.param vdd=1.8 vcm=0.8 ibias=10u
.param level=0.8
.param b0=0 b1=0 b2=0 b3=0 b4=0
.include ../cells/ebesh_th.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 {vcm}

* trim code of both copies, sign-magnitude with trim4 high for a negative code
vtrim0 trim0 vss {b0*vdd}
vtrim1 trim1 vss {b1*vdd}
vtrim2 trim2 vss {b2*vdd}
vtrim3 trim3 vss {b3*vdd}
vtrim4 trim4 vss {b4*vdd}

* hold: the loop is closed through Cs, and a noiseless 10 Mohm with the level offset sets the operating point
xhold vcm hold vcm vss bias_hold trim0 trim1 trim2 trim3 trim4 vdd vss inn_hold inn_hold vcm ebesh_th_open
ihold vdd bias_hold {ibias}
xload_hold hold vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1
vlevel hold tap {level-vcm}
rdc tap inn_hold 10meg noisy=0

* charge into inn, which the hold loop turns into held output through Cs
iprobe 0 inn_hold dc 0 ac 1

* track: the input through 1 kohm, Cs charged through S1 and S2
xtrack vin track vcm vdd bias_track trim0 trim1 trim2 trim3 trim4 vdd vss inn_track inn_track plate ebesh_th_open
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
* code 0
* The hold copy sits at the level of vcm, so its output matches the parked output of the track copy at the
* same code, which carries the trim's own shift. A parked output far from vcm is a railed op-amp.
op
let op_error_mv = 1000*abs(v(hold) - v(track))
let park_mv = 1000*abs(v(track) - 0.8)
set op_error_code0 = "$&op_error_mv"
set park_code0 = "$&park_mv"

* charge-to-output gain of the hold copy, above the 10 Mohm pole and far below the crossover
ac lin 1 20k 20k
let hold_cs_pf = 1e12*imag(-1/v(hold))/(2*pi*20k)
set hold_cs_code0 = "$&hold_cs_pf"

* charge on the plate at the end of track
noise v(charge) vsignal dec 20 100 10g
set charge_code0 = "$&onoise_total"

* output noise in hold, which the SAR samples at the end of hold
noise v(hold) vsignal dec 20 100 10g
set hold_code0 = "$&onoise_total"

* code +15
* Each analysis makes a plot of its own, and reset renumbers them, so every result is carried in a variable.
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
op
let op_error_mv = 1000*abs(v(hold) - v(track))
let park_mv = 1000*abs(v(track) - 0.8)
set op_error_plus15 = "$&op_error_mv"
set park_plus15 = "$&park_mv"
ac lin 1 20k 20k
let hold_cs_pf = 1e12*imag(-1/v(hold))/(2*pi*20k)
set hold_cs_plus15 = "$&hold_cs_pf"
noise v(charge) vsignal dec 20 100 10g
set charge_plus15 = "$&onoise_total"
noise v(hold) vsignal dec 20 100 10g
set hold_plus15 = "$&onoise_total"

* code -15
alterparam b4=1
reset
op
let op_error_mv = 1000*abs(v(hold) - v(track))
let park_mv = 1000*abs(v(track) - 0.8)
set op_error_minus15 = "$&op_error_mv"
set park_minus15 = "$&park_mv"
ac lin 1 20k 20k
let hold_cs_pf = 1e12*imag(-1/v(hold))/(2*pi*20k)
set hold_cs_minus15 = "$&hold_cs_pf"
noise v(charge) vsignal dec 20 100 10g
set charge_minus15 = "$&onoise_total"
noise v(hold) vsignal dec 20 100 10g
set hold_minus15 = "$&onoise_total"

* each code
let op_error_code0_mv = $op_error_code0
let op_error_plus15_mv = $op_error_plus15
let op_error_minus15_mv = $op_error_minus15
let hold_cs_code0_pf = $hold_cs_code0
let hold_cs_plus15_pf = $hold_cs_plus15
let hold_cs_minus15_pf = $hold_cs_minus15
let sampled_code0_uvrms = 1e18*$charge_code0/hold_cs_code0_pf
let sampled_plus15_uvrms = 1e18*$charge_plus15/hold_cs_plus15_pf
let sampled_minus15_uvrms = 1e18*$charge_minus15/hold_cs_minus15_pf
let hold_code0_uvrms = 1e6*$hold_code0
let hold_plus15_uvrms = 1e6*$hold_plus15
let hold_minus15_uvrms = 1e6*$hold_minus15
let park_code0_mv = $park_code0
let park_plus15_mv = $park_plus15
let park_minus15_mv = $park_minus15
print op_error_code0_mv op_error_plus15_mv op_error_minus15_mv
print park_code0_mv park_plus15_mv park_minus15_mv
print hold_cs_code0_pf hold_cs_plus15_pf hold_cs_minus15_pf

* worst of the codes, with max(a, b) = (a + b + |a - b|)/2
let op_error_mv = (op_error_code0_mv + op_error_plus15_mv + abs(op_error_code0_mv - op_error_plus15_mv))/2
let op_error_mv = (op_error_mv + op_error_minus15_mv + abs(op_error_mv - op_error_minus15_mv))/2
let park_mv = (park_code0_mv + park_plus15_mv + abs(park_code0_mv - park_plus15_mv))/2
let park_mv = (park_mv + park_minus15_mv + abs(park_mv - park_minus15_mv))/2
print op_error_mv park_mv
if op_error_mv < 10 & park_mv < 50
  let noise_code0_uvrms = sqrt(sampled_code0_uvrms^2 + hold_code0_uvrms^2)
  let noise_plus15_uvrms = sqrt(sampled_plus15_uvrms^2 + hold_plus15_uvrms^2)
  let noise_minus15_uvrms = sqrt(sampled_minus15_uvrms^2 + hold_minus15_uvrms^2)
  print sampled_code0_uvrms sampled_plus15_uvrms sampled_minus15_uvrms
  print hold_code0_uvrms hold_plus15_uvrms hold_minus15_uvrms
  print noise_code0_uvrms noise_plus15_uvrms noise_minus15_uvrms
  let noise_uvrms = (noise_code0_uvrms + noise_plus15_uvrms + abs(noise_code0_uvrms - noise_plus15_uvrms))/2
  let noise_uvrms = (noise_uvrms + noise_minus15_uvrms + abs(noise_uvrms - noise_minus15_uvrms))/2
  print noise_uvrms
else
  echo "at the operating point of a code the held output is more than 10 mV from the parked output, or the parked output more than 50 mV from vcm, so no noise is printed"
end
.endc

.end
