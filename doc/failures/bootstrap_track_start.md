# Bootstrap overstress at track start

With the bottom plate of the boost capacitor released at the same moment as the gate, the top plate shared its charge with the gate while the bottom plate floated, and the bottom plate fell to -0.24 V (ss_cold, transient with 0.8 V steps at each track start). A device lifting the bottom plate from vin instead pushed the top plate 1.9 V above the still-low gate of the charging pfet. The bottom plate is now held at vss by a NAND of p1 and a delayed p1 until the gate has charged, and cleared before the gate is discharged, which brought the worst excursion down from +300 mV to +111 mV over vdd (Mtop at ss_cold). The rest is still open.
