* 8:1 serializer

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g q vdd vss
* rank 1 at 250 MHz
xmux04 d0 d4 ck250 r04 vdd vss tspc_mux2
xmux26 d2 d6 ck250 r26 vdd vss tspc_mux2
xmux15 d1 d5 ck250 r15 vdd vss tspc_mux2
xmux37 d3 d7 ck250 r37 vdd vss tspc_mux2

* rank 2 at 500 MHz
xmuxeven r04 r26 ck500 even vdd vss tspc_mux2
xmuxodd r15 r37 ck500 odd vdd vss tspc_mux2

* rank 3 at 1 GHz
xmuxout even odd ck1g q vdd vss tspc_mux2

* wire loads
xcw_r04 r04 vss cparasitic c=2f
xcw_r26 r26 vss cparasitic c=2f
xcw_r15 r15 vss cparasitic c=2f
xcw_r37 r37 vss cparasitic c=2f
xcw_even even vss cparasitic c=2f
xcw_odd odd vss cparasitic c=2f
xcw_q q vss cparasitic c=3f
xcw_ck250 ck250 vss cparasitic c=8f
xcw_ck500 ck500 vss cparasitic c=5f
xcw_ck1g ck1g vss cparasitic c=3f
.ends
