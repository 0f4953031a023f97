# Mixer gm loop start-up and its operating point

The first start-up device for the mixer's gm loop was a single NMOS from the wide sense diode (drain_wide) to the switch replica node, gated by vbn. In the loop's stability deck at tt the operating point converged with 2 nA in the loop devices. With no current in the replica stack, the switch replica node floated to 0.24 V, so the device saw only 0.17 V of gate drive and stayed off.

The second version returned the device to the tail replica node and made it long (0.3u by 6u). It started the loop in the mixer's own decks, but it still conducted 50 to 170 nA while running, and the `noise` bench at slow_cold_bcs could not find the operating point with the switches held. Gmin and source stepping failed, and ngspice's transient operating point ran for more than 15 minutes before the run was stopped. A weak start-up makes the loop switch on abruptly along the stepping path.

The start-up now follows the bias cell: a weak PMOS pull-up (M15) holds the startup node at the rail until the loop's sink mirror turns on M16, and the injector M12 (1u by 1u) pulls several microamperes through the wide sense diode only while that node is high. Running, the node sits near 10 mV and the injector carries femtoamperes. The held-switch operating point of the whole chain at slow_cold_bcs then converges with dynamic gmin stepping alone.
