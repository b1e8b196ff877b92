EBESH core: hold-mode coupling from vin to the sampling plate x

.param vdd=1.8 vcm=0.8
.param frequency=1meg
.include ../cells/ebesh_core.spice
.include ../cells/ebesh_th.spice

xsampling vin vout vcm inn p1 p1b p1e p2 p2b vdd vss ebesh_sampling

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 {vcm}

* hold: S1, S2 and S3 open, S4 and S5 closed
vp1 p1 0 0
vp1e p1e 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* the op-amp output holds vout, and the plate's current returns through inn to vcm
vsignal vin 0 dc {vcm} ac 1
voutput vout 0 {vcm}
vsense inn vcm 0

.save i(vsense)
.ac lin 1 {frequency} {frequency}

.control
run
* the closed switches are far below the coupling's impedance at this frequency
let coupling_ff = 1e15*mag(i(vsense))/(2*pi*real(frequency))
print coupling_ff
.endc

.end
