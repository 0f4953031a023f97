# Mixer gm loop under mismatch

The CI run of 78df2dd failed `missed_marks_mismatch`: in mismatch sample 1 at tt the model missed 3.0e-3 of its -70 dBm marks. That sample's mixer ran at 0.263 mA against 0.394 mA nominal, and its gain from the transconductor gate to the IF output was 8.24 dB against 10.72 dB, so its conversion gain fell to 66.9 dB and the -70 dBm envelope to 208 mV under a 136 mV trip. Over the ten samples the mixer's current spread from 0.263 to 0.469 mA. The constant-gm loop compared one-finger 0.13 um units (M4 at 2.5 um, M5 at four units) through small copies (M8 to M11), and the threshold mismatch of such small devices moves the loop's balance point, and with it the tail current, by a large fraction.

Every device of the loop, its copies and the switch-bias stack was made four times wider, and the loop's resistors four times shorter, so that the loop runs at four times its current at the same density and sets the same tail current. The mixer draws 0.54 mA at tt against 0.39 mA. Over the same ten samples (`noise` bench with `--samples 10`, runs /work/runs/lead/mix4s) the mixer's gain then spreads from 9.29 to 11.12 dB, half the earlier spread. The row still misses in two samples, because the strapped trip sits at 0.59 to 0.65 of the envelope of the samples with the least gain. That margin is the detector's, which the issue on the detector's trip redesigns.

Raising the mixer's loads by 5% (5.6 to 5.9 um) to win back gain at tt took the worst sample's miss only from 3.0e-3 to 2.5e-3 (runs /work/runs/lead/rates5), and it took the IF upper edge below 26 MHz at slow_cold (25.95 MHz) and slow_hot (25.82 MHz), because the loads are part of the IF amplifier's input filter (runs /work/runs/lead/if5l and if5c). The loads stay at 5.6 um.
