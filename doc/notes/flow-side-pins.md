# Pins beside the ring's via stacks

With the pins spread over all four edges, detailed routing of the controller needed 13 iterations and 540 to 710 s of CPU to clear a single Metal3 spacing violation, against 4 iterations and 170 s once it converged normally. The offending pin (`ref_clk` in one run, `lo_div4` in another) sat on a side edge within 0.1 um of the via stack by which a Metal1 followpin reaches the core ring, and the ring lies only about 1.3 um inside the die edge with the platform's 17.5 um core margin. `flow/config.mk` now passes `-exclude left:* -exclude right:*` to the pin placer, so every pin is on the top or bottom edge, where no followpin ends.
