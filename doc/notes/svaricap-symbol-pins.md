# Varactor symbol pin order

The kit's xschem symbol sg13_svaricap.sym lists its pins as G2, bn, G1, NW, but the model subcircuit sg13_hv_svaricap takes G1, W, G2, bn in that order. xschem netlists the pins by position, so labels that are placed by the symbol's pin names tie the well to the substrate node of the model. In `vco` the labels are placed by the model's order (tank nodes on the two gate points, `vvar` on the bn point, vss on the NW point), and the netlist line was read to check it.
