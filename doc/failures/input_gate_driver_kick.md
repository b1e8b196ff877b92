# Input gate drivers kicked past the supply

The stress bench on the extracted core at ss_cold failed at each step of the input gate's rework. Margins are the
supply less the largest gate-to-channel voltage, and every run named is the stress bench at ss_cold.

| run | circuit | worst device | margin, mV | what was seen |
|---|---|---|---|---|
| a1 | first version, drivers of en and enb rail to rail | Mclearnb | −174 | rail-to-rail en on the gate of an n-fet whose source is vssh |
| a2 | clear on an inner-rail copy of en | Menp | −225 | the rail-to-rail en driver's output kicked below vss by its own input edge |
| a5 | every driver on the inner rails, en straight from its NOR | Mclearna | −113 | req overshot vddl by 0.16 V as the wider NAND lifted reqb fast, through the Miller capacitance of Mreqn |
| a7 | clear an AND-OR-invert of p1, late and en, req removed | Minputp | −42 | enb rose above vddl while en rose slowly, with the bottom plate floating below vss |
| a9 | enb driver 0.42 µm, 3 × 3 µm MIM on enb | Minputp | −38 | no better |
| b1 | en's NOR pull-ups 2 µm, enb driver 1 µm, en and enb tracks apart | Minputp | +12.0 | the bottom plate, released before the gate had its charge, followed the top plate below vss |
| b3 | Mbottom 4 µm | Minputp | +4.6 | the plate held less well |
| b4 | Mbottom 6 µm, Clate 4.5 × 4.5 µm | Mrest | +30.3 | |

A block deck of the a9 circuit showed the bottom plate at −0.07 V for several ns after clear fell at a track start,
with enb at 1.62 V on the 1.6 V supply, which puts 1.69 V across the gate and drain of the input gate's p-fet. The
larger Clate holds the bottom plate at vss until the gate has taken its charge at ss_cold, as the bootstrap needs.
The margin is now 30.3 mV at ss_cold and 46.3 mV at tt (b4).
