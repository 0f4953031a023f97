# Controller started without a reset pulse

With `rst_n` already high at power-up and no low pulse, the controller runs from whatever state its registers power up in. In Icarus, registers that start unknown stay unknown, because the synchroniser goes from unknown to one and never gives `run_n` a falling edge, so `code`, `ready`, `comp_clk` and `mark` were still unknown after 8 us. With random register states the outcome depends on the synchroniser. When either of its flops powers up at zero, `run_n` falls within one reference cycle and clears every register, and all 18 such starts in the controller bench calibrated correctly. When both power up at one, nothing is cleared, and 5 of the 6 such starts ended with `ready` high at a code outside the accepted set. Note that idle clears neither `bit_index`, the records nor `ready`, so an unused state returns to idle without a whole restart.

This is the failure of the first fault under 'Faults found' in the design review of the architecture, and the controller relies on its fix, the rail-good reset in `power` that holds `rst_n` low until `vdd_dig` is up. The bench models that reset as a low pulse on `rst_n` at power-up and requires a correct search after it, from unknown and from random register states. For starts without a pulse it requires only that `ready` never reads high from an unknown start, that an unused state returns to idle, and that a start with a zero in the synchroniser calibrates correctly. The other starts are printed in the bench log and not counted as failures.
