# Detector run stopped at a comparator edge

## Failure

In the CI run of 4f3bec3 the model's detector run (`benches/model_detector.sp`) at fast_hot stopped at 5.18 us with "Timestep too small ... trouble with node vdd_det", on a falling edge of the 4 MHz comparator clock during the ramp. The deck had passed at fast_hot in the CI runs before. The only input that had changed was the carrier, 11.07 MHz instead of 11.0, because the per-code LO moved by a few tens of kHz with the LO chain runs' tolerance, and so the phase of the IF at the clock edge moved. The model stopped, and the model's rows at fast_hot got no figure.

## Runs

The failing deck was rerun alone from the CI run's folder, with one change at a time:

| Change | Result |
|---|---|
| none (gear, reltol 1e-4, 2 ns maximum step) | stops at 5.18 us |
| 10 pF or 100 pF on `vdd_det` | stops at 35.3 us or 21.7 us |
| 1 ns maximum step | stops at 17.1 us |
| trapezoidal integration | runs to the end in 102 s |

At tt the gear and trapezoidal runs gave the same decision trip (129.375 mV), replica trip (127.925 mV), mark rise (170.96 ns) and response window (68 to 1269 ns), and steady mark levels within 0.07 mV. In the model's mismatch samples 1 to 5, rerun with the trapezoidal deck, the decision trips were the same as in the CI run, the mark rise within 0.7 ns, the window's start within 1 ns, and the miss rates, all under 1e-13, four to eight times lower.

## Fix

The deck integrates with the trapezoidal method. The detector's own bench (`benches/detector.sp`) keeps gear, and it passed at every corner, sample and crossing in the same CI run.
