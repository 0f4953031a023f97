# LO feedthrough compressed the IF amplifier

The first chain transient (`noise` bench, tt) gave an IF gain of 39 dB where the `ifamp` bench gave 44.5 dB. The single-balanced mixer commutates its whole tail current, so its outputs carried about 95 mV differential at 854 MHz, and the first IF pair, biased near weak inversion, was driven out of its linear range by it.

The mixer's ripple capacitor was enlarged to put the output pole near 35 MHz, which left 44 mV of LO at the IF input (tt, with the 2 kohm loads of that time). The capacitors of IF stages 3 and 4 were reduced to keep the upper band edge, and the `ifamp` bench now drives the amplifier through the mixer's own load resistors and ripple capacitor. The chain and the `ifamp` bench then agree within 0.1 dB.
