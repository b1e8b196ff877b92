# Hold-loop phase margin of 60 degrees at ff_hot

With XM6 at L = 1.5 µm (1.2 pF of gate capacitance on trimp) and a 2.8 kΩ nulling resistor, the hold-loop margin at ff_hot was 60.5° and the park-loop margin 59.1° (loop deck, ff_hot, out at 0.8 V). The heavy first-stage node pulled the second pole down where gm2 is lowest. XM6 was shortened to L = 1.2 µm and the resistor lengthened to about 3.7 kΩ, which gives 70.4° in hold and 69.5° in park at ff_hot.
