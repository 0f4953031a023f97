# Image-side tone leaking into the conversion gain

## Failure

Until the CI run of 09caf95, the `noise` bench placed its two tones from an LO measured between 0.18 and 0.24 us in a first transient, restarted a second transient with the tones at LO + 14 MHz and LO - 13 MHz, and read both IF tones with a plain 1 us window from 0.3 us. The two IF tones were 1 MHz apart, one bin of that window, so each sat on a null of the other only if the LO in the window equalled the LO measured before it. The LO still drifts after 0.24 us: in the runs of the bench at 0.5 us the LO over the window was 16 kHz above the early estimate at tt and 150 kHz above it at slow_cold. Both IF tones then move by that amount in opposite directions, the image-side tone leaves the signal's null, and the plain window's sidelobe adds it to the signal's reading with a phase that depends on the corner. The CI run of c1fa71c read the conversion gain as 68.9, 67.4 and 67.2 dB at tt, slow_cold and fast_hot.

## Fix

One transient with a stop at 0.25 us and a resume (see the note 'Noise bench driven by the real LO'), a 0.5 us Hann window on the RF and on the IF, and the image-side tone at LO - 8 MHz, 3 bins from the signal. The Hann window's leakage 3 bins away is under 1%, so an LO drift of 150 kHz moves the reading by less than 0.1 dB. The image-side gain is now read at an 8 MHz IF, and it enters only the image share of the noise figure.

## Runs

`signoff sim signoff/talwake.toml noise` at each corner, three to eight runs at a time on this machine; `gain_conv_db` in dB:

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 us plain window, image tone at 13 MHz (CI run of c1fa71c) | 68.94 | 67.4 | 67.2 |
| 0.5 us Hann window, image tone at 10 MHz, 1.85 bins away at slow_cold | 69.09 | 65.61 | 67.12 |
| 0.5 us Hann window, image tone at 8 MHz (now) | 69.09 | 65.83 | 67.12 |

A longer run of the 10 MHz variant at slow_cold read the gain in four windows from 0.3 to 2.3 us as 65.69, 65.64, 65.72 and 65.86 dB: the reading wandered with the phase of the leak, not with time. At tt the four windows read 69.07 to 69.09 dB.

## Consequence

With the leak gone, the conversion gain at the locked corners spans 65.8 to 69.1 dB, wider than the project's 3 dB window of 66.5 to 69.5 dB, and the row `conversion_gain` misses at slow_cold. It stands in `signoff/pending` with the crossed-corner gain, whose three recorded attempts concern the same spread. The model reads its gain from the same bench, so its rates at slow_cold move with it.
