# Design failures

Each note in this folder gives a failure met while the macro was designed, its cause and its fix. A figure in a
note comes from the bench or check named beside it. Notes on the circuit come from simulations of the schematic,
with junction areas and estimated wire loads, unless they say that the core was extracted. Notes whose names begin
with core_ give findings of the drawn core in Magic's or KLayout's DRC, in netgen's LVS, or in simulations of its
extraction. A block deck is a short ngspice deck of one block at one corner that was run outside the project and is
not kept in it.

The power-up notes of the trim DAC read in order: Trim DAC sinks float at power-up, Trim DAC sinks given a path to vdd, and
Trim replica mirror over the supply at power-up.
