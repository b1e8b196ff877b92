# Start-up transient stopped at the first step

With the supply, vcm and the reference current ramping from t = 0, the startup bench stopped at ff_hot after 10 ps with a timestep too small on the vcm source (startup bench, ff_hot). The ramps now start after 1 ns at zero, and the bench gives a wake-up of 1.6 µs at tt and ff_hot and 2.1 µs at ss_cold.
