* Raistep transmitter lane

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g ck2g
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vdd vss

* clock buffers
xbuf250 ck250 ck250_buf vdd vss clkbuf
xbuf500 ck500 ck500_buf vdd vss clkbuf
xbuf1g ck1g ck1g_buf vdd vss clkbuf
xbuf2g ck2g ck2g_buf vdd vss clkbuf

* serializer and retiming
xser d0 d1 d2 d3 d4 d5 d6 d7 ck250_buf ck500_buf ck1g_buf serial vdd vss ser8
xretime serial ck2g_buf retimed retimed_b vdd vss etspc_latch
xdelay retimed ck2g_buf m mb p pb vdd vss delay_array

* resync latches and combiner
xout m mb p pb ck2g_buf post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias txp txn vdd vss txout

* pads
xpadp txp vdd vss txpad
xpadn txn vdd vss txpad

* wire loads
xcw_serial serial vss cparasitic c=3f
xcw_retimed retimed vss cparasitic c=3f
xcw_retimed_b retimed_b vss cparasitic c=1f
xcw_ck2g ck2g_buf vss cparasitic c=10f
xcw_txp txp vss cparasitic c=20f
xcw_txn txn vss cparasitic c=20f
.ends tx_lane
