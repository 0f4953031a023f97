# Noise bench driven by the real LO

The conversion-gain transient of the `noise` bench takes its LO from the `vco` cell with the coil at code 0111, loaded by the `divider` and biased by the `bias` cell, with the top level's wire loads on lo_p, lo_n and lo_div4. The VCO starts from static rails. Its frequency depends on the corner, so the transient stops at 0.25 us, measures the LO over 50 periods, moves the signal and image-side tones to LO + 14 MHz and LO - 8 MHz with `alter`, and resumes. The IF is demodulated at the LO measured again over the DFT window, and the `.noise` runs are taken at LO + 14 MHz and LO - 14 MHz. The held-switch part is unchanged. The transient uses trapezoidal integration with a 25 ps maximum step. (Until the CI run of 09caf95 it was two transients, the second one restarted from zero with the tones moved, and the window was 1 us with the image-side tone at LO - 13 MHz; see 'Shorter window' below.)

## IF window

This section tells of the 1 us window used until the CI run of 09caf95. The two IF tones are 1 MHz apart, and the 1 us Hann window used before passes a tone 1 MHz away at half amplitude. The error depends on the phase between the tones. With the VCO, a Hann IF window read the signal 5.5 dB low at tt and 1.7 dB high at slow_cold against a plain window. The IF DFTs therefore use a plain 1 us window, whose nulls fall on every whole MHz, including DC and the other tone. The RF DFTs at the transconductor gate and at rf_in keep the Hann window.

## Results

| Corner | lo_mhz | lo_amp_v | gain_mixer_db | gain_conv_db | nf_db |
|---|---|---|---|---|---|
| tt | 853.08 | 0.83 | 11.42 | 69.42 | 9.65 |
| slow_cold | 854.77 | 0.51 | 11.83 | 68.77 | 9.38 |
| fast_hot | 852.83 | 1.01 | 10.33 | 63.41 | 11.70 |

With the bench LO and the Hann IF window, nf_db was 10.08, 10.74 and 11.88 dB. Both changes moved the gains, and their parts were not separated.

`held_back_fraction` rose from 0.018 to 0.043 at tt. The VCO and divider tails also hang on vbn, and an `.op` and `.noise` run at tt gave 7.8 uV/rtHz of held output noise at 14 MHz with them and 12.2 uV/rtHz without them, with lo_p and lo_n then held at 0.6 V. The bias cell's part fell from 11.1 to 5.9 uV/rtHz. `held_back_fraction` is only a diagnostic, because the noise it leaves out is not part of nf_db.

A corner took 4.5 to 7 minutes of CPU on a loaded machine, against about 2 minutes with the bench LO. The VCO and divider more than double the cost of a time step, and with the tones 1 MHz apart the IF window could not be shorter than 1 us.

## Shorter window

The noise transients of the `noise` bench, the model and the crossed corners cost about a quarter of CI's CPU time, so the window went to 0.5 us with the image-side tone at a 10 MHz IF, 2 bins from the signal, and both the RF and the IF DFTs use the Hann window. One transient with a stop and a resume replaces the two. Runs of the bench at tt with `signoff sim`, three to six at a time on this machine, gave:

| Variant | Simulated | CPU seconds | gain_conv_db | gain_available_db | nf_db | out_noise_nv_rthz |
|---|---|---|---|---|---|---|
| two transients, 1 us plain IF window, image tone at 13 MHz (before) | 1.55 us | 539 | 68.94 | 69.41 | 11.15 | 4600 |
| two transients, 0.5 us plain, 10 MHz (the model's runs before) | 1.05 us | 301 | 69.09 | 69.57 | 11.21 | 4721 |
| the same, window from 1.3 to 1.8 us, plain | 2.05 us | 650 | 69.11 | 69.59 | 11.20 | 4726 |
| the same, window from 1.3 to 1.8 us, Hann | 2.05 us | 619 | 69.07 | 69.54 | 11.21 | 4709 |
| one transient, 0.5 us Hann, 10 MHz | 0.80 us | 231 | 69.09 | 69.55 | 11.20 | 4710 |

The 0.5 us windows agree within 0.05 dB at tt, early or late in the run, so the gain has settled by 0.3 us. The 1 us window with its image tone 1 MHz from the signal read 0.15 dB lower, and 1.6 dB higher at slow_cold: the image-side tone leaked into the signal's reading, as the note 'Image-side tone leaking into the conversion gain' tells, and the image-side tone is now at an 8 MHz IF, 3 bins from the signal. That bench reads 69.09 dB at tt in 0.80 us of simulated time, 263 CPU-seconds with four runs at a time.
