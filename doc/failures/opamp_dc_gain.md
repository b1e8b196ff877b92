# Op-amp DC gain short of 70 dB

After the move to lvt PMOS devices at L = 1 µm, the open-loop gain with out at 0.8 V was 66.4 dB at ff_hot and 67.6 dB at ss_cold (open-loop deck, 4.3 pF load). The output conductance of XM6 and XM7 and of the lvt input pair set the limit. The mirror load went to L = 2 µm, XM6 to L = 1.2 µm and XM7 to L = 3 µm, which gives 71.2 dB at ff_hot and 71.4 dB at ss_cold.
