# Hold noise set by the second stage and the nulling resistor

With the Miller capacitor raised from 3 pF to 5 pF alone, the hold noise at 105 °C only fell from 171 µV to 162 µV (noise deck, tt), because most of it lay above the loop crossover. There the second-stage sink (gm7 = 1.5 mS against gm6 = 1.0 mS), the 3.7 kΩ nulling resistor and the vbn mirror tree, copied elevenfold into the sink, each gave 40 to 80 µV. The sink now runs from its own diode at about ten times the vbn density (gm/Id near 7), both bias gates are RC filtered, the nulling resistor is 1.5 kΩ and a 7.2 pF capacitor loads the output, which with a 7.7 pF Miller capacitor gives 76 µV at tt and 82 µV at ff_hot.
