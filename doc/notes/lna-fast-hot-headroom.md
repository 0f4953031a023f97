# LNA in triode at fast_hot

The LNA current is 160 bias units, so it grows from 0.81 mA at slow_cold to 2.13 mA at fast_hot, while the rppd load falls by only 9%. At fast_hot the drop across the load and the source resistor left the common-gate device with 0.22 V across it against a saturation voltage of 0.26 V. An operating point and AC run of the receive chain with the mixer switches held gave 10.8 dB from `rf_in` to the transconductor gate at tt and 8.7 dB at fast_hot.

A PMOS bleed (M8, 56 um by 0.5 um, mirrored from four bias units through M6 and M7) now supplies about a third of the LNA current, so only the rest flows through the load. Its gate is filtered by R5 and C4 so that the mirror's noise stays off the RF node. The same run now gives 10.4 dB at tt and 11.0 dB at fast_hot, and the device keeps at least 0.19 V above its saturation voltage at every locked and crossed corner. The input match improved at every corner (s11 -23 dB at tt) because the bleed's output capacitance is small against the load.
