# Varactor well diode above 60 C

The kit's sg13_hv_svaricap contains a well-to-substrate diode (dsubw, vj = 0.1 V) whose junction potential turns negative above about 60 C. From then on, ngspice gives a NaN capacitance as soon as the well is more than about 0.2 V above the substrate, and a transient stops with "timestep too small". This was seen in the VCO transient at fast_hot with the well at vdd/2, and in an operating point of one varactor at 70, 85 and 105 C. The array bench therefore holds the `vvar` input of `vco` at vss, which also puts the varactor in accumulation, where its capacitance moves least with the tank swing. The `bias` cell still drives its own `vvar` output to about vdd_bias/2. Until that output is changed, it must not be connected to the VCO at a hot corner.
