# Trim DAC sinks given a path to vdd

The weighted sinks of the trim DAC had no DC path while their bit was low, and at power-up the drain node of each
off sink was lifted several volts over vdd, as Trim DAC sinks float at power-up describes. Every sink now has a
second switch, a PMOS (XV0 to XV3) from its drain node to vdd whose gate is the bit itself. With the bit low it is on
and carries the unit current to vdd, and with the bit high it is off and the steering switch XE0 to XE3 carries it to
the sign switches. A PMOS gated by the bit needs no inverter of its own, and it clamps the node in both directions,
whereas an NMOS to vdd would stop conducting once the node rose past its gate less a threshold. The sinks, the
replica and the sign logic are unchanged, so the unit and its load are the same for every code.

In the power-up bench with code 0 (schematic, build/dac/pu_tt, pu_ss_cold and pu_ff_hot) no switch or sink of the
trim DAC is the worst device any more. The worst is the replica mirror XR7a at every corner, 59.1 mV over vdd at tt
at 199 ns, 64.9 mV at ss_cold and 8.9 mV at ff_hot, so the power-up row still fails, and the bench names only its worst device.

The trim bench at tt moved little (schematic, 30 samples). With the switches the worst adjacent-code step is
0.680 mV, the worst trimmed offset 0.267 mV and the span 8.39 to 10.03 mV against an untrimmed offset of at most
4.21 mV (build/dac/trim_tt). The same bench without them gave 0.696 mV, 0.308 mV and 8.15 to 10.08 mV
(build/dac/trim_base_tt).
