# LO feedthrough compressing the first IF stage at fast_hot

At fast_hot the mixer commutates 0.73 mA with a 1.01 V differential LO, against 0.44 mA and 0.83 V at tt. The LO left at the mixer output drove the first IF pair, which sits near weak inversion, into compression. In a chain transient with a bench LO, the IF amplifier gave 44.8 dB from the mixer output to its own output at fast_hot and 46.5 dB at tt, although its small-signal gain is the same at both corners. Doubling the mixer's ripple capacitor in that run gave 2.1 dB of IF gain back, but it also moved the mixer's output pole down and cost 0.8 dB at 14 MHz.

An RC section now sits at the IF amplifier's input, ahead of the coupling capacitors: 1 kohm of rppd in each line (R13, R14) and a 0.3 pF cap_cmim across the lines (C7). With the mixer loads it forms a pole near 110 MHz, which by calculation takes about 18 dB more off the LO while leaving the passband to the stages behind it. The stage 3 and 4 capacitors (C5, C6) were reduced to keep the upper band edge at 26 MHz or above at every corner.
