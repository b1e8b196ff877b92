* supplies, references and the SAR DAC load, shared by the benches
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 {vcm}
ireference vdd ibias {ibias}
xload vout vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 MF=1 mult=1 m=1
