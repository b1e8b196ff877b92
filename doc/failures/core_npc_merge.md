# Nitride openings of neighbouring gate contacts left 0.17 µm apart

When the wide switches were drawn in fingers, the npc opening around each gate contact was drawn by itself, and openings of neighbouring fingers at 0.54 µm pitch were 0.17 µm apart, under the 0.27 µm that npc.2 asks unless they are merged (KLayout DRC of the core, layout). Implant, well and npc shapes are now collected and merged, with gaps under 0.4 µm closed.
