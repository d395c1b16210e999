* E-TSPC resync latch

.subckt etspc_resync d dn ck q qn vdd vss
* Two single-ended E-TSPC cores without an inverter, one on d and one on dn. txout places two
* of these cells on each pair of complementary inputs, so that every output is driven by two
* cores in different cells and the mismatch of the cores is averaged. The cores are those of
* etspc_latch, and only the output pull-down is wider, because q drives a predriver gate and its
* route (about 20 fF) rather than the next latch. A falling q is one NMOS stack alone while a
* rising q passes an NMOS stage and then the PMOS, so the balance between the two edges is set
* at the cross corners and not at tt.

* input stages, x follows not d and xn follows not dn while ck is high
xmp2 x d vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2      $ precharges x before the opening edge at ss, although each input drives two cores
xmn2 x d n1 vss sg13_lv_nmos w=4u l=0.13u ng=2         $ as in etspc_latch, x falls fast to start the rising q
xmn3 n1 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ same width as xmn2 in the stack
xmp3 xn dn vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2    $ same as xmp2
xmn4 xn dn n2 vss sg13_lv_nmos w=4u l=0.13u ng=2       $ same as xmn2
xmn5 n2 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ same as xmn3

* output stages, q follows not x and qn follows not xn while ck is high
xmp4 q x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2        $ as in etspc_latch, sets the rising ck-to-q into the predriver
xmn6 q x n3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1       $ 2.1 um fell 16 ps late at sf, 2.4 um leaves sf and fs equally far apart
xmn7 n3 ck vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1    $ same width as xmn6 in the stack
xmp5 qn xn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      $ same as xmp4
xmn8 qn xn n4 vss sg13_lv_nmos w=2.4u l=0.13u ng=1     $ same as xmn6
xmn9 n4 ck vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1    $ same as xmn7

.ends
