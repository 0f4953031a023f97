# Tolerance of the LO chain runs

The decks that integrate the running LO for microseconds (`wake`, the model's LO chain run, `array` and `vco`) used `reltol=1e-4` from their first commit, with no reason recorded. They are most of CI's CPU time. With the 25 ps maximum step and trapezoidal integration that the LO needs, `reltol=1e-3`, ngspice's default, was compared with 1e-4:

| Run | 1e-4 | 1e-3 |
|---|---|---|
| VCO, divider and mixer LO port at code 0, 400 ns, alone on the machine | 894.641 MHz, 56,221 iterations, 350 rejected points, 63.0 s | 894.614 MHz, 49,136 iterations, no rejected point, 39.5 s |
| the same with `reltol=3e-4` | | 894.614 MHz, 51,884 iterations, 49.7 s |
| `array` at tt, slow_cold and fast_hot (55 ns a code, four to five runs at a time), every code | the CI run of 851b53c | within 0.031, 0.013 and 0.060 MHz; divider outputs within 0.01 MHz; core current within 0.1% |
| `wake` at fast_hot to 0.8 us (start-up and the code 1000 wait), five runs at a time | 105,743 iterations, 1,086 rejected points, 235 s | 91,249 iterations, no rejected point, 215 s; LO 842.43 against 842.32 MHz from the raw samples, power 10.916 against 10.909 mW |

The LO moves by less than a tenth of a MHz, against a 12 MHz limit on the LO error, a 3 MHz limit on the model's agreement with the chain and ends held 3 MHz inside the array's limits. The time saved is a third for the LO chain alone and about a tenth for the whole receiver. The benches of small signals keep `reltol=1e-4`: `noise` (tones at -80 dBm), `ifamp`, `detector`, the model's detector run, `divider` (mismatch of a few mV), `startup` (the VCO starts from numerical noise), `frontend` already ran at 1e-3 for its own reason.
