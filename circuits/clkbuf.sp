* Clock buffer

.subckt clkbuf in out vdd vss
xmp1 mid in vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6    $ fan-out of about three into the output stage
xmn1 mid in vss vss sg13_lv_nmos w=5u l=0.13u ng=2     $ with the output stage ratio, keeps the 2 GHz high phase at 245 to 251 ps over corners
xmp2 out mid vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16  $ 60 ps edge at ss into the 2 GHz tree (seven latches, the local inverter and wire)
xmn2 out mid vss vss sg13_lv_nmos w=18u l=0.13u ng=9   $ a little over half the PMOS width, for equal edges under load

* wire loads
xcw_mid mid vss cparasitic c=2f
xcw_out out vss cparasitic c=3f
.ends
