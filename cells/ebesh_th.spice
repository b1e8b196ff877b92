* open at inn and at the vcm of S2 for the loop and noise benches, and closed by ebesh_th
.subckt ebesh_th_open vin vout vcm clk ibias trim0 trim1 trim2 trim3 trim4 vdd vss inn_amp inn_switch vcm_switch

* phases
xclock clk p1 p1b p1e p2 p2b vdd vss ebesh_clkgen

* sampling network, drawn
xsampling vin vout vcm_switch inn_switch p1 p1b p1e p2 p2b vdd vss ebesh_sampling

* hold amplifier and its trim
xamp vcm inn_amp vout trimp trimn vbn vdd vss ebesh_opamp
xtrim trim0 trim1 trim2 trim3 trim4 trimp trimn vcm vbt vdd vss ebesh_trimdac
xbias ibias vbn vbt vdd vss ebesh_bias

* wiring between blocks
cw_inn_amp inn_amp vss 2f
cw_inn_switch inn_switch vss 2f
cw_vout vout vss 15f $ reaches the pin
cw_trimp trimp vss 3f
cw_trimn trimn vss 3f
cw_vbn vbn vss 8f
cw_vbt vbt vss 5f
cw_p1 p1 vss 20f
cw_p1b p1b vss 8f
cw_p1e p1e vss 12f
cw_p2 p2 vss 20f
cw_p2b p2b vss 12f
.ends ebesh_th_open

.subckt ebesh_th vin vout vcm clk ibias trim0 trim1 trim2 trim3 trim4 vdd vss
xopen vin vout vcm clk ibias trim0 trim1 trim2 trim3 trim4 vdd vss inn inn vcm ebesh_th_open
.ends ebesh_th

* the drawn core with the junction of S1's isolated p-well to its deep n-well
* Magic extracts no well junctions, so the junction is added here, where every copy of the core gets it.
* Area and edge are those of the well that layout/core.py draws (it prints them), 11.6 fF at zero bias.
.subckt ebesh_sampling vin vout vcm inn p1 p1b p1e p2 p2b vdd vss
xcore vin vout vcm inn p1 p1b p1e p2 p2b vdd vss well ebesh_core
dwell well vdd well_junction area=14.723 pj=15.62

* the kit's pw2dn junction without its series resistance
* The kit gives rs as 900e-12 and divides it by the area in square microns, which leaves 61 pohm on an
* internal node. Rounding on that node reads as microamps of junction current in transient, enough to
* drive a floating well by tenths of a volt, so rs is left out. Every other term is the kit's.
.model well_junction d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0 ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0 lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends ebesh_sampling
