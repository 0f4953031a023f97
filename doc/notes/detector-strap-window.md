# Strapped threshold outside the model's window

With code 0010 strapped, the model's first runs at the locked corners gave missed marks of 4.9e-2 (tt), 0.11 (slow_cold) and 0.16 (fast_hot) at -70 dBm, with false marks far below the limit. The decision trip was 204 to 211 mV, 0.71 to 0.88 of the -70 dBm envelope, so the detected envelope of an isolated mark stayed above the trip for only 0.89 to 0.96 us, and a share of the comparator's phases saw no high decision in it. Sweeping the trip over each corner's measured mark response put the window where both rates hold at about 80 to 175 mV at tt, 60 to 155 mV at slow_cold and 98 to 135 mV at fast_hot. The narrow fast_hot window came from the detector's short memory there (a 38 ns rise, so only 3.2 independent envelope samples were averaged).

The trips of the codes below 0010 were 38 and 146 mV at tt (0000 and 0001), 90 and 150 mV at slow_cold and 0 and 126 mV at fast_hot, so code 0001 fell inside every window, but at the top of the slow_cold one and 10 mV from the top at fast_hot. Three changes were made. The strap moved to 0001. The detector's filter capacitors C4 and C5 were doubled to 2 pF, which raised the rise time constant to 97 to 222 ns and the averaged samples to 8 to 14, and widened every window. R5 went from 850 to 940 kohm, which lowered the trip of code 0001 by about 20 mV. The decision trip of code 0001 is then 129, 142 and 104 mV at tt, slow_cold and fast_hot, with missed marks of 1e-27, 6e-12 and 6e-17 and false marks under 1e-13 per ms in the model's detector runs on those corners' front-end figures.

The trip of the lowest codes is the difference of the R5 offset, which follows vdd_det, and the followers' current ratio, which follows n Ut. At fast_hot_low (1.08 V and 105 C) the difference goes negative, and code 0001 decides high on noise alone. That crossing stands in the pending list.
