# IF noise bandwidth against the resistor and capacitor corners

Every pole of the IF passband is set by an rppd resistor and a cap_cmim capacitor, or by a transconductance that the constant-gm reference ties to an rppd resistor. Both passives move together between the corners (0.9 of typical at bcs and 1.1 at wcs), so the upper edge moves by a factor of about 1.5 from the wcs to the bcs corners. Before any change the `ifamp` bench put it at 27.5 MHz at slow_cold and 41.4 MHz at fast_hot. The noise bandwidth follows the edge, and with the upper edge at 26 MHz or above at every corner it cannot be held under 28 MHz at the bcs corners. That needs an edge held within about 5% over the corners.

The edge is shaped by stages 3 and 4, whose local feedback makes a complex pole pair, with the mixer's output pole near 35 MHz and the LO filter near 110 MHz above it. The noise bandwidth stays within 5% of the upper edge at every corner. The attempts below were run with the `ifamp` bench at all eight corners, and the last one is the drawn design.

| Attempt | Change | Upper edge (MHz) | Noise bandwidth (MHz) |
|---|---|---|---|
| 1 | LO filter of 1 kohm and 0.3 pF added, stage 3 and 4 capacitors unchanged | 25.5 to 37.9 | 25.5 to 39.0 |
| 2 | stage 3 and 4 capacitors drawn as NMOS gate capacitors to vss (oxide thickness moves by 4% with the process, not with the capacitor corner) | 28.7 to 41.9 at the locked corners | 35.8 to 52.0 at the locked corners |
| 3 | capacitors of attempt 1 reduced (C5 24 um, C6 22 um) | 26.2 to 38.8 | 26.5 to 40.2 |

Attempt 2 took the stage 3 and 4 poles off the capacitor corner, but the mixer pole and the loads still follow it, and the edge became gradual, so the noise bandwidth grew. Raising the local loop gain from 0.6 to 0.84 (feedback resistors of 85 um) lowered the upper edge at slow_cold below 26 MHz and was not kept.

A noise bandwidth under 28 MHz at every corner needs a pole frequency that does not follow R times C. One way is a bias current for the IF stages taken from a switched capacitor clocked by the 16 MHz reference, so that gm/C is set by the reference frequency and a capacitor ratio. Another is a trim of the stage 3 and 4 capacitors. Both change the bias or add a control, and neither was drawn.

## After the mixer's ripple pole moved

The mixer's ripple capacitor was reduced so that its output pole sits near 100 MHz, and the `ifamp` bench's upper edge rose to 44.0, 34.9 and 54.5 MHz at tt, slow_cold and fast_hot. Scaling the stage 3 and 4 capacitors alone could not bring the edges back, because the response then lacks the third real pole. With the edge held at 26 MHz at slow_cold, the noise bandwidth at tt stayed near 34 MHz.

The LO filter capacitor C7 was raised from 14 um to 24 um squares, which puts the filter's pole near 40 MHz with the mixer loads and takes the place of the mixer's old pole. C5 and C6 went to 26 um and 24 um squares. The pole still follows rppd times cmim.

| Corner | Upper edge (MHz) | Noise bandwidth (MHz) |
|---|---|---|
| tt | 32.3 | 31.9 |
| slow_cold | 26.2 | 25.6 |
| fast_hot | 39.2 | 39.4 |
| slow_cold_bcs | 37.3 | 36.4 |
| slow_hot | 26.2 | 26.0 |
| fast_hot_wcs | 27.0 | 27.3 |
| fast_hot_low | 36.1 | 36.5 |
| fast_cold_wcs | 28.9 | 28.1 |
