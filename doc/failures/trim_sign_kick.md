# Trim sign node kicked over the supply

After the phase logic moved to inner rails, the last devices over the supply were the sign inverter of the trim DAC, XI1 and XI2, by 0.46 mV at tt and 0.57 mV at ff_hot (stress bench). Their output, positive, drives the gates of the steering switches XP0 to XP3, and trimp moving under those channels pushed a current into it that its pull-up turned into a rise above vdd. A 0.13 pF capacitor on positive left it at 0.45 mV, because the kick is slow against the pull-up. The inverter now runs from an inner rail 75 mV under vdd, made by a res_high_po divider with a MIM capacitor, and the worst device of the whole macro is 50 mV under the supply at ss_cold.
