# Sampling plate lifted to the supply on a step at ss_cold

x floats for 3 to 6 ns at each track start until S2 closes, and follows a as S1 drives it to the new input, so a 0.8 V step up lifted x to vcm + 0.84 V and put 1.642 V across S5 and 1.618 V across S2 on a 1.6 V supply (stress bench, ss_cold). An 8 x 8 µm MIM capacitor from x to vss (about 0.09 of Cs) divides the jump, and S5 now sees at most 1.597 V there. S2 was kept closing after S1, because at the first track start the hold operating point leaves x near 0.15 V with a railed near vdd, and closing S2 first lifts a above the supply.
