# Flow stopped at once under make test

The flow bench passed when it ran by `signoff sim`, but in the first CI run after it was added it failed within a second: the stock flow's make stopped with no rule to make 2_1_floorplan.sdc. In CI the bench runs under `make test`, which starts `signoff run` from a make with -j2, and the outer make's MAKEFLAGS (its -j and jobserver) and MAKELEVEL reach the flow's make through the environment. The stock flow's Makefile builds its stages from recursive makes that do not work with those settings.

benches/flow.py now removes MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from the environment of the flow's make, and a test checks that. The bench was then run again by `signoff sim` with MAKEFLAGS set to -j2, as under CI.
