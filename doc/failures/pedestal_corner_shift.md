# Pedestal moving between corners

With S2 at 30 µm and S5 at 14.2 µm the pedestal was about +1.3 mV at tt and ss_cold and -0.3 to -1.5 mV at ff_hot (sampling network with an op-amp stand-in, held levels 0.4 to 1.2 V), because the charge S5 takes follows the lvt overdrive at vcm, about 0.1 V at ss_cold and several times that at ff_hot, while much of what S2 leaves at ss_cold is overlap charge that follows vdd. S2 is now 22 µm (Ron 750 ohm at ss_cold) and S5 7.7 µm, where the shifts to ss_cold and ff_hot are equal and least, and the same deck reads +2.01, +2.42 and +1.77 mV at mid-level at tt, ss_cold and ff_hot. The function bench reads an offset of 2.55, 2.54 and 2.23 mV at those corners.

S2 now sits on a gate lifted above vdd (THD at ss_cold short of the design target), where its charge moves far less
between corners than S5's. It is 10 µm with S5 at 3.85 µm, where the function bench on the extracted core reads an
offset of 2.43, 2.34 and 2.37 mV at tt, ss_cold and ff_hot (run s2b_function), so the shifts from tt are −0.09 and
−0.06 mV. With S5 at 5.5 µm the same S2, on an ideal lifted gate, read 0.94, 1.34 and 0.35 mV (bi_s2_10_s5_5.5).
