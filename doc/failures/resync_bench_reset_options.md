# Resync bench options lost at reset, and a far-end leg off by 0.6 ohm

The resync testbench set `method=gear`, `klu` and `rshunt=1e12` with the option command before it sized the far-end legs, then ran `reset` to apply the sized length. reset reloads the circuit with its default options, so only the sizing operating point ever used them. The transient ran, as it still does, with trapezoidal integration and the Sparse solver. Moving the options into the netlist, where reset keeps them, moved skew_ps at tt from 3.96 ps to 4.36 ps on the extraction of a3d74e4, while a trapezoidal run at a 5 ps step gave 3.65 ps, so the dead options were removed rather than revived. KLU in the transient would save about 10 % of the run, but its initial time point failed at fs on one of the trial netlists, so it is not used.

The sizing operating point took 7 s of dynamic gmin stepping on the whole deck. The two copies of a leg have current sources of their own, so the deck now takes that operating point with every other source at zero, where it solves in under a second and gives the same leg (0.0999786 V and 0.188291 V at tt, as before).

Under mismatch each rppd draws its own deviation, so the copies that set the slope and the sized copy that is checked disagree by a fraction of an ohm. A change to txout's devices moves every later draw of a sample, and with the output inverters that were later dropped (doc/failures/resync_skew_latch_edges.md) one trial sample at slow read 50.625 ohm on the sized copy, which fails the 0.5 ohm check and voids the run. The deck now corrects the length once on the sized copy before the transient, which brought that case to 50.005 ohm.

Because reset also cleared rshunt, the transient's operating point had no shunt on the floating latch nodes. With the output inverters and their cross-coupled pull-downs it failed ("Transient op failed, timestep too small") in three of fifty samples. 1 Tohm set after the last reset solved two of those three when they were run again, but in the next design the operating point still failed in five of 37 samples, and the one of them retried with 1 Gohm (tt, sample 7) solved. The deck now sets rshunt=1e9 after the last reset. The combiner deck's options are cleared by its reset in the same way, but its transients never failed, and set again after the reset 1 Gohm moved its swing at tt from 402.3 to 397.6 mVppd, so it keeps them for its sizing operating point alone and says so.
