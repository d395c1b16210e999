# Shared clocked foot in the two-core latch

A version of the two-core E-TSPC latch shared one clocked NMOS foot between the input stages of the q and qb cores. While ck was low and d changed, both data NMOS conducted briefly and joined x and xb through the shared node, so x lost charge and q started to rise before the clock edge (13 ps ck-to-q on rising dm at tt). Each core now has its own clocked foot, which costs one 4 um NMOS a latch and removes the path between x and xb.
