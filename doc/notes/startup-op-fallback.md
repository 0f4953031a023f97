# Startup bench operating point on floating rails

In the first CI run, the `startup` bench at slow_cold started from ngspice's transient fallback: gmin stepping and source stepping both failed. The rails start switched off, so the VCO, divider and mixer nodes float behind the headers. A 1e12 ohm shunt on every node (`.option rshunt=1e12`) lets the operating point converge at every corner. The figures moved by less than 3 ns (0.337 us against 0.339 us at slow_cold).
