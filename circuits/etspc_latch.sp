* E-TSPC latch

.subckt etspc_latch d ck q qb vdd vss
* input stage, x follows not d while ck is high
xmp1 x d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ precharges x while ck is low, with a whole half period to do it
xmn1 x d n1 vss sg13_lv_nmos w=4u l=0.13u ng=2       $ pulls x down quickly so the rising q path keeps up with the falling one
xmn2 n1 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2    $ same width as xmn1 in the stack

* output stage, q follows not x while ck is high
xmp2 q x vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2      $ rise ck-to-q equal to fall with 17 fF on q, within 6 ps over tt, ss, sf and fs
xmn3 q x n2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1     $ kept narrower than the input stack so q falls no sooner than it rises
xmn4 n2 ck vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1  $ same width as xmn3 in the stack

* complement output
xmp3 qb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ drives the mb and pb wires to the resync latches
xmn5 qb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ half the PMOS width for equal edges

* wire loads
xcw_x x vss cparasitic c=1f
xcw_n1 n1 vss cparasitic c=0.5f
xcw_n2 n2 vss cparasitic c=0.5f
xcw_q q vss cparasitic c=2f
xcw_qb qb vss cparasitic c=1f
.ends
