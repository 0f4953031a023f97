# Mixer current bleed lowering the gain at the slow corners

A PMOS bleed into the mixer's common node was tried to give the switches and loads more headroom at the fast corners. It was mirrored from four bias units and took 44% of the tail current at tt and 48% at slow_cold. In chain transients with a bench LO it raised the mixer gain by 0.8 dB at fast_hot and fast_hot_low, but lowered it by 1.0 dB at tt and slow_hot and by 1.5 dB at slow_cold. With less current the switches have less transconductance, and more of the RF current is lost in the capacitance of the common node before it is commutated. The slow corners already set the low end of the conversion gain, so the bleed was removed. The mixer is unchanged from its fast_hot headroom fix.
