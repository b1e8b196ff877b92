* ebesh_th with inn split at the loop break: inn_amp on the op-amp side, inn_switch on the switch side
.subckt ebesh_th_open vin vout vcm clk ibias inn_amp inn_switch vdd vss
xclock clk p1 p1b p1e p2 p2b vdd vss ebesh_clkgen
xinput vin a p1 p1b vdd vss ebesh_bootsw
xswitch a x inn_switch vout vcm p1 p1e p2 p2b vdd vss ebesh_switches
xcap a x vss ebesh_capsamp
xamp vcm inn_amp vout trimp trimn vbn vdd vss ebesh_opamp
xtrim vss vss vss vss vss trimp trimn vcm vbt vdd vss ebesh_trimdac
xbias ibias vbn vbt vdd vss ebesh_bias
cw_a a vss 12f
cw_x x vss 6f
cw_inn_amp inn_amp vss 2f
cw_inn_switch inn_switch vss 2f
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
