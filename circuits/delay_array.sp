* E-TSPC retiming latch and delay array

.subckt delay_array d ck m mb p pb vdd vss
* Invert ck locally for L1 and L3, because the retiming and resync latches sit on ck itself
* and each latch must hold while the next one is transparent.
xmp1 ckb ck vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8   $ drives the clock pins of L1 and L3, its delay eats into the low phase
xmn1 ckb ck vss vss sg13_lv_nmos w=8u l=0.13u ng=4    $ half the PMOS width

* retiming latch
xl0 d ck ret ret_b vdd vss etspc_latch

* L1 and L3 close one clock inverter delay after the latch before them opens. Each takes
* its input and its complement from both outputs of the latch before through two matched
* inverters, whose delay adds to the hold margin, in place of the latch's own inverter to db.
xmp2 l1d ret_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ 38 ps of hold at ff, and L1 still settles before it opens at ss
xmn2 l1d ret_b vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1   $ half the PMOS width
xmp3 l1db ret vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    $ same as xmp2
xmn3 l1db ret vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1    $ same as xmn2
xmp4 l3d l2qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    $ same as xmp2
xmn4 l3d l2qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1    $ same as xmn2
xmp5 l3db l2q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    $ same as xmp2
xmn5 l3db l2q vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1    $ same as xmn2

* latches on alternate phases
xl1 l1d l1db ckb m mb vdd vss etspc_core
xl2 m ck l2q l2qb vdd vss etspc_latch
xl3 l3d l3db ckb p pb vdd vss etspc_core
xl4 p ck l4q l4qb vdd vss etspc_latch

* wire loads, m to pb include the route to the resync latches
xcw_ckb ckb vss cparasitic c=5f
xcw_ck ck vss cparasitic c=5f
xcw_ret ret vss cparasitic c=2f
xcw_ret_b ret_b vss cparasitic c=2f
xcw_l1d l1d vss cparasitic c=2f
xcw_l1db l1db vss cparasitic c=2f
xcw_l2q l2q vss cparasitic c=2f
xcw_l2qb l2qb vss cparasitic c=2f
xcw_l3d l3d vss cparasitic c=2f
xcw_l3db l3db vss cparasitic c=2f
xcw_l4q l4q vss cparasitic c=1f
xcw_l4qb l4qb vss cparasitic c=1f
xcw_m m vss cparasitic c=6f
xcw_mb mb vss cparasitic c=6f
xcw_p p vss cparasitic c=6f
xcw_pb pb vss cparasitic c=6f
.ends
