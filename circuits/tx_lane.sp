* Raistep transmitter lane

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g ck2g
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vddck vdddig vddtx vss

* Each domain has its own supply pin, so the noisy clock and latch supplies stay off the CML
* output stage's rail.

* clock buffers
xbuf250 ck250 ck250_buf vddck vss clkbuf
xbuf500 ck500 ck500_buf vddck vss clkbuf
xbuf1g ck1g ck1g_buf vddck vss clkbuf
xbuf2g ck2g ck2g_buf vddck vss clkbuf

* serializer and retiming
xser d0 d1 d2 d3 d4 d5 d6 d7 ck250_buf ck500_buf ck1g_buf serial vdddig vss ser8
xdelay serial ck2g_buf m mb p pb vdddig vss delay_array

* resync latches and combiner
xout m mb p pb ck2g_buf post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vdddig vddtx vss txout

* pads
xpadp txp vddtx vss txpad
xpadn txn vddtx vss txpad

* wire loads
xcw_serial serial vss cparasitic c=3f
xcw_ck2g ck2g_buf vss cparasitic c=10f
xcw_m m vss cparasitic c=5f
xcw_mb mb vss cparasitic c=5f
xcw_p p vss cparasitic c=5f
xcw_pb pb vss cparasitic c=5f
xcw_txp txp vss cparasitic c=20f
xcw_txn txn vss cparasitic c=20f
.ends tx_lane
