# Resync skew from an inverter-made QB

The first E-TSPC latch took qb from an inverter after q. In the serializer testbench at the slow corner the resync latch on mb let its output fall 140 ps after the clock while the one on m rose after 93 ps, a Q/QB skew near 50 ps. The cause was timing, not the resync latch itself: mb reached the resync input only after L1's ck-to-q plus a 70 ps inverter, and the 1 um PMOS that precharges the latch's input node had not finished when the clock rose, all within a 250 ps low phase shortened further by the local clock inverter. The fix builds qb from a second latch core on the inverted input, so m and mb launch on the same ckb edge, widens the precharge PMOS to 3 um, speeds up the local clock inverter, and corrects the duty cycle of the clock buffer. The skew at the resync outputs is now 2 to 9 ps over tt, ss, ff, sf and fs.
