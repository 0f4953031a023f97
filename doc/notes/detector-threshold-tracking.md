# Detector threshold drifting with temperature

The first threshold was a pure current ratio, with the threshold DAC adding current to the detector's tail against a replica of equal current. That offset scales with n Ut, and the detector pair leaves weak inversion at fast_hot, so the `detector` bench's trip level was 156, 213 and 289 mV differential at slow_cold, tt and fast_hot, too close to the -70 dBm level when hot and to the noise when cold. An 850 kohm rhigh from vdd_det into the replica's filter node now adds a fixed resistive offset, and the replica carries twice the detector's current at the strapped code, so the n Ut terms cancel. The trip at code 0010 is now 188, 198 and 200 mV at the same corners.
