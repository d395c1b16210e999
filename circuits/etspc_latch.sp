* E-TSPC latch

.subckt etspc_latch d ck q qb vdd vss
* Build qb from its own core on the inverted input rather than from an inverter after q,
* so q and qb switch on the same clock edge and the half-period path to the resync latches
* carries no extra gate delay.
xmp1 db d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ small to keep the d load down, db has most of a half period to settle
xmn1 db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ half the PMOS width

* input stages, x follows not d and xb follows d while ck is high
xmp2 x d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1        $ precharges x before the opening edge at ss
xmn2 x d n1 vss sg13_lv_nmos w=4u l=0.13u ng=2         $ pulls x down fast so the rising q path keeps up with the falling one
xmn3 n1 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ same width as xmn2 in the stack
xmp3 xb db vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      $ same as xmp2
xmn4 xb db n2 vss sg13_lv_nmos w=4u l=0.13u ng=2       $ same as xmn2
xmn5 n2 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ same as xmn3

* output stages, q follows not x and qb follows not xb while ck is high
xmp4 q x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2        $ with xmn6 and xmn7, equal rise and fall ck-to-q into 17 fF
xmn6 q x n3 vss sg13_lv_nmos w=2.1u l=0.13u ng=1       $ narrower than the input stack so q falls no sooner than it rises
xmn7 n3 ck vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1    $ same width as xmn6 in the stack
xmp5 qb xb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      $ same as xmp4
xmn8 qb xb n4 vss sg13_lv_nmos w=2.1u l=0.13u ng=1     $ same as xmn6
xmn9 n4 ck vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1    $ same as xmn7

.ends

* E-TSPC launch latch

.subckt etspc_launch d ck q qb vdd vss
* L1 and L3 drive the resync latches, the next latch and the route to txout. With the cores of
* etspc_latch their falling outputs trailed the rising ones by up to 50 ps at ss, and at 2.5 Gb/s
* the resync latches' outputs still followed that late edge.
xmp1 db d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ twice etspc_latch, so that xb is precharged before the latch opens at ss
xmn1 db d vss vss sg13_lv_nmos w=1u l=0.13u ng=1       $ half the PMOS width

* input stages, as in etspc_latch
xmp2 x d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmn2 x d n1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn3 n1 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp3 xb db vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmn4 xb db n2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn5 n2 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* output stages, each pull-down two stacks in parallel
* q also feeds the next latch, whose hold at ff is q's falling clock-to-output delay, so its
* stacks are narrower than those of qb, which feeds a resync latch alone.
xmp4 q x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmn6 q x n3 vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xmn7 n3 ck vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xmn10 q x n5 vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xmn11 n5 ck vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xmp5 qb xb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmn8 qb xb n4 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn9 n4 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn12 qb xb n6 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn13 n6 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends
