.subckt ebesh_core vin vout vcm inn p1 p1b p1e p2 p2b vdd vss well
xinput vin a p1 p1b vdd vss well ebesh_bootsw
xswitch a x inn vout vcm p1 p1e p2 p2b vdd vss ebesh_switches
xcap a x vss ebesh_capsamp
.ends ebesh_core
