* Resync latches and combiner

.subckt txout m mb p pb ck post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vdd vss

* resync latches on one clock net
xresm m ck dm qb_m vdd vss etspc_resync
xresmb mb ck dmb qb_mb vdd vss etspc_resync
xresp p ck dp qb_p vdd vss etspc_resync
xrespb pb ck dpb qb_pb vdd vss etspc_resync

* combiner
xcomb dm dmb dp dpb post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vdd vss combiner

* wire loads
* Each unused qb carries the same load as its q (about 15 fF of predriver gate plus the 5 fF route),
* so both halves of every latch switch into equal loads.
xcw_ck ck vss cparasitic c=8f  $ 50 um clock spine to four latches
xcw_dm dm vss cparasitic c=5f  $ 30 um latch to predriver route
xcw_dmb dmb vss cparasitic c=5f  $ 30 um latch to predriver route
xcw_dp dp vss cparasitic c=5f  $ 30 um latch to predriver route
xcw_dpb dpb vss cparasitic c=5f  $ 30 um latch to predriver route
xcw_qb_m qb_m vss cparasitic c=20f  $ matches the q load
xcw_qb_mb qb_mb vss cparasitic c=20f  $ matches the q load
xcw_qb_p qb_p vss cparasitic c=20f  $ matches the q load
xcw_qb_pb qb_pb vss cparasitic c=20f  $ matches the q load
.ends txout
