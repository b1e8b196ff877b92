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
xwell well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=14.723 perim=15.62
.ends ebesh_sampling
