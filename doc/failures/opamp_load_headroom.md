# Op-amp first stage starved at ss_cold with regular PMOS load

With pfet_01v8 for the mirror load and the second-stage device, the first-stage outputs (trimp, trimn) sat at 0.36 V at ss_cold, leaving the input pair 0.14 V of Vds and no headroom for the trim sinks and their steering switches (open-loop deck, ss_cold, out at 0.8 V). XM3, XM4 and XM6 were changed to pfet_01v8_lvt, which lifts trimp to 0.79 V at ss_cold and 1.53 V at ff_hot.
