# Pedestal moving between corners

With S2 at 30 µm and S5 at 14.2 µm the pedestal on the held output was about +1.3 mV at tt and ss_cold and -0.3 to -1.5 mV at ff_hot (sampling network with an op-amp stand-in, held levels 0.4 to 1.2 V), a shift of up to 2.8 mV against the 1 mV that the trimmed-offset budget gives a corner. The charge S5 takes when it closes scales with the overdrive of an lvt device at vcm, which is about 0.1 V at ss_cold and several times that at ff_hot, while most of what S2 leaves at ss_cold is overlap charge that follows vdd. S2 is now 22 µm (Ron 750 ohm at ss_cold) and S5 7.7 µm, chosen where the shifts to ss_cold and ff_hot are equal and least, and the same deck reads +2.01, +2.42 and +1.77 mV at mid-level at tt, ss_cold and ff_hot. The function bench reads an offset of 2.58, 2.45 and 2.40 mV at those corners.
