# Wiring of the drawn VCO core

The schematic carried 30 fF and 25 fF of estimated wire load on `lo_p` and `lo_n`, about 0.02 pF across the tank. The extracted core carries 109 fF from `lo_p` and 115 fF from `lo_n` to other nets, and 15 fF between them, which is 0.07 pF across the tank. With twelve varactors that took code 0 at tt from 894.8 MHz on the schematic to 883.6 MHz, and code 15 from 816.0 to 810.0 MHz. Without the extracted wire capacitors the same netlist gave 898.6 MHz at code 0, so the devices drawn as the schematic has them account for none of the loss.

The largest parts are the fringe of the Metal5 gate straps over the varactor rows to the substrate (about 15 fF a side), the strapped source and drain columns of the cross-coupled pairs next to `vdd_vco` and the tail (about 30 fF a side), the Metal5 margin of the array's bottom plates under the top-plate edges (about 20 fF a side, to the switched nodes) and the plates of CF (a few fF between the two sides). The tank capacitance table in the schematic gives the extracted figure, and the array must be centred on the extracted core, not on the schematic.
