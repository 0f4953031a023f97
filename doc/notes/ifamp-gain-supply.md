# IF gain against the supply

After the LNA's and mixer's gains became ratios of rppd resistors, most of the conversion gain's spread over the crossings is the IF amplifier's, and most of that follows the supply. The `ifamp` bench at fast_hot_low with the supply stepped (`--at vdd=1.08,1.2,1.32`, runs /work/runs/lead/if_vdd) gave a gain of 43.67, 44.63 and 45.33 dB and a current of 1.008, 1.106 and 1.193 mA, so 0.24 V of supply moves the gain by 1.7 dB and the current by 18%. In the noise bench the IF amplifier's share averages 45.6 dB at the four 1.08 V corners and 47.2 dB at the three 1.32 V corners.

The tails were lengthened from 1 um to 2 um (width doubled) to test whether their channel-length modulation causes it (runs /work/runs/lead/if_tail2b). The rise grew to 23% and 2.0 dB, so the tails are not the cause. The current follows `vbn`, and the bias reference's unit current rises with the supply, because its mirror and degenerated device see drain voltages that follow `vdd_bias`. The LNA and the mixer no longer take their current from `vbn`, which is why they do not show it. A bias for the IF tails that rejects the supply (a cascoded reference, or a loop of the IF's own like those of the LNA and mixer with the pairs' output conductance taken in) is the next change. It was not made here, because the bias cell also sets the detector's trip, which the issue on the detector's trip redesigns.

A reference of the IF amplifier's own was then tried: a copy of the bias cell with every device 4 um long at the same width-to-length ratio, and tails 4 um long, feeding the four tails from its own diode. At fast_hot_low it cut the rise from 1.08 to 1.32 V to 13% of current and 1.1 dB of gain (runs /work/runs/lead/if_ref1). Over the eight corners it gave more current at -40 C than `vbn`, and the `ifamp` bench's gain spread from 44.1 to 47.0 dB (runs /work/runs/lead/if_ref1_l and if_ref1_c) against 43.7 to 46.2 dB with `vbn`, so it was not kept. The supply, the temperature and the pairs' output conductance each move the gain by 1 to 2 dB, and only a servo on the gain itself takes in all three.
