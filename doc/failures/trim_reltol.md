# Held offset moved by the default reltol

With ngspice's default reltol of 1e-3, the held offset at code 0 read +0.70 mV, against -0.88 mV with reltol 1e-6 (trim bench deck, tt with mismatch seed 7, end of the fourth hold). The held value rests on the charge of the floating plate x, and the figure only converged as the tolerance was tightened. The trim deck sets reltol to 1e-5, which reads -0.89 mV, within 6 µV of the 1e-6 figure, at about 3 s per 2 µs transient.
