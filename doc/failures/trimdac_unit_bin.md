# Trim unit sink with no model bin

A unit sink of nfet_01v8 at W = 1 µm and L = 32 µm stopped the trim deck at tt with "could not find a valid modelname", and so did W = 1.1 µm at L = 30 µm. The unit sinks and their reference diode were set to W = 1 µm and L = 20 µm, which has a bin and keeps the unit current mismatch near 1 %.
