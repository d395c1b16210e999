* Resync latches and combiner

.subckt txout m mb p pb ck post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vddlat vdd vss

* resync clock buffer
* The latches take their clock from a local buffer, whose sharper edges move less with the
* threshold of each latch's clock devices.
xmpck1 ckm ck vddlat vddlat sg13_lv_pmos w=18u l=0.13u ng=6
xmnck1 ckm ck vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xmpck2 ckl ckm vddlat vddlat sg13_lv_pmos w=42u l=0.13u ng=14
xmnck2 ckl ckm vss vss sg13_lv_nmos w=28u l=0.13u ng=14

* resync latches on the buffered clock
* Each cell's second core takes the partner's input and drives the partner's output.
xresm m mb ckl dm dmb vddlat vss etspc_resync
xresmb mb m ckl dmb dm vddlat vss etspc_resync
xresp p pb ckl dp dpb vddlat vss etspc_resync
xrespb pb p ckl dpb dp vddlat vss etspc_resync

* combiner
xcomb dm dmb dp dpb post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vdd vss combiner

.ends txout
