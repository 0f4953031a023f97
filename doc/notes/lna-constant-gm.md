# LNA gain held by a constant-gm loop

The common-gate device used to take 5 bias units into a one-finger replica, so its gm followed the bias current and the temperature, and the gain from `rf_in` to the transconductor gate spread 2.5 dB over the locked and crossed corners (9.2 dB at slow_cold_bcs to 11.7 dB at fast_cold_wcs in the `noise` bench). The replica is now fed from a beta-multiplier loop built from one-finger units of M1 (2 um by 0.13 um). The loop diode M6 is one unit, M7 is eight units over the rppd resistor R5, and a 1:1:1 PMOS mirror closes the loop. It holds the gm plus gmb of one unit at a fixed multiple of 1/R5, so M1 (64 units) presents a fixed multiple of 1/R1 at the input and its gain over the rppd load R2 is a ratio of rppd resistors. The bleed (M6 to M8 of the first cell) was removed, since the loop needs less current at fast_hot than 160 bias units did. `vbn` now only gates the start-up device.

In the `noise` bench the gain from `rf_in` to the gate now lies between 10.1 dB (fast_hot_low) and 11.7 dB (fast_cold_wcs), 1.6 dB, with 1.14 mA at tt. The same LNA in an AC deck with the mixer switches held spreads 1.0 dB. The rest comes from the mixer's input under the LO, which gives 0.6 dB more gain at fast_cold_wcs and 0.2 dB less at fast_hot_low than the held mixer, with the old LNA as well.

## Supply dependence of the first loop

The first loop used the replica M2 as its diode and had no cascode. In a small AC and operating point deck of the LNA driving the mixer, gm times R of the unit rose 15% from fast_hot_low to fast_hot, which differ only in the supply. The 0.13 um devices have an Early voltage near 1 V, and the drain of the degenerated device sat at the PMOS diode voltage, so its vds followed the supply. At 1.08 V the mirror output feeding the replica also sat at the edge of saturation.

The degenerated device M7 now has a wide cascode M8 whose gate is the replica node, so its vds no longer follows the supply. The loop diode M6 was split from the replica to keep its source at ground, and the mirror was lengthened to 2 um.

## Cascode on the loop diode

A second cascode on the diode M6, gated by the replica node as well, took the spread in the small deck from 1.2 to 0.96 dB, because M6 and M7 then sat at about the same vds. With it, the operating point of the `noise` bench at slow_cold did not converge after the transient: gmin stepping and source stepping failed and the run stayed in the transient fallback for over 18 minutes. A 1 uA ideal source in place of the start-up device let it converge, and 1 nA did not, so the loop's operating point was hard to reach from the held-switch state rather than missing. That cascode was removed. The remaining spread comes from the different vds of M6 (its vgs) and M7, whose drain-induced threshold shift changes with temperature.

## Loop resting with its cascode off

The start-up device first sank current from the mirror into the loop diode, gated by `vbn`. In the `noise` bench at slow_cold the operating point ahead of the transient settled with the replica at 0.05 V, the loop diode at 0.25 V and the mirror at 0.94 V. The cascode M8, gated by the replica, was off, so M7 could not close the loop, and the start-up current alone held that state. The LNA passed no signal (-45 dB from `rf_in` to the gate).

A latch of three devices that lifted the replica from the supply and pulled the mirror into the loop diode until the loop diode conducted started the loop from a supply ramp at every corner. With it, the held-switch operating point of the `noise` bench at slow_cold again failed to converge and stayed in the transient fallback.

M9 is now a long device gated by `vbn` that always sinks a few percent of the loop current from the mirror. M4 and M5 copy it into the replica and the loop diode, so the loop has no state at zero current, and no node waits on another to turn on. It raised the LNA current at slow_cold from 0.69 to 0.72 mA. The held-switch operating point at slow_cold converges by gmin stepping (at slow_cold_bcs it still falls back to the transient operating point, which had not finished after 8 minutes), and a supply ramp and a late step of `vdd_lna` end at the operating point at every locked and crossed corner.
