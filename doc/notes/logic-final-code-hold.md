# Final code 7 cycles before ready

The controller applies the final code on the first edge of its final step, because the nearer code is taken from the records, and the records only take the last trial's result on the edge that ends that trial. With an 8-cycle final step the final code reached the pins 7 reference cycles (0.4375 us) before ready, against the 0.5 us that the design review's fix for the false first mark gives the IF offset loop (second fault under 'Faults found'). The final step is now 9 cycles, so the final code is applied 8 cycles (0.5 us) before ready, and ready rises 95 reference cycles after the reset release, one cycle later than before. The controller bench holds the final code to at least 8 cycles before ready.
