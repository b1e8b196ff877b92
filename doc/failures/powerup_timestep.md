# Power-up stress stopped as the ramp starts

The power-up bench first ran at the stress bench's default reltol, with steps of 20 ps from t = 0. At ff_hot it
stopped on a timestep too small 0.5 ns after the ramps start, at the unit node of the trim DAC, and again at the vcm
source with the fine steps starting at 2 ns (power-up bench, ff_hot, schematic, build/stress/pu2_ff_hot and
pu4_ff_hot). The bench now uses the startup bench's reltol of 1e-5 and starts its fine steps at 2 ns, and it runs
through at every corner.
