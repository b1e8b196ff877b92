# Trim step spread from the replica mirrors

Over 30 mismatch samples at tt the largest adjacent-code step reached 0.7999 mV against the limit of 0.8 mV (trim bench, tt, sample 27), and in that sample every step was about 8 % above nominal, so the whole scale had moved and not one unit. The scale is set by the replica difference current, which passes two lvt PMOS mirrors at L = 8 µm, the longest that the model bins allow, and the lvt PMOS has the kit's largest threshold mismatch. Each of the four mirror devices is now two in series, which halves their current mismatch, and the worst step of the same 30 samples fell to 0.765 mV at tt, 0.751 mV at ss_cold and 0.792 mV at ff_hot (operating-point sweep of all codes, schematic).
