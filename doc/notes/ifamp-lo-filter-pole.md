# IF input filter narrowing the passband

The LO filter at the IF amplifier's input was first drawn with 500 ohm in each line and 1 pF across them, for a pole near 160 MHz. Its capacitor is also driven through the 1.5 kohm mixer loads, so the pole sat near 40 MHz, and the `ifamp` bench's upper edge fell from 27.5 to 21.1 MHz at slow_cold and from 33.9 to 25.3 MHz at tt. The filter now uses 1 kohm and 0.3 pF, which puts the pole near 110 MHz with the mixer loads included. With the stage 3 and 4 capacitors also reduced, the upper edge is 26.7 MHz at slow_cold.
