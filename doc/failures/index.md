# Design failures

Each note in this folder gives a failure met while the macro was designed, its cause and its fix. Every figure in
them comes from a simulation of the schematic, with junction areas and estimated wire loads, in the bench or the
block deck named beside it. A block deck is a short ngspice deck of one block at one corner that was run outside
the project and is not kept in it.
