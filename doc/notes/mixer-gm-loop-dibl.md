# Mixer gm loop upset by drain-induced barrier lowering

The first constant-gm bias for the mixer was the usual four-transistor loop built from the transconductor's own device (0.13 um NMOS), with the degenerated device's drain on a PMOS diode. In operating points of the mixer with its switches held (own deck under `/work/runs/mixer/quick`, all eight corners), the unit device's gm times the load resistance still spread 2.4 dB, lowest at slow_cold and highest at fast_hot. The degenerated device sat at 0.35 to 0.64 V with the supply while the diode-connected unit sat near its own gate voltage. At l=0.13u the drain current rises by about 60% from 0.3 to 0.7 V of drain voltage at a fixed gate voltage, which is large against the 50 to 60 mV that the loop develops across its resistor. With the degenerated device's drain held at the unit's drain voltage by an ideal source, the spread fell to ±2.4%.

Both loop devices (M4, M5) now have their drains on matched PMOS diodes (M6, M7), and R9 in the unit's drain matches the drop across R5, so the two see the same drain voltage at every supply. Half-size copies of the two currents (M8 to M11) meet at the loop gate node, whose capacitor C5 makes the loop's dominant pole. The transconductor draws its current through a resistor tail (R4) that replicates R6 under the loop devices, so it runs at the unit's current density whatever its own drain voltage.
