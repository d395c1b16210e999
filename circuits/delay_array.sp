* E-TSPC retiming latch and delay array

.subckt delay_array d ck m mb p pb vdd vss
* L1 and L3 close on ckb while their inputs come from latches that open on ckt. A plain
* inverter for ckb beside ck itself would close them one inverter delay late and leave the
* hold margin at a clock-to-output delay minus that delay, so ckt passes a transmission gate
* whose delay matches the inverter's.
xmp1 ckb ck vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8   $ drives the clock pins of L1 and L3
xmn1 ckb ck vss vss sg13_lv_nmos w=8u l=0.13u ng=4    $ half the PMOS width
xmn2 ckt vdd ck vss sg13_lv_nmos w=4u l=0.13u ng=2     $ always on, with xmp2 matches ckt to ckb at ff so L1 and L2 hold alike
xmp2 ckt vss ck vdd sg13_lv_pmos w=8u l=0.13u ng=2    $ twice the NMOS width

* retiming latch and latches on alternate phases
xl0 d ckt ret ret_b vdd vss etspc_latch
xl1 ret ckb m mb vdd vss etspc_launch
xl2 m ckt l2q l2qb vdd vss etspc_latch
xl3 l2q ckb p pb vdd vss etspc_launch
xl4 p ckt l4q l4qb vdd vss etspc_latch
.ends
