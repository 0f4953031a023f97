# Noise bench driven by the real LO

The conversion-gain transient of the `noise` bench takes its LO from the `vco` cell with the coil at code 0111, loaded by the `divider` and biased by the `bias` cell, with the top level's wire loads on lo_p, lo_n and lo_div4. The VCO starts from static rails. Its frequency depends on the corner, so a first transient of 0.25 us measures the LO over 50 periods, and the signal and image-side tones of the second transient are placed at LO + 14 MHz and LO - 13 MHz. The IF is demodulated at the LO measured again over the DFT window (700 periods), and the `.noise` runs are taken at LO + 14 MHz and LO - 14 MHz. The held-switch part is unchanged. Both transients use trapezoidal integration with a 25 ps maximum step.

## IF window

The two IF tones are 1 MHz apart, and the 1 us Hann window used before passes a tone 1 MHz away at half amplitude. The error depends on the phase between the tones. With the VCO, a Hann IF window read the signal 5.5 dB low at tt and 1.7 dB high at slow_cold against a plain window. The IF DFTs therefore use a plain 1 us window, whose nulls fall on every whole MHz, including DC and the other tone. The RF DFTs at the transconductor gate and at rf_in keep the Hann window.

## Results

| Corner | lo_mhz | lo_amp_v | gain_mixer_db | gain_conv_db | nf_db |
|---|---|---|---|---|---|
| tt | 853.08 | 0.83 | 11.42 | 69.42 | 9.65 |
| slow_cold | 854.77 | 0.51 | 11.83 | 68.77 | 9.38 |
| fast_hot | 852.83 | 1.01 | 10.33 | 63.41 | 11.70 |

With the bench LO and the Hann IF window, nf_db was 10.08, 10.74 and 11.88 dB. Both changes moved the gains, and their parts were not separated.

`held_back_fraction` rose from 0.018 to 0.043 at tt. The VCO and divider tails also hang on vbn, and an `.op` and `.noise` run at tt gave 7.8 uV/rtHz of held output noise at 14 MHz with them and 12.2 uV/rtHz without them, with lo_p and lo_n then held at 0.6 V. The bias cell's part fell from 11.1 to 5.9 uV/rtHz. `held_back_fraction` is only a diagnostic, because the noise it leaves out is not part of nf_db.

A corner took 4.5 to 7 minutes of CPU on a loaded machine, against about 2 minutes with the bench LO. The VCO and divider more than double the cost of a time step, and the IF window cannot be shorter than 1 us.
