# Trim replica mirror over the supply at power-up

The unit current of the trim DAC is the difference between the two halves of the replica pair XR1 and XR2, taken
by the stacked PMOS mirrors XR4 to XR6 and copied by XR7a and XR7b into the unit diodes XU0 and XU1. The unit
gate also drives the 15 weighted sinks, and every sink whose bit is low returns its current through a dump switch.

```
 vdd ──┬───────────┬────────────┬────────────┬──────────[XF1 10 kΩ]── inner
       │           │            │            │                          │
    XR4a/b      XR5a/b       XR6a/b       XR7a/b                    XV0 to XV3
    gate rb     gate rb      gate ra      gate ra                   gate trim0 to trim3
       │           │            │            │                          │
       rb          └──── ra ────┘          unit ── XC3 0.13 pF ── vdd   sink0 to sink3
       │                │                    │                          │
    XR2 (tap)       XR1 (vcm)          XU0, XU1 and the           XS sinks, gates on unit
       └──── rtail ─────┘              gates of the XS sinks
            XR3 (vbt)
```

## Cause

During the supply ramp the tail XR3 has no gate bias yet, because vbt comes up with the reference current at the
end of the ramp, so rtail follows vcm up to 0.59 V. Once vbt is up, XR3 pulls rtail down to 0.31 V over the next
200 ns, and the channels that form under the long gates of the pair take part of their charge from the drains. The
PMOS loads carry almost no current at that point and only the pair can sink current from ra and rb. At tt ra rose
from 1.74 V at the end of the ramp to 1.88 V at 190 ns, 78 mV over vdd, and rb to 1.85 V. XR7 was off all that
time, so unit stayed at 17 mV and XR7a had 1.86 V from gate to drain. The power-up bench read −59.1 mV at tt
(worst device XR7a at 199 ns, build/powerup/a0, extracted core), as in the last CI run.

The same run had the dump switch XV3 and the enable switch XE3 next in line, at −1.65 mV at 860 ns, and the
smaller bits after them. When unit rises, the channels that form under the sinks push current out of each off sink
through its dump switch, and with the switch tied to vdd the drop across it held sink3 1.65 mV over vdd. The row
therefore needed both mended.

## Fix

A 0.13 pF MIM capacitor, XC3, from unit to vdd couples the supply ramp into unit and leaves it at 0.29 V at tt
after the ramp. That is under the threshold of the sinks and the unit diodes, so they draw nothing from it, and unit
settles from there as before. The dump switches XV0 to XV3 now return to the inner rail of the sign inverter,
which sits 75 mV under vdd, so the current pushed back at power-up can no longer lift a sink drain over the supply.
At code 0 all 15 units flow into inner through its 10 kΩ resistor, and inner falls to 121 mV under vdd at tt
(probe below). Inner only sets the gate of the sign switches XP0 to XP3, which pass the sink current without setting
it. XC3 is placed after every other device of the cell, so that it shifts no mismatch draw of the trim DAC itself.

Note that XC3 couples supply ripple above the corner of the unit diode into the trim current. No row judges supply
rejection, and every bench runs from an ideal supply.

## Runs

The fix was found with a probe of the power-up deck at tt, 1.5 µs long with a 0.1 ns ceiling, which saved the
replica nodes and computed the margin of XR7a and the lift of sink3 over vdd (build/powerup/probe, extracted core).
The probe reads XR7a 5 mV lower than the bench.

| probe | XR7a margin, mV | sink3 over vdd, mV |
|---|---|---|
| as before | −64.0 | 1.62 |
| 1 pF MIM from ra to vdd | −4.2 | not taken |
| 0.3 pF MIM from unit to vdd | 0 (unit at 0.47 V) | not taken |
| 0.13 pF MIM from unit to vdd | 0 (unit at 0.29 V) | 1.39 |
| 0.13 pF from unit to vdd, dump to inner | 0 | 0 |

The probe gives XR7a 0 mV whenever the supply itself is 0 V, since it has no 0.3 V floor. The capacitor on ra also
slowed the replica, so ra was at 1.38 V 690 ns into the run against 0.98 V without it, and it was not taken further.

One attempt was made in the power-up bench, with XC3 and the dump to inner together.

| attempt | change | corner | powerup_stress, mV | worst device | run |
|---|---|---|---|---|---|
| 1 | XC3 0.13 pF from unit to vdd, XV0 to XV3 on inner | tt | 14.13 | XMP1P of the phase generator at 17.5 ns | build/powerup/a1 |
| | | ss_cold | 12.55 | XMP1P at 19.6 ns | build/powerup/a1s |
| | | ff_hot | 19.50 | XMP1P at 16.2 ns | build/powerup/a1c |

The worst device of the trim DAC in that run at tt is XN0 at 30.2 mV, during the ramp, and XR7a is at 72.7 mV.
XV3 and XE3 are at 70.2 mV. All figures are from the extracted core.

The stress bench at tt gives 30.2 mV (build/powerup/stress), where the trim DAC had set it to 0 mV through the dump
switches at vdd. Its worst device is now in the core, and the trim DAC is at least 118.9 mV inside the supply. The
startup bench at tt gives 1.597 µs at 1.8 V and at 1.6 V (build/powerup/startup), as before.

The trim bench at tt with three mismatch samples was run before and after the change (build/powerup/trim_base and
build/powerup/trim, extracted core).

| figure | before, mV | after, mV |
|---|---|---|
| held step | 0.607 to 0.667 | 0.606 to 0.681 |
| span | 8.79 to 9.63 | 8.74 to 9.66 |
| trimmed offset | 0.049 to 0.240 | 0.088 to 0.280 |
| untrimmed offset | 2.68 to 3.21 | 1.83 to 2.93 |

The untrimmed offset moved by up to 0.86 mV although no trim current reaches the op-amp at code 0. The held value
of the trim deck is that sensitive to the path of the solution: the first probe of sample 1 as before, with only
the wire load on unit changed from 3 fF to 3.01 fF, read 2.03 mV against 2.68 mV (build/powerup/drawcheck2). XC3 carries a
mismatch term of its own in the kit, which can also shift the draws of the devices after it in the netlist.

