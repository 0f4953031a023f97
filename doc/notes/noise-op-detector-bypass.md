# Operating point of the noise bench at slow_cold after the strong-mark bypass

In the CI run of bf58da4 the `noise` bench at slow_cold did not finish. Its first operating point, before the transient, failed dynamic and true gmin stepping and source stepping, and ngspice's transient operating point then ran until the bench's 30-minute limit stopped it. The model's run of the same deck at the same corner in that CI run reached all eight of its operating points only by the transient operating point, and finished. The detector in the deck gained the strong-mark bypass and its release latch (M41 to M48) in e8b3779, and no other bench fell to the transient operating point in that run.

With `decision` low the latch's NAND holds `release_n` at `vdd_det`, so the bypass switch is open and the point has one solution; Newton's method and gmin stepping did not find it from their start. The deck now gives ngspice `release` at 0 and `release_n` at `vdd` as a `.nodeset`. The bench's schematic runs (`signoff sim signoff/talwake.toml noise`, in a copy of that CI clone) then reached every operating point by dynamic gmin stepping, at slow_cold in under four minutes, and printed `held_back_fraction` 0.0180215 at tt and 0.0245957 at slow_cold, against 0.0180215 and 0.0245956 in that CI run (the row's run at tt and the model's at slow_cold).
