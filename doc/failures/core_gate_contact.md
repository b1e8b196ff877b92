# Gate contact of the 0.35 µm PMOS too close to its diffusion

The gate contact was first drawn as in the kit's NMOS, with the poly contact 0.19 µm from the diffusion and its met1 0.16 µm above it. On the L = 0.35 µm PMOS of S4 that broke two rules (drc check of the core, layout): a poly contact must keep 0.235 µm from p+ diffusion (licon.9 with psdm.5a), and the source and drain met1, which ended 0.06 µm above the diffusion, came within 0.14 µm of the gate's met1 pad (met1.2). Every gate contact now sits 0.235 µm from the diffusion, and the source and drain met1 ends at the diffusion's edge.
