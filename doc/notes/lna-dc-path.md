# LNA input carries DC

The common-gate LNA's source sits at about 0.25 V and its bias current returns through the on-chip source resistor. The first `frontend`-style run at tt fed rf_in from a DC-coupled 50 ohm source, which took 2.3 mA through the source, pulled rf_in to 0.12 V and left the LNA in triode with 5 dB of gain.

The benches now place a 100 pF blocking capacitor between the 50 ohm source and rf_in, as the board must. The pin must never be DC-coupled to ground.
