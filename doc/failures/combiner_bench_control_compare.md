# Comparisons in the control script became redirections

The first checks in the combiner testbench wrote `(tcr < 300e-12)` and `if bad > 0`. The ngspice control language reads `<` and `>` as input and output redirection, so the lines never compared anything, the check vector was never made and the deck would have gone on with a failed measure. Every comparison now uses `lt`, `gt`, `le` and `ge`. The same run showed that `reset` empties the save list, so the deck issues its `save` lines after each `reset`.
