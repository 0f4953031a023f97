# Divider second stage transparent under mismatch

The `divider` bench was run at slow_cold with ten mismatch samples. In two of them `lo_div4` ran at half the LO instead of a quarter at code 15, and in one of those there was no output edge at all at code 0. The first stage divided correctly in both. The second stage carries 12 units (about 73 uA) in each latch at slow_cold, and its track and hold pairs were 2 um and 4 um wide, which left a gain close to 1. In the hold phase the second latch did not regenerate and its output followed the first latch, so the stage passed its clock through. Widening the second stage's clock pairs from 4 um to 8 um did not help in either failing sample. With the VCO netlist as it stands now, the same divider fails in seven of the ten samples, with ratios of 2, 3, 6 and 8.

The track pairs of both second-stage latches are now 4 um and the hold pairs 8 um, the same ratio at twice the width, which raises gm at the same tail current. With this change all ten samples divide by exactly 4 at codes 0 and 15, with 0.39 to 0.48 V of differential LO swing at code 15, and so do the three locked corners and the five crossed corners. The second stage does not load the tank, so the input capacitance of the divider is unchanged (24.2 fF per side at 854.3 MHz at tt, from an AC run of the cell with its bias).
