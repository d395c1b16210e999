* Resync latches and combiner

.subckt txout m mb p pb ck post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vddlat vdd vss

* resync latches on one clock net
xresm m ck q_m qb_m vddlat vss etspc_resync
xresmb mb ck q_mb qb_mb vddlat vss etspc_resync
xresp p ck q_p qb_p vddlat vss etspc_resync
xrespb pb ck q_pb qb_pb vddlat vss etspc_resync

* weak cross-coupled pull-downs on the latch outputs
* In the operating point the clock is low, and a latch whose input is low holds q high by leakage
* alone, so both inverter outputs would sit low and leave the combiner's input at zero. Each q is
* pulled down while the other latch's q is high, which gives the operating point the data's
* level. In operation the other q falls before this one rises, so the pull-down barely slows it.
xmhm q_m q_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      $ minimum, its gate loads the other q, and 0.5 um long added 1.5 ps at tt
xmhmb q_mb q_m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     $ same as xmhm
xmhp q_p q_pb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      $ same as xmhm
xmhpb q_pb q_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     $ same as xmhm

* output inverters
* Each output is the inverted q of its complement's latch. A latch's q rises through an NMOS
* stage and then its PMOS but falls through one NMOS stack, so the latches alone skew Q and QB
* with the NMOS-to-PMOS ratio. The inverter gives the rising output a PMOS edge and the falling
* one an NMOS edge, which cancels that shift at the cross corners.
xmpdm dm q_mb vddlat vddlat sg13_lv_pmos w=6u l=0.13u ng=2    $ with the pull-downs, 5.5 um left 1.7 ps at slow and 6 um 1.1 ps
xmndm dm q_mb vss vss sg13_lv_nmos w=4u l=0.13u ng=2          $ with xmpdm, keeps the other corners within 1.7 ps of tt
xmpdmb dmb q_m vddlat vddlat sg13_lv_pmos w=6u l=0.13u ng=2   $ same as xmpdm
xmndmb dmb q_m vss vss sg13_lv_nmos w=4u l=0.13u ng=2         $ same as xmndm
xmpdp dp q_pb vddlat vddlat sg13_lv_pmos w=6u l=0.13u ng=2    $ same as xmpdm
xmndp dp q_pb vss vss sg13_lv_nmos w=4u l=0.13u ng=2          $ same as xmndm
xmpdpb dpb q_p vddlat vddlat sg13_lv_pmos w=6u l=0.13u ng=2   $ same as xmpdm
xmndpb dpb q_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2         $ same as xmndm

* combiner
xcomb dm dmb dp dpb post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vdd vss combiner

.ends txout
