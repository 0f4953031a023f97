# Held-switch noise at the IF is mostly an artifact

With the mixer switches held, `.noise` at 14 MHz passes the noise of the transconductor's gate bias network, the tail, the bias cell and the LNA straight to the output. In the real mixer this low-frequency noise is commutated to the LO sidebands. In the `noise` bench at tt only 7% of the held output noise came from the mixer core, its loads and the IF amplifier.

The bench therefore sums the per-device contributions of the transconductor, the switches, the mixer loads and every IF amplifier device at 14 MHz. Everything ahead of the transconductor gate is taken from `.noise` at that gate at 868.3 and 840.3 MHz and scaled by the transient conversion gains. The first transient used a rectangular 1 us window, and the leakage of the non-integer RF cycles put the gate amplitude 3.4 times too high, so every DFT in the chain benches is now Hann-windowed.
