# Bridges halving the time step of the whole-circuit runs

The first `lochain` run at tt (power, bias, VCO, divider, mixer and the cosimulated controller over 6.6 us) took 1978 s of CPU for 391,667 accepted and 127,259 rejected time points, a mean step of 17 ps against the 25 ps maximum. The `startup` bench, with the same LO chain but no XSPICE device, ran at the 25 ps maximum with 2% of its points rejected. ngspice cuts the truncation tolerance trtol from 7 to 1 as soon as a deck holds an XSPICE device, and the controller's bridges are such devices. The decks that hold the controller (`wake`, `lochain`, `rewake`) now set `.option xtrtol=7`, which keeps the analog step control of the block benches, so the LO of the `wake` run is integrated exactly as the `array` bench integrates it.
