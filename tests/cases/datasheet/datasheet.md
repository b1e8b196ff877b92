# EBESH test datasheet

Own test input of tests/test_datasheet.py, with a phase timing table of made-up figures to be rewritten.

### Phase timing

The table gives the phase edges at half the supply.

| interval | tt, ns | ss_cold, ns | ff_hot, ns |
|---|---|---|---|
| clk falls to p1e falls (sampling instant) | 9.99 | 9.99 | 9.99 |
| p1 high (track) | 999.9 | 999.9 | 999.9 |

The gaps come from res_high_po and MIM delays.

## Pins

| pin | direction |
|---|---|
| vin | input |
