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
