# S2 widened on a plain gate

The first attempt to lower S2's on-resistance kept vdd on its gate and made it three times wider, 66 µm in 12
fingers, with the p1e driver three times wider as well (n-fet 9 µm, p-fet 18 µm). S5 was swept against it, and the
held offset was read with the function bench on the extracted core:

| S2, µm | S5, µm | offset tt, mV | ss_cold, mV | ff_hot, mV | run |
|---|---|---|---|---|---|
| 22 | 7.7 | 2.58 | 2.67 | 2.12 | base_fn |
| 66 | 7.7 | 16.54 | 14.15 | 18.49 | p1_fn_s5_7v7 |
| 66 | 15.4 | 10.19 | 10.15 | 9.32 | p1_fn_s5_15v4 |
| 66 | 23.1 | 3.83 | 6.15 | 0.17 | p1_fn_s5_23v1 |

Each micrometre of S2 adds 0.32 mV to the offset at tt, 0.26 mV at ss_cold and 0.37 mV at ff_hot, and each
micrometre of S5 takes away 0.83, 0.52 and 1.19 mV. S5's charge follows the lvt overdrive at vcm, which is about
0.1 V at ss_cold and several times that at ff_hot, far more closely than S2's charge does, so the two can cancel the
change between corners or the offset itself but not both. The shifts from tt cancel near S5 = 14 µm, where the
offset at tt is about 11 mV. Mismatch adds up to about 2.4 mV to that (untrimmed offset, trim bench, CI run of
2da6514), and the trim reaches 7.7 to 10.7 mV from code 0, so the worst samples could not be trimmed. With S5 at
23.1 µm the offset fits the trim, but the corner shifts of +2.3 and −3.7 mV are far beyond the 1 mV that the trimmed
offset allows for them. THD at ss_cold with S2 at 66 µm and S5 at 15.4 µm was −86.8 dBc with HD2 at −89.1 dBc,
and the plate fit put S2 at 312 Ω (thd deck with the plate saved, p1_thd_sc), so linearity was not the difficulty.

The width was not kept. S2 now stays narrow on a gate lifted above vdd (THD at ss_cold short of the design target,
attempt 5).
