# Rail divider high when drawn in short segments

Rmid was first drawn as eight segments of 12.25 µm in series. Each segment carries its own two heads, which the kit's model of res_high_po W=0.35 counts as about 960 Ω a pair, so the chain came to 105.2 kΩ against 98.5 kΩ for one 98 µm resistor at tt (ngspice operating point of the two forms with the kit's models, outside the project). That is 6.8 % less divider current and inner rails about 4 mV closer to the supply rails. Shortening the segments to make up for the heads is refused by LVS, which compares the summed length. Rmid is now drawn in two segments of 49 µm, 1 % above the single resistor, and Rtop and Rbot sit above its bodies to keep the width.
