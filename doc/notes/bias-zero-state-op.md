# Bias zero state lost in a failed operating point

The `bias` bench holds a second bias cell in its zero-current state with `.ic` (vbn at 0 V, the PMOS gate at the rail) to show that the start-up pulls it out. At slow_cold the operating point failed, ngspice silently replaced it with a transient one, and the cell started the run already biased, so the check passed without testing anything (`t_zero_us` was 0). A shunt of 1e12 ohm on every node (`.option rshunt=1e12`) lets the operating point converge at every corner, and the cell now leaves the zero state in 18 to 39 ns.
