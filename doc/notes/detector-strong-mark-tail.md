# Strong marks read twice when the comparator samples early in the bit

A 101 pattern at -50 dBm read 1, 1, 1 whenever the comparison fell in the first half of a bit. After a mark that drives the IF amplifier into limiting, `detected` sits about 185 mV above its no-input level, while the trip is only 7.5 to 22.5 mV above that level at the locked corners. R3 with C4 (0.16 us) then needs 2.5 time constants to bring it back below `reference`, so the comparison 0.1 to 0.5 bit into the following space still decided high. The `phases` bench (the IF amplifier and detector, five patterns compared 0.1 to 0.9 bit into the bits) read 1 in the space at 0.1, 0.3 and 0.5 bit at tt and slow_cold and at 0.1 and 0.3 bit at fast_hot, with `detected` up to 132 mV above `reference` there.

## Fix

Once a comparison has decided high on a strong mark, the detector bypasses R3. A continuous comparator (M34 to M38) flags `detected` more than 40 to 60 mV above `reference`, and a latch (M41 to M48) set by that flag and a high decision closes a transmission gate (M49, M50) with 3 kohm from `peak` to `detected`, so C4 follows `peak` with about 6 ns. The next low decision clears the latch. With the bypass the space after a -50 dBm mark reads low at 0.3 bit and later at every locked corner.

The bypass is gated by the strong flag because a fast path on every high decision lets the rectified ripple of a -70 dBm mark through. With the gate driven by the decision alone (2 um switch and 10 kohm), `detected` dipped 3 to 5 mV below `reference` within a -70 dBm mark at tt and fast_hot, so a second mark in a row could read low. A -70 dBm mark sits 20 to 28 mV above `reference` and never sets the flag, so every decision made from a low state, which sets the model's missed and false marks, still sees the full 0.16 us filter. The first sizes of the flag's pair (8 and 32 um) put its trip near 95 mV at tt, above a -65 dBm mark, and the pair was resized to 16 and 32 um.

The model's detector run, integrated with the trapezoidal method, then stopped at fast_hot on a falling edge of the 4 MHz ramp clock with a time step too small at `vdd_det`, also with the rail's 20 pF of decoupling added and with the bypass switch or its latch taken out, and ran through once the strong-mark comparator was taken out. Gear integration runs it at every locked corner, and at tt and slow_cold it gives the same trips, rise time constant and -70 dBm mark window as the trapezoidal method, so the deck now uses gear.

## Phase 0.1, not closed

At 0.1 bit the comparison falls 85 ns after the IF burst ends, and the IF output then still carries a differential step, about 70 mV at tt, that decays with the offset loop's 0.11 us. It is the charge that a burst cut at an arbitrary IF phase leaves on the input coupling capacitors, amplified once the stages leave limiting. The follower pair detects it as envelope (about 13 mV at `peak` at tt), and the trip at fast_hot is only 7.5 mV, so the space at 0.1 bit still read high at tt and slow_cold (9.6 and 11.1 mV above `reference`) and low at fast_hot by 0.5 mV.

- The offset loop's feedback resistors at 5.2 Mohm (rhigh), for a lower edge of 0.15 MHz, cut the step to about 15 mV and every phase read correctly at every locked corner, with the space 4.8 to 12 mV below `reference`. It was not kept, because the IF gain at 14 MHz rose 1.4 dB (tt) and the upper -3 dB edge fell from 32.3 to 23.2 MHz, which breaks `conversion_gain` at tt and fast_hot and `ifamp_high_edge`.
- Feeding the loop from the second stage's output instead of the third left the step at 59 mV.
- Two half-wave peak nodes, one per follower, averaged into `detected`, would cancel a differential step, but at the unit current each node follows its input instead of holding its peak, and the detector stopped detecting.

The row `detector_phases` stands in `signoff/pending` for phase 0.1. It needs an offset loop with a corner near 0.15 MHz and a passband reshaped for it, or a detector that rejects a differential step at its input.
