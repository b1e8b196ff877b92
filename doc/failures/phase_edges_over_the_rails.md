# Logic edges kicking receivers beyond the supply

Every CMOS output sitting at a rail is pushed past it by the Miller current of its own driver when the driver input starts to move, by about Cgd·(dV/dt)·Ron. A 2/4 µm inverter into 60 fF overshoots vdd by 29 mV with a 0.1 ns input edge, 6.9 mV with 1 ns and still 0.64 mV with 10 ns (scratch inverter deck, tt), so no edge rate keeps a rail-to-rail receiver within vdd, and the whole macro showed dozens of logic devices 10 to 35 mV over the supply (stress, tt and ss_cold). The logic inside ebesh_clkgen and the control logic of ebesh_bootsw now run between inner rails vssh and vddl, each about 3.6 % of the supply inside the rails from a res_high_po divider with MIM decoupling, and only the phase drivers swing rail to rail, fed from inner-rail nodes. The phase p2 also rests at vssh, because the railed output of the first period is kicked above vdd against the gate of S4n at ff_hot. The worst clock and bootstrap device fell from 1.832 V to 1.762 V at tt and from 1.635 V to 1.557 V at ss_cold, S1 at the first track start in both (stress bench).
