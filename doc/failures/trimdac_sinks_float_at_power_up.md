# Trim DAC sinks float at power-up

With trim code 0, the steering switches XE0 to XE3 are off, and the drain node of each weighted sink then reaches
only that switch and the drains of its own sinks. At power-up the unit gate comes up slowly, over the first
microsecond. The channels that form under the long sink gates draw their charge from the isolated drain node, which
is lifted well above the supply, by more for the larger bits. At tt XE3 saw 4.82 V more than vdd at 967 ns and each
XS3 device 4.28 V more, and the smaller bits followed in order. The worst was 4.55 V over vdd at ss_cold and 4.71 V
at ff_hot, always at XE3 (power-up bench, schematic, build/stress/pu7_*). The sink node of bit 3 itself reached
6.7 V at tt in an earlier run with the larger trim unit, and that lift did not change with reltol = 1e-5 or with Gear
integration, so it is no step artefact (build/stress/probe4). The stress bench does not show it, because its
operating point has the unit gate settled.

The same runs show XR7a, the replica mirror that feeds the unit, 72 mV over vdd at tt and 74 mV at ss_cold about
100 ns after the ramp, and 31 mV at ff_hot.

The fix belongs in the trim DAC. Every sink needs a DC path while its bit is off, for example a second steering
switch driven by the complement of the bit, which sends the unit current to the supply, as a current-steering DAC
normally has. It also keeps the load on the unit the same for every code. The power-up row stays open until then.
