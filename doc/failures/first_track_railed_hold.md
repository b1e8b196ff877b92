# Railed op-amp at the first track start

The operating point is a hold with x and inn floating, so they settle near 0.15 V through junction leakage, the op-amp rails, and vout sits at 1.79 V at tt. At the first track start S3 joins inn to vout and the op-amp slews out of the rail, and the Miller capacitor pulls trimp 0.25 mV below vss for about 1.1 ns (XM6 of ebesh_opamp at 1.80025 V), while the channels of XP0 to XP3 lift the trim sign node positive above vdd (XI1 and XI2 of ebesh_trimdac at 1.80188 V with XI1 at 4 µm, stress bench, tt). Widening XI1 to 16 µm brought them to 1.80046 V, and XP0 to XP3 stay at 1.80022 V because trimp falls below vss under their gates. Both stay open, and the lasting fix is a hold operating point in which the op-amp is not railed.
