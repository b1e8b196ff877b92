# Ron swing read with a faster track

With S2 on its lifted gate the ron_swing row read 52.9 Ω at ss_cold against its 30 Ω, from 14.5 and 15.7 Ω at tt and
ff_hot (model_settle bench, extracted core, run s2b_model). The same bench on commit 15bd549 read 29.2 Ω
(base_model_sc). The fitted resistance of the sampling network at ss_cold moved from 960, 962, 989, 970 and 971 Ω at
0.4, 0.6, 0.8, 1.0 and 1.2 V to 291, 294, 344, 308 and 307 Ω, so the bump at vcm grew from 27 to 50 Ω while the
whole fell by the 800 Ω that S2 no longer adds.

S1 itself does not swing more. Rerunning both sampling decks with S1's gate, its bottom plate and the input saved,
S1's gate-to-source voltage during the 5 mV probe step differs by less than 1 mV between levels in both runs, and is
1.246 to 1.269 V as before. What differs at 0.8 V is the bottom plate, which lags the input by up to 1.3 to 1.5 mV
there and by 0.7 mV or less at the other levels, and recovers over tens of nanoseconds, because the input gate's lvt
pair is weakest near vcm. The plate that it charges is fed from vin through the 1 kΩ, so the step at a carries a
slow tail at that level. The fit is a single time constant, and the tail weighs more against the faster settling of
the track: 2.33 ns at ss_cold now against 3.54 ns before.

S2 at 6 µm, about 200 Ω, with S5 unchanged read 49.4 Ω (v6_model_sc), so a narrower S2 within its budget does not
bring the row back. The model built from these fits reads −75.1 dBc at ss_cold (model_thd, s2b_model_thd) against
−87.0 dBc from the transistors, and HD3 at −77.7 dBc dominates it, as a bump at mid-scale would give. The mend
belongs to the input gate or to the fit and was not made here. THD on the extracted core is not affected.

## Fix

Two changes brought the row back. The track-start rework that moved Csteer onto the bottom plate and the bottom
plate's track beside vin (note Charge drawn from the source at a track start) lightened the plate, and on the merge
of both changes the row read 31.9 Ω at ss_cold (m_model_sc). Minputn, the input gate's n-fet, then went from 2.5 to
3.5 µm, which reads 25.3 Ω at ss_cold (n35_model_sc), with the track start's charge at ff_hot unchanged at
0.0788 pC (n35_kick_ff). Both are model_settle and kick runs of one corner on the extracted core.
