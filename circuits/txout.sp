* Resync latches and combiner

.subckt txout m mb p pb ck post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vddlat vdd vss

* resync latches on one clock net
* Each cell's second core takes the partner's input and drives the partner's output.
xresm m mb ck dm dmb vddlat vss etspc_resync
xresmb mb m ck dmb dm vddlat vss etspc_resync
xresp p pb ck dp dpb vddlat vss etspc_resync
xrespb pb p ck dpb dp vddlat vss etspc_resync

* combiner
xcomb dm dmb dp dpb post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vdd vss combiner

.ends txout
