# Time per code in the array and vco benches

## Failure

The `array` and `vco` benches, and the model's per-code run, which uses the `array` deck, step the 16 codes one after another and read each code's LO over 22 periods. They run 17 times in CI, so their length was cut to save CPU time: from 80 ns a code with 35 ns to settle (1.53 us a run) to 55 ns with 25 ns to settle (1.145 us). A trial at tt with 50 ns and 20 ns, run with `signoff sim`, had read every code within 0.04 MHz of the old timing except code 8, where all four switches change at once (0.12 MHz in `vco`, 0.15 MHz in `array`).

The CI run of 851b53c then read code 8 at slow_cold 2.2 MHz high in `array`: 859.8 MHz between 863.9 (code 7) and 851.3 (code 9), so the largest step was 8.55 MHz against the limit of 8 MHz, where the CI run of c1fa71c had read 7.16 MHz. The `vco` bench, whose tail is mirrored from an ideal current source, read code 8 normally at every crossing. In the `array` bench the VCO, the divider and the mixer share the bias cell's `vbn`; the switch of every array bit at once kicks it, and at slow_cold, with the smallest bias current, it had not recovered 25 ns later.

## Fix

Both benches are back to 80 ns a code with 35 ns to settle. A trial at tt alone does not show the settling at slow_cold; a shorter code time needs a run at every corner and a look at code 8.
