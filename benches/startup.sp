EBESH startup: supply, references and clock ramp up from zero

.param vdd=1.8 vcm=0.8 ibias=10u
.param period=500n ramp=100n
.csparam period=500n ramp=100n
.include ../cells/ebesh_th.spice

* supply ramp after 1 ns at zero, and vcm and the reference current 9 ns behind it
* The references are made from the supply, so they can't lead it. Started together with the supply,
* vcm stopped the transient on a timestep too small while every node was within microvolts of zero.
vsupply vdd 0 pwl(0 0 1n 0 {ramp} {vdd})
vground vss 0 0
vreference vcm 0 pwl(0 0 10n 0 {ramp} {vcm})
ireference vdd ibias pwl(0 0 10n 0 {ramp} {ibias})
xload vout vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1

xdut vin vout vcm clk ibias vss vss vss vss vss vdd vss ebesh_th

* the clock starts as the supply reaches its level
vclock clock_source 0 pulse(0 {vdd} {ramp} 1n 1n {period/2-1n} {period})
rclock clock_source clk 50
vsignal source 0 pwl(0 0 {ramp} 1.0)
rsource source vin 1k

.options reltol=1e-5
.save v(vout)
.tran 1n {ramp+20*period}

.control
run
let held = vector(20)
let k = 0
while k < 20
  let instant = ramp + (k + 1) * period - 3n
  meas tran sample find v(vout) at=$&instant
  let held[k] = sample
  let k = k + 1
end
let first = 19
let k = 18
while k >= 0
  if abs(held[k] - held[19]) > 0.2m
    break
  end
  let first = k
  let k = k - 1
end
let wake_us = (ramp + (first + 1) * period - 3n) * 1e6
print wake_us
.endc

.end
