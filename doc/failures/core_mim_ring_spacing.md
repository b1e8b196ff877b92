# Sampling units too close to the dummy ring's bottom plate

The first drawing of the core left 1.2 µm between the capm of each inner unit and the met3 ring that carries the dummies' bottom plates at vss. Magic's rules ask for 1.34 µm from a capm to met3 that is not its own bottom plate (capm.11), and its DRC gave 127 errors along the inner edge of the ring, while the KLayout deck, which checks 1.2 µm between bottom plates (capm.2b), passed (drc check of the core, layout). The opening in the ring is now 1.2 µm wider than the inner plate on every side, which leaves 1.4 µm to the inner units and still 1.0 µm of ring around each dummy.
