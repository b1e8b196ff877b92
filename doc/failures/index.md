# Design failures

Each note in this folder gives a failure met while the macro was designed, its cause and its fix. A figure in a note
comes from the bench or check named beside it. Notes on the circuit come from simulations of the schematic, with
junction areas and estimated wire loads, unless they say that the core was extracted. Notes whose names begin with
core_ give findings of the drawn core in Magic's or KLayout's DRC, in netgen's LVS, or in simulations of its
extraction. A block deck is a short ngspice deck of one block at one corner that was run outside the project and is
not kept in it.

The power-up notes of the trim DAC read in order: Trim DAC sinks float at power-up, Trim DAC sinks given a path to
vdd, and Trim replica mirror over the supply at power-up.

The notes of the input switch rework read in order: Input pulled down at each hold start, Wiring capacitance on the
boosted nodes, S1 still on when S4 closed at the slow corner, Input gate drivers kicked past the supply, S1's well
forward-biased during the supply ramp, and THD at ss_cold short of the design target. Run names in these notes
(a1_thd_sc, b4_kick_ss_cold and the like) are `signoff sim` runs of one bench at one corner, made while designing
and not kept in the project.

The notes of the charge drawn at a track start read in order: Kick bench stopped at its first track start, Solver
noise from the well junction's series resistance, and Charge drawn from the source at a track start. Their run
names (f_kick, a4_thd and the like) are `signoff sim` runs, and their other folders (bk_ff, no_csteer_f and the
like) are copies of a signoff run's deck, changed as the note says and run by hand outside signoff. Neither is kept
in the project.

The notes of the S2 rework read in order: S2 widened on a plain gate, S2's lifted gate drove its bottom plate past
the rails, the cause and fix in THD at ss_cold short of the design target, and Ron swing read with a faster track.
Pedestal moving between corners gives the new balance of S2 and S5. Their run names (base_thd_sc, s2b_thd and the
like) are `signoff sim` runs or reruns of their decks by hand, made while designing and not kept in the project.

The power-up notes of the input switch read in order: S1's well forward-biased during the supply ramp, and Well
junction current from the kit's series resistance.
