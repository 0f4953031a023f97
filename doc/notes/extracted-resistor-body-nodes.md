# Floating resistor bodies in the extracted core

With the drawn core in place, the `noise` bench at fast_hot_low never got past its operating point. The matrix was singular at `xlochain.xvco.a_n5200_n10900_`, a net of Magic's extraction that reaches no device terminal and is tied to the rest only by wire capacitors. The twelve such nets of `build/layout/vco.spice` lie on the poly bodies of the rhigh resistors, which Magic extracts as nodes of their own beside the resistor devices. ngspice then fell back to a transient operating point at the other corners too, and signoff noted it on the `vco` bench.

Every configuration now sets `rshunt=1e12` in its `[spice]` options, as the `bias`, `detector`, `power` and `startup` decks already did, so each node has 1 Tohm to ground. The run at fast_hot_low then finished with 64.2 dB of conversion gain, and the `vco` bench at tt gave the same code 0 frequency (899.18 MHz) as before with no fallback note.
