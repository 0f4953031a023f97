# Mixer switches squeezed at the 1.32 V corners

With the gm loop in place, the switch gates were first biased from a divider at 0.92 of vdd_mix. A short transient of the mixer with an ideal LO at fast_hot (own deck under `/work/runs/mixer/quick`) showed the common node at 0.73 to 0.88 V under an IF output near 0.95 V, so the switches kept 0.07 to 0.2 V against a saturation voltage of about 0.3 V at that temperature. The conversion gain was 1.3 dB below tt although gm times the load resistance was the same. A divider puts most of the extra supply at 1.32 V on the common node, where the transconductor does not need it.

The switch bias is now built from the loop's own quantities: the unit current (M13) through R10 and a switch replica (M14) standing on the tail replica node. The common node then sits about 0.2 V above the tail, the transconductor keeps its saturation at slow_cold, and any extra supply goes to the switches. In the same deck the conversion gain's spread over the eight corners fell from 1.9 to 1.0 dB.
