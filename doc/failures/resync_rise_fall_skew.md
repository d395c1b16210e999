# Resync skew from a weak output pull-down

The four resync latches first used etspc_latch, whose output stage (a 6 um PMOS against two stacked 2.1 um NMOS) was sized for equal rise and fall into 17 fF. In txout each resync q drives a predriver gate and 5 fF of route, and the falling edge lost most at the corners with slow NMOS. A falling q is the clocked NMOS stack alone, while a rising q passes the NMOS input stage and then the PMOS, so the falling edge follows the NMOS corner more closely than the rising one. At sf a rising Q crossed 15.9 ps ahead of QB and a falling Q 16.4 ps behind it, and slow was close behind. With about 3 ps of mismatch on top, the ten-sample rows at slow and sf had little room under the 20 ps limit.

The resync latches are now their own cell, etspc_resync, with the same cores and a 2.4 um NMOS stack in each output stage. That width was chosen so that sf and fs end equally far apart, rather than for zero skew at tt. The wider stack adds 0.3 um of gate on ck for each core. etspc_latch is unchanged, so the retiming latch and the delay array keep their timing.

| Corner | skew_ps before | skew_ps after | skew_delay_array_ps after |
|---|---|---|---|
| tt | 6.23 | 2.79 | 10.27 |
| slow | 15.41 | 4.35 | 8.20 |
| fast | 6.50 | 0.76 | 7.23 |
| sf | 16.53 | 6.54 | 15.59 |
| fs | 3.11 | 6.10 | 15.36 |

The figures come from the resync testbench without mismatch. At fs the falling edge is now the faster one (Q rising 6.1 ps behind QB), the mirror of sf. With ten mismatch samples, skew_ps ranges from 6.91 ps to 9.82 ps at sf and from 2.41 ps to 9.06 ps at slow.

The serializer testbench loads each resync output with a 15 fF capacitor in place of the predriver, and its resync skew differs from that of txout by several ps (10.3 ps at tt and 14.7 ps at fs with etspc_resync, against 4.4 ps and 8.5 ps with etspc_latch). Its setup, hold and error rows did not move by more than 1 ps. You should read the resync skew of the lane from the resync testbench, which contains the combiner.
