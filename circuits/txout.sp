* Resync latches and combiner

.subckt txout m mb p pb ck post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vddlat vdd vss

* resync latches on one clock net
xresm m ck dm qb_m vddlat vss etspc_resync
xresmb mb ck dmb qb_mb vddlat vss etspc_resync
xresp p ck dp qb_p vddlat vss etspc_resync
xrespb pb ck dpb qb_pb vddlat vss etspc_resync

* combiner
xcomb dm dmb dp dpb post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vdd vss combiner

.ends txout
