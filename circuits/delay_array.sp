* E-TSPC delay array

.subckt delay_array d ck m mb p pb vdd vss
* Invert ck locally for L1 and L3, because the resync latches must sit on ck itself
* and every stage must close while the stage before it holds.
xmp1 ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ short delay, it eats into the hold margin of L1 and L3
xmn1 ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ half the PMOS width

* latches on alternate phases
xl1 d ckb m mb vdd vss etspc_latch
xl2 m ck l2q l2qb vdd vss etspc_latch
xl3 l2q ckb p pb vdd vss etspc_latch
xl4 p ck l4q l4qb vdd vss etspc_latch

* wire loads
xcw_ckb ckb vss cparasitic c=4f
xcw_ck ck vss cparasitic c=4f
xcw_l2q l2q vss cparasitic c=2f
xcw_l2qb l2qb vss cparasitic c=1f
xcw_l4q l4q vss cparasitic c=1f
xcw_l4qb l4qb vss cparasitic c=1f
xcw_m m vss cparasitic c=6f
xcw_mb mb vss cparasitic c=6f
xcw_p p vss cparasitic c=6f
xcw_pb pb vss cparasitic c=6f
.ends
