# Mixer stack out of headroom at fast_hot

The `bias` cell's unit current follows its constant-gm loop: the IF amplifier's 80 units drew 0.42, 0.73 and 1.19 mA at slow_cold, tt and fast_hot. The `noise` bench at fast_hot gave a mixer conversion gain of -14.8 dB, because 0.77 mA through 2 kohm loads pulled the outputs to 0.61 V while the switch sources sat at 0.55 V, and the transconductor had 0.13 V across it.

The loads were cut to 1.5 kohm, the transconductor and switches were widened to 60u and 30u to lower their gate voltages, and the gate dividers were moved to 0.86 and 0.68 of vdd_mix. At fast_hot the switches then keep 0.2 V and the transconductor 0.21 V, and at slow_cold the tail keeps 0.14 V. The lost gain was taken back in the IF amplifier's first stages.
