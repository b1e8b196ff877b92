# Stress runs at the wrong supply

The stress bench writes its own deck from the stimulus deck, and the deck's default .param vdd=1.8 came after the corner's header, so ss_cold and ff_hot ran at 1.8 V while the margin was taken against 1.6 and 1.95 V (stress bench, ss_cold, -234 mV that was not real). The corner's vdd, vcm and ibias now follow the stimulus in the generated deck, and the run prints the largest level of vdd, which must equal the corner's or the bench fails.
