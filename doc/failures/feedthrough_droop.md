# Feedthrough read from the hold droop

The first feedthrough figure at ff_hot was -81 dB, set by the leakage droop of the held output (0.11 mV/us) and not by the tone: a ramp over whole tone cycles still leaves a residue at the tone frequency (feedthrough bench, ff_hot, record of eight cycles from 2 us). A linear fit is now removed from both records before the tone is taken, which gives -144 dB on the same record. The test of the spectrum code has a drooping case with a known ratio.
