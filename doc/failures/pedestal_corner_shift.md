# Pedestal moving between corners

With S2 at 30 µm and S5 at 14.2 µm the pedestal was about +1.3 mV at tt and ss_cold and -0.3 to -1.5 mV at ff_hot (sampling network with an op-amp stand-in, held levels 0.4 to 1.2 V), because the charge S5 takes follows the lvt overdrive at vcm, about 0.1 V at ss_cold and several times that at ff_hot, while much of what S2 leaves at ss_cold is overlap charge that follows vdd. S2 is now 22 µm (Ron 750 ohm at ss_cold) and S5 7.7 µm, where the shifts to ss_cold and ff_hot are equal and least, and the same deck reads +2.01, +2.42 and +1.77 mV at mid-level at tt, ss_cold and ff_hot. The function bench reads an offset of 2.55, 2.54 and 2.23 mV at those corners.
