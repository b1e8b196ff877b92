* open at inn and at the vcm of S2 for the loop and noise benches, and closed by ebesh_th
.subckt ebesh_th_open vin vout vcm clk ibias trim0 trim1 trim2 trim3 trim4 vdd vss inn_amp inn_switch vcm_switch

* phases
xclock clk p1 p1b p1e p2 p2b vcm vdd vss ebesh_clkgen

* sampling network, drawn
xcore vin vout vcm_switch inn_switch p1 p1b p1e p2 p2b vdd vss ebesh_core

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
