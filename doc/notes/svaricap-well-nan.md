# Varactor well diode above 60 C

The kit's sg13_hv_svaricap contains a well-to-substrate diode (dsubw, vj = 0.1 V) whose junction potential turns negative above about 60 C. From then on, ngspice gives a NaN capacitance as soon as the well is more than about 0.2 V above the substrate, and a transient stops with "timestep too small". This was seen in the VCO transient at fast_hot with the well at vdd/2, and in an operating point of one varactor at 70, 85 and 105 C. Every varactor well in `vco` is now tied to vss inside the cell, which also puts the varactor in accumulation, where its capacitance moves least with the tank swing. The `vvar` port of `vco` and the resistor divider that made it in `bias` were removed, so the fixed bias of the varactor is ground.
