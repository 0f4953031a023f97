# Held-switch operating point of the noise bench at slow_cold

In the CI run of 1b23cf1 the `noise` bench at slow_cold, and the model's own run of the same deck there, did not finish. After the transient, the operating point with the mixer switches held through 10 ohm failed dynamic and true gmin stepping and source stepping, and ngspice fell back to its transient operating point, which with the VCO oscillating in it ran past the bench's 30-minute limit. The spec run had converged with the mixer's first bias loop, and failed once every device of that loop was made four times wider (note 'Mixer gm loop under mismatch'), so the point was hard to reach rather than missing.

The VCO rail (`rvco`) is now cut to 1 Gohm before the held-switch operating point. The held switches take their gates from bench sources, so the LO is not needed there, and the VCO and divider noise are not counted in the bench's sums. On the model's deck of that run (runs /work/runs/lead/opfix/d) the point then converged by dynamic gmin stepping, with the input reflection unchanged at -16.78 dB.
