# Noise bench driven by the real LO

The conversion-gain transient of the `noise` bench takes its LO from the `vco` cell with the coil at code 0111, loaded by the `divider` and biased by the `bias` cell, with the top level's wire loads on lo_p, lo_n and lo_div4. The VCO starts from static rails. Its frequency depends on the corner, so a first transient of 0.25 us measures the LO over 50 periods, and the signal and image-side tones of the second transient are placed at LO + 14 MHz and LO - 13 MHz. The IF is demodulated at the LO measured again over the DFT window (700 periods), and the `.noise` runs are taken at LO + 14 MHz and LO - 14 MHz. The held-switch part is unchanged. Both transients use trapezoidal integration with a 25 ps maximum step.

## IF window

The two IF tones are 1 MHz apart, and the 1 us Hann window used before passes a tone 1 MHz away at half amplitude. The error depends on the phase between the tones. With the VCO, a Hann IF window read the signal 5.5 dB low at tt and 1.7 dB high at slow_cold against a plain window. The IF DFTs therefore use a plain 1 us window, whose nulls fall on every whole MHz, including DC and the other tone. The RF DFTs at the transconductor gate and at rf_in keep the Hann window.

## Results

| Corner | lo_mhz | lo_amp_v | gain_mixer_db | gain_conv_db | nf_db |
|---|---|---|---|---|---|
| tt | | | | | |
| slow_cold | | | | | |
| fast_hot | | | | | |

Because vbn now also drives the VCO and divider tails, its noise at 14 MHz is filtered by their gate capacitance, and `held_back_fraction` rose from 0.018 to 0.043 at tt. That figure is only a diagnostic, since the noise it leaves out is not part of nf_db.

A corner takes about 6 minutes of CPU, against 2 minutes with the bench LO. The VCO and divider roughly double the cost of a time step, and the IF window cannot be shorter than 1 us.
