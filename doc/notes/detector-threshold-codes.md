# No threshold code below half the -70 dBm envelope

The trip level of the detector with the 850 kohm offset resistor and 1 pF filter capacitors was measured at every threshold code from 0000 to 0111, with the envelope ramped from zero at 16 mV/us and the comparator clocked at 4 MHz, at the three locked and five crossed corners. No code keeps the decision trip above zero input and below half the -70 dBm envelope at every corner. Code 0000 fires with no input at every hot corner. Code 0001 fires with no input at fast_hot_low, and trips above half the envelope at tt, slow_cold, slow_cold_bcs and fast_hot. Code 0010 and every higher code trip above half the envelope everywhere.

The cause is the DAC's step below code 0010. Only there does the peak follower's conducting device carry the same current as each replica device, so the n Ut terms cancel there alone. Below it the tail falls to 2 and 1 units against 3, which lowers the trip by about 50 and 160 mV at tt and makes it fall faster with temperature. Between slow_cold and slow_hot the trip at code 0001 falls from 150 to 58 mV, against 190 to 150 mV at code 0010, so a code low enough for the slow corners sits under zero input when hot. From code 0100 up the trip rises with temperature instead. The trip also rises with vdd_det, by about 0.37 mV per mV between fast_hot_low and fast_hot, because the offset from the offset resistor follows vdd_det while the envelope does not. The resistor corner moves it by less than 5 mV.

The 940 kohm, 2 pF detector strapped to 0001 was run at tt, fast_hot and fast_hot_low only. Its code 0001 trips at 126 and 98 mV at tt and fast_hot, under half the envelope, and still fires with no input at fast_hot_low (its detected node sits 9 mV above the reference), where code 0010 trips at 94 mV against 81 mV. A strap that fits every crossing needs an offset that tracks neither vdd_det nor temperature, a finer step near the strap, or a higher and flatter conversion gain.
