# IF edge tuned from the reference clock, not kept

Three designs of an IF amplifier whose edge follows the 16 MHz reference were drawn and simulated in the `ifamp` bench, and none was kept. The landed cell still sets its edge with rppd and cmim poles. Each design had a PMOS on a `tune` line across every stage's outputs, in parallel with rppd loads made 1.35 times the tuned value, a master clocked by `ref_clk` that compared a replica of the stage 3 load with a switched capacitor C8, and a servo on the tails (`vgm`) meant to hold each stage's gain as a ratio. The cell grew from 12 to about 45 MOS. The PMOS sits across the outputs because a PMOS from `vdd_if` to an output carries DC at 0.2 to 0.35 V, and a master measures its large-signal conductance while the gain and edge follow its small-signal one, a ratio that moves with the corner.

## First master

C8 moved charge between `ref_a` and `ref_x`, and a null servo balanced a 1/8 replica pair's output current against one reference current. At the eight corners (runs /work/runs/ifamp/c1) the upper edge spread from 24.3 to 34.0 MHz and the gain from 36.1 to 45.3 dB, no better than the untuned cell. C8 took its charge from `ref_a`, which dipped about 15 mV each cycle and recovered through an rppd and cmim time constant, so the charge per cycle followed the passives and `tune` moved only 20 mV between the bcs and wcs corners. The replica's level came from `vbn` units while the stages followed `vgm`, so the replica and signal PMOS saw gate drives up to 80 mV apart. The null servo balanced the replica at zero output difference and so could not see the pairs' output conductance, about a quarter of the load's at 0.13 um, which moves with temperature. Two earlier servo versions latched with the tails fully on (runs /work/runs/ifamp/t1 and t8).

## Second and third masters

A differential replica of an eighth of the stage 3 load was biased from `vgm` at the stage level, with one extra unit current on one side that also ran through C8, and a half-size replica stage held the voltage gain through a comparison with a resistor ratio. The version with a difference-of-differences comparator settled 10% off (run /work/runs/ifamp2/a4), because its two input pairs sat 84 mV apart at the source and body effect gave them a gm ratio of 0.89. With matched hold capacitors on both replica nodes (runs b1 and b2) the loops no longer oscillated, but the hold capacitors, which must be several times C8, and the 60 to 90 kohm replica loads gave time constants near 0.4 us, and `tune` had not settled after 5 us at tt and slow_cold.

## What a next design needs

The master must settle in about 2 us, inside the time from enable to ready. C8 near 0.25 pF with hold capacitors near 2 pF, or a charge-balance comparison with no node whose time constant is set by the replica loads, would allow it. The tuning amplifier needs a DC gain near 5000 down to a `tune` of 0.1 V. A gain servo must hold the replica's voltage gain with its loads, because the pairs' output conductance moves the gain (note 'IF gain against the pairs' output conductance'), and it must not be able to rest with the tails fully on.

The `noise` bench would also need the loops settled before its gain window. A 5 us pre-run with the VCO rail cut and the RF tones at zero still cost about 98 s of CPU per 0.3 us at tt, most likely in the divider with no clock (/work/runs/ifamp2/noise_c1/spec/noise/tt).
