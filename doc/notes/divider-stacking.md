# Divider second-stage headroom

The second divide-by-2 stage first took its clock straight from the first stage's outputs. That clock sat at the same level as its own data inputs, so the clock pair had no drain-source voltage and the tails fell into triode. A divider-only transient at slow_cold (bias cell, 0.45 V differential input) showed a 0.29 mA supply current and no division. The second stage is now AC-coupled (CS1, CS2) onto the same clock bias as the first, that bias was raised to about 0.77 of vdd_div, and the clock pairs were widened. Because the bias cell gives about 16 uA per unit at fast_hot against 6 uA at slow_cold, the second stage was cut to 12 units a latch to keep its swing out of triode at fast_hot.
