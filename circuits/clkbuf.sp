* Clock buffer

.subckt clkbuf in out vdd vss
xmp1 mid in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     $ fan-out of about four into the output stage
xmn1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ half the PMOS width
xmp2 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6   $ 60 ps edge at ss into the 2 GHz tree (nine latches, the local inverter and wire)
xmn2 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=3    $ half the PMOS width

* wire loads
xcw_mid mid vss cparasitic c=2f
xcw_out out vss cparasitic c=3f
.ends
