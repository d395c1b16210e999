* E-TSPC resync latch

.subckt etspc_resync d ck q qb vdd vss
* The cores are those of etspc_latch. Only the output pull-down is wider, because q drives a
* predriver gate and its route (about 20 fF) rather than the next latch. A falling q is one
* NMOS stack alone while a rising q passes an NMOS stage and then the PMOS, so the balance
* between the two edges is set at the cross corners and not at tt.
xmp1 db d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ as in etspc_latch, db has most of a half period to settle
xmn1 db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ half the PMOS width

* input stages, x follows not d and xb follows d while ck is high
xmp2 x d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1        $ as in etspc_latch, precharges x before the opening edge at ss
xmn2 x d n1 vss sg13_lv_nmos w=4u l=0.13u ng=2         $ as in etspc_latch, x falls fast to start the rising q
xmn3 n1 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ same width as xmn2 in the stack
xmp3 xb db vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      $ same as xmp2
xmn4 xb db n2 vss sg13_lv_nmos w=4u l=0.13u ng=2       $ same as xmn2
xmn5 n2 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ same as xmn3

* output stages, q follows not x and qb follows not xb while ck is high
xmp4 q x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2        $ as in etspc_latch, sets the rising ck-to-q into the predriver
xmn6 q x n3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1       $ 2.1 um fell 16 ps late at sf, 2.4 um leaves sf and fs equally far apart
xmn7 n3 ck vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1    $ same width as xmn6 in the stack
xmp5 qb xb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      $ same as xmp4
xmn8 qb xb n4 vss sg13_lv_nmos w=2.4u l=0.13u ng=1     $ same as xmn6
xmn9 n4 ck vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1    $ same as xmn7

.ends
