# Mixer gm loop held in its zero state

The first start-up device for the mixer's gm loop (now M12) had its source on the switch replica node and its gate on vbn. In the loop's stability deck at tt, with the return-ratio probe inserted, the operating point converged with 2 nA in the loop devices. With no current in the replica stack, the switch replica node floated to 0.24 V, so the start-up device saw only 0.17 V of gate drive and stayed off.

M12 now returns to the tail replica node, which falls to ground when the loop is off, and is long (0.3u by 6u). It gives about 0.3 uA from zero and 50 to 170 nA while the loop runs, under 1% of the current it adds to. The operating point now finds the running state at every corner in the mixer's own decks and in the stability deck.
