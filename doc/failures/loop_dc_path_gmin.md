# Hold loop railed by gmin through the 1 Tohm DC path

The loop bench's first hold copy took its operating point through 1 Tohm from vout to inn. At tt the op-amp output sat at 1.79 V with inn at 0.35 V, because the junctions at x and inn carry ngspice's gmin of 1 pS each, and about 1.5 pA through 1 Tohm leaves the input far from vcm (loop bench, tt, operating point). The loop gain then read -70 dB and no crossover was found. The DC path is now a noiseless 10 Mohm, which leaves the held level within 1.2 mV of its target at ff_hot, where the leakage of x and inn is largest, and keeps the corner of the DC path near 10 kHz, far below the 7 MHz crossover.
