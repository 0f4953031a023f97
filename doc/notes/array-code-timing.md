# Time per code in the array and vco benches

The `array` and `vco` benches, and the model's per-code run, which uses the `array` deck, step the 16 codes one after another and read each code's LO over 22 periods. They run 17 times in CI (three locked corners for `array` and for the model, three for `vco`, five crossings for `vco`), so their length counts: with 80 ns a code, 35 ns of it to settle, a run simulated 1.53 us.

The tank's amplitude settles with a time constant of about 2Q/omega, 3.7 ns at a Q of 10, and the LO frequency follows the capacitance at once. A trial with 50 ns a code and 20 ns to settle, run with `signoff sim` at tt beside the standard benches, read the same codes within 0.04 MHz except code 8, where all four switches change at once and the reading moved by 0.12 MHz (`vco`) and 0.15 MHz (`array`): the settling after the largest switch was not quite over. The lowest and highest LO, the largest step and the divider's outputs moved by at most 0.03 MHz, and the run took 30% less CPU (195 against 280 seconds for `array`, 87 against 128 for `vco`).

The benches now hold each code for 55 ns with 25 ns to settle, between the trial and the old timing, and end 15 ns after the last code, so that the 22 LO periods (27.1 ns at 811 MHz) and the five `lo_div4` periods at code 15 fit at the lowest LO of any crossing. A run simulates 1.145 us, 25% less than before. The figures in the CI run after c1fa71c's come from this timing.
