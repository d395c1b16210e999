* E-TSPC delay array

.subckt delay_array d ck m mb p pb vdd vss
* Invert ck locally for L1 and L3, because the resync latches sit on ck itself and each
* latch must hold while the next one is transparent.
xmp1 ckb ck vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8   $ drives the clock pins of L1 and L3, its delay eats into the low phase
xmn1 ckb ck vss vss sg13_lv_nmos w=8u l=0.13u ng=4    $ half the PMOS width

* latches on alternate phases
xl1 d ckb m mb vdd vss etspc_latch
xl2 m ck l2q l2qb vdd vss etspc_latch
xl3 l2q ckb p pb vdd vss etspc_latch
xl4 p ck l4q l4qb vdd vss etspc_latch

* wire loads, m to pb include the route to the resync latches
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
