# Small rails lagging the header ramp

Every rail has 20 pF of decoupling, so the narrow headers (vdd_det, vdd_bias at 270 um, vdd_dig at 110 um) reached 90% of their final value 40 to 50 ns after the wide ones, and with a 0.3 um gate pull-down the last rail was up 175 ns after enable in the `power` bench at tt. These headers are now 600 um wide, which costs a few nA of leakage at fast_hot, and the pull-down is 0.7 um wide and 1 um long. The 10 to 90% rise is now 46 ns at tt and every rail is up within 125 ns of enable.
