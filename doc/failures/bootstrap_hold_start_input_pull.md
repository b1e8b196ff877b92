# Input pulled down at each hold start

The bottom plate of the boost capacitor is cleared to vss before the gate of S1 is discharged, so for about 1.5 ns at each hold start Minput and Mbottom are both on and join vin to vss. With a 1.2 V input the pin fell to 0.38 V through the 1 kΩ source, a pulse of about 0.8 mA, and a followed it through S1 (function bench, tt, 20 ps step, schematic). S2 has already opened, so the charge on x is kept and the held value is not affected, but x follows a down by the same amount. Without the plate capacitor on x it reached −9 mV at tt, −2 mV at ff_hot and +72 mV at ss_cold (same bench, schematic), short of forward-biasing the junctions of S2 and S5. The pulse is left open. Discharging the gate before the plate is cleared would remove it, but the order was chosen to keep the top plate of the boost capacitor within vdd of the gate of Mcharge, as the note on the bootstrap at track start explains.
