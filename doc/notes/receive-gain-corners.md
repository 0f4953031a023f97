# Receive chain gain over the corners

The bias cell is a constant-gm reference with an rppd resistor. Its unit current is 6.1, 9.9 and 15.8 uA at slow_cold, tt and fast_hot, which holds gm times an rppd resistance constant for devices at the current density of its own 2 um by 1 um units (about 5 uA per square). Every load in the receive chain is rppd as well, so the resistor corner cancels to first order for such devices. An rhigh load would not track, because its sheet resistance spreads from 1020 to 1700 ohm/sq and falls by 2300 ppm/K. The chain's signal devices are short and run at 0.2 to 1 uA per square, near weak inversion, where gm follows I/(n Ut). Their gain therefore follows the bias current and the temperature instead of the reference, and the current that grows by 1.6 times at fast_hot also takes their headroom.

## Loss at fast_hot

The first receiver lost 6.0 dB from tt to fast_hot (69.4 against 63.4 dB from `rf_in` to the IF output in the `noise` bench). Its parts were taken from an operating point with AC analysis of the chain, the `noise` bench, and chain transients with a bench LO:

| Part | tt | fast_hot | Loss | Cause |
|---|---|---|---|---|
| `rf_in` to transconductor gate | 10.8 dB | 8.7 dB | 2.1 dB | LNA device in triode (0.22 V across it against 0.26 V saturation) |
| Mixer, gate to IF | 11.4 dB | 10.3 dB | 1.1 dB | transconductor gm rises 1.3 times for 1.7 times the current, loads 10% lower |
| IF amplifier in the chain | 47.2 dB | 44.4 dB | 2.9 dB | LO feedthrough compresses the first IF pair |

The IF amplifier's small-signal gain is the same at both corners (46.0 and 46.2 dB in the `ifamp` bench), so its loss in the chain comes from the LO. The mixer switches are not the limit at fast_hot, where the LO is largest (1.01 V differential against 0.83 V at tt). At slow_cold the LO is 0.51 V and the switches limit the mixer there.

The LNA now has a PMOS current bleed, and the IF amplifier has an RC section at its input, a pole near 110 MHz, ahead of its first pair. Both are described in their own notes.

## Results

Conversion gain from the `noise` bench, on the schematic receive chain with the LO from the LO chain at code 0111 (the VCO core as extracted). At fast_hot_low the extracted VCO's operating point did not converge and the run was stopped, so that row comes from an earlier run with the schematic VCO and the first IF input filter:

| Corner | Gain | Mixer | NF |
|---|---|---|---|
| tt | 68.9 dB | 11.1 dB | 11.1 dB |
| slow_cold | 66.3 dB | 10.3 dB | 11.1 dB |
| fast_hot | 67.2 dB | 9.5 dB | 12.1 dB |
| slow_cold_bcs | 65.3 dB | 10.3 dB | 11.2 dB |
| slow_hot | 66.9 dB | 11.1 dB | 12.5 dB |
| fast_hot_wcs | 68.5 dB | 10.4 dB | 11.8 dB |
| fast_hot_low | 64.2 dB | 9.5 dB | 12.5 dB |
| fast_cold_wcs | 73.0 dB | 13.4 dB | 9.9 dB |

At the three locked corners the gain now lies within 2.7 dB (66.3 to 68.9 dB). Over the crossed corners it spans 8.8 dB (64.2 to 73.0 dB), with the fast and cold corner at the top, where every stage has its highest gain, and the fast, hot corner at 1.08 V at the bottom, where the IF tails lose their headroom.

## Attempts at a 3 dB window

| Attempt | Change | Gain, lowest to highest corner |
|---|---|---|
| 1 | LNA bleed and IF input filter (the drawn design) | 64.2 to 73.0 dB (`noise` bench) |
| 2 | attempt 1 with a PMOS bleed taking 44% of the mixer tail | 64.5 to 70.5 dB (chain transient with a bench LO) |
| 3 | attempt 1 with 84 ohm of rhigh degenerating the mixer transconductor | fast_hot_low 61.9 dB, fast_cold_wcs 66.8 dB, against 64.1 and 71.4 dB without it (same transient) |

Attempt 2 lowered the slow corners, which set the low end. Attempt 3 closed the spread between those two corners from 7.3 to 5.0 dB, because rhigh falls when hot and at bcs, but it cost 2.3 to 4.6 dB of gain where the envelope at -70 dBm is already close to the detector's trip, so it was not kept. A window of 3 dB over the crossed corners needs the signal devices biased at the reference's current density, or a bias for the receive chain whose current follows absolute temperature over resistance, so that the load drop over n Ut holds. Both change the current density of every stage and were not drawn.
