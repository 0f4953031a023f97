# Operating point of the noise bench at slow_cold after the strong-mark bypass

In the CI run of bf58da4 the `noise` bench at slow_cold did not finish. Its first operating point, before the transient, failed dynamic and true gmin stepping and source stepping, and ngspice's transient operating point then ran until the bench's 30-minute limit stopped it. The model's run of the same deck at the same corner in that CI run reached all eight of its operating points only by the transient operating point, and finished. The detector in the deck gained the strong-mark bypass and its release latch (M41 to M48) in e8b3779, and no other bench's log in that run, up to the point where it was stopped at 53 minutes, shows the transient operating point.

With `decision` low the latch's NAND holds `release_n` at `vdd_det`, so the bypass switch is open and the point has one solution; Newton's method and gmin stepping did not find it from their start. The deck now gives ngspice `release` at 0 and `release_n` at `vdd` as a `.nodeset`. In the CI run of 60d4ce6 every operating point of the bench and of the model's run of it converged by dynamic gmin stepping at every locked corner, and the bench took 2.5 minutes at slow_cold. `held_back_fraction` was 0.0180215 at tt and 0.0245957 at slow_cold, against 0.0180215 and 0.0245956 in the run of bf58da4 (the row's run at tt and the model's at slow_cold). The conversion gain at tt moved from 68.23 to 68.33 dB and the NF estimate from 10.26 to 10.20 dB with the guess, which only changes the operating point that the transient starts from; why it moves the gain by 0.1 dB was not traced. The guess is the bench's. A detector whose operating point Newton's method reaches from its own start would serve every deck that holds it, and was not drawn.
