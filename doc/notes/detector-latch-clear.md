# Detector latch not cleared at slow_cold

The SR latch was first cleared by sourcing the PMOS that pulls `decision` high from rst_n, so that rst_n low would leave that node nothing to hold it up. With the latch started high by `.ic`, the `detector` bench showed `decision` still high 0.45 us into the reset at slow_cold, because the node only fell to about the PMOS threshold and the cross-coupled inverter did not flip at 1.08 V and -40 C. A 1 um PMOS gated by rst_n now pulls the latch's other node to vdd_det, which forces `decision` low at every corner, and the pull-up PMOS is sourced from vdd_det again.
