# Divider at rest in its balanced state

The first divider netlist was exactly symmetric, and in a divider-only transient at tt both outputs of every latch stayed equal while the clock ran. Real mismatch and noise would start it, but the simulator does not. One load resistor of a latch in each stage is drawn 6% long (RA2, RC2), which gives a few millivolts of offset and starts both stages at every corner.
