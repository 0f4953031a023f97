# Array span at the crossed corners

The `array` bench on the first array (twelve varactors, a 536 fF fixed capacitor and 86 fF units) met its rows at the locked corners but not at the crossings. With the LO wire loads of the shared `lochain` subcircuit, code 15 sat at 838.8 MHz at ss, -40 C, 1.08 V with passives bcs, and code 0 sat at 864.8 MHz at ff, -40 C, 1.32 V with passives wcs, which misses 870 MHz outright. The crossings add the varactor oxide corner to the cmim corner, so the centre moves by about 50 MHz between them, where the locked corners, which pair them the other way, move it by only 10 MHz.

Across the eight corners, cmim changes the tank by about twice as much as the varactor oxide does (about 10% against 5% each way). Most of the fixed capacitor was therefore moved into two more varactors, which narrows the centre spread at the crossings and keeps the ratio of array step to tank capacitance steadier, so the span could grow with less growth in the largest step. The units grew from 7.56 to 7.9 um and the fixed capacitor shrank to 7.35 um.

| Run (schematic, `array` deck with the cells edited, plain ngspice) | slow_cold_bcs code 15 | fast_cold_wcs code 0 | slow_hot largest step |
|---|---|---|---|
| first array | 838.8 MHz | 864.8 MHz | 6.66 MHz |
| fourteen varactors, 7.78 um units, 6.55 um fixed | 839.7 MHz | 877.4 MHz | 7.57 MHz |
| fourteen varactors, 7.9 um units, 7.35 um fixed | 835.7 MHz | 875.0 MHz | 7.74 MHz |
| the same, extracted core | 829.0 MHz | 864.1 MHz | 7.27 MHz |
| extracted core, fixed capacitor removed | 837.5 MHz | 875.9 MHz | 7.60 MHz |
| extracted core, 3.6 um fixed | 835.4 MHz | 873.0 MHz | 7.51 MHz |

The drawn core added about 0.05 pF across the tank beyond the schematic's wire estimates, which took code 0 down by 12 MHz and code 15 by 7 MHz at these crossings. The fixed capacitor was therefore cut to a 4.4 um trim, which leaves more than 3 MHz at both ends of the extracted core at every crossing (see the crossed record). The largest step now falls at slow_hot, where slow varactors and wcs cmim give the highest ratio of step to tank capacitance, and stays under 8 MHz.
