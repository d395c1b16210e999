# Post predriver feedthrough at code 0

The driver characterisation first took its step from txout with p and pb from the delay array, so the post stream followed the main stream one UI later. At code 0 at tt the near-end step settled and then, about 450 ps after the main edge, rose by another 25 mV (6 % of the 412 mV swing) before settling again, so the step failed its monotonicity check. With p and pb held still the bump was gone. It comes with the post predriver edge, and it has the sign of the post data, which points to coupling through the gate-drain capacitance of the post switch pairs in all 32 slices rather than to their current, since no post pair carries current at code 0. The characterisation now feeds the post stream from its own delay array and pattern, holds it still around the main step edges, and prints the largest output excursion at a post edge with the main stream still as post_feedthrough_mv (30.5 mV at tt). The combiner is unchanged, so the transistor lane still carries this feedthrough at every code, while the driver model does not.
