.subckt ebesh_th vin vout vcm clk ibias trim0 trim1 trim2 trim3 trim4 vdd vss

* phases
xclock clk p1 p1b p1e p2 p2b vdd vss ebesh_clkgen

* sampling network
xinput vin a p1 p1b vdd vss ebesh_bootsw
xswitch a x inn vout vcm p1 p1e p2 p2b vdd vss ebesh_switches
xcap a x vss ebesh_capsamp

* hold amplifier and its trim
xamp vcm inn vout trimp trimn vbn vdd vss ebesh_opamp
xtrim trim0 trim1 trim2 trim3 trim4 trimp trimn vcm vbt vdd vss ebesh_trimdac
xbias ibias vbn vbt vdd vss ebesh_bias

* wiring between blocks
* x and inn are kept short beside the array, a runs the width of the array, vout reaches the pin
cw_a a vss 12f
cw_x x vss 6f
cw_inn inn vss 4f
cw_vout vout vss 15f
cw_trimp trimp vss 3f
cw_trimn trimn vss 3f
cw_vbn vbn vss 8f
cw_vbt vbt vss 5f
cw_p1 p1 vss 20f
cw_p1b p1b vss 8f
cw_p1e p1e vss 12f
cw_p2 p2 vss 20f
cw_p2b p2b vss 12f
.ends
