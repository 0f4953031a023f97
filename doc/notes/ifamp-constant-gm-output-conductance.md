# IF gain against the pairs' output conductance

The IF stages take their tails from `vbn`, and their gain spreads 2.6 dB over the eight corners in the `ifamp` bench. A constant-gm loop built from one-finger units of the pairs' own device was tried in place of `vbn`, in the way the mixer's loop is built. Its unit (4 um by 0.13 um) and a four-unit device over an rppd resistor had their drains on matched PMOS diodes, and full copies of both currents met at the loop gate, which closed the loop. A copy of the unit current fed an NMOS diode for the four tails, and stages 3 and 4 were widened to 64 um so that all pairs ran at one current density.

The loop held gm times the load resistance of every pair between 8.4 and 9.4, yet the gain of the cell spread 5.2 dB, twice as much as with `vbn`. Every stage's gate sits at the previous stage's output common mode, which equals its own, so each pair runs at a drain-source voltage equal to its gate-source voltage (0.30 to 0.53 V). At that voltage and 0.13 um the pair's output conductance times the load resistance is 0.47 at slow_cold and 0.96 at fast_hot_wcs, and the stage gain is gm R / (1 + gds R). The `vbn` bias gives less current at cold, which happens to offset part of this.

At 0.26 um and 0.5 um the output conductance fell by about a third, but the loop also rested in a second state at slow_cold, slow_hot and fast_hot_low, with the loop gate near 0.8 V and both loop devices in triode. The comparison at the loop gate needs a start-up that cannot hold this state, or a loop without it.

The loop was not kept. A stage whose gain does not depend on the output conductance needs more drain-source voltage (a lower gate common mode for each stage, for example through a level shift) or longer pairs with a loop free of the second state. The trial decks are in `/work/runs/ifamp_b/work` (a1 at 0.13 um, b26 and b50 at 0.26 and 0.5 um).
