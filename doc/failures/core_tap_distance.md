# Switch S2 out of reach of its substrate tap

S2 was first drawn as one finger 22 µm wide beside a substrate tap 1 µm high, and the top of its diffusion lay more than 15 µm from the tap, which Magic's latch-up rule LU.2 refuses (drc check of the core, layout). The taps of the row now reach as high as its tallest finger, and the wide switches are drawn in fingers (S2 in four, S1, S4, S5 and Mbottom in two), which brings the row down to 6 µm.
