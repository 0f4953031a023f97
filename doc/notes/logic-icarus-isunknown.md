# Icarus misjudging a concatenation in $isunknown

The first version of the controller bench tested the four sampled outputs for unknown bits with one `$isunknown` over their concatenation, and reported unknown outputs after reset releases whose samples were all 0 or 1. Icarus 13 returns 1 from `$isunknown({p, q})` even with `p = 4'd3` and `q = 0`, while `$isunknown` of each part, or of a vector assigned from the same concatenation, returns 0. The bench now tests every output on its own and adds the results, in the search checks and in the reset test alike.
