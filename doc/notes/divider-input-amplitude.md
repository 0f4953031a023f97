# Divider lock at small input swing

The first stage of the divider free-runs near 1 GHz at fast_hot, so it divides only when the clock swing is large enough to pull it. A divider-only transient at fast_hot with the bias cell failed with a 0.45 V differential input (the slow_cold tank swing), with the first stage near 1 GHz. It divided correctly with 0.9 V, close to the 0.97 V that the tank gives at fast_hot. At slow_cold 0.45 V was enough from 800 to 930 MHz. The margin therefore rests on the tank swing tracking the corner, and a smaller tank swing at fast_hot would need a weaker first-stage hold pair or more input swing.
