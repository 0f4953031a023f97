# Lower band edge spread with rhigh feedback

The offset loop's feedback resistors were first drawn in rhigh. The `ifamp` bench put the lower edge at 0.97 MHz at slow_cold and 2.8 MHz at fast_hot, because rhigh moves from 1020 to 1700 ohm/sq between the resistor corners and also has a large temperature coefficient.

The resistors are now rppd (234 to 286 ohm/sq), and the edge stays between 1.24 and 1.95 MHz over the three corners. The resistors are about 1 mm long each.
