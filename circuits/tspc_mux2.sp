* TSPC 2:1 mux

.subckt tspc_mux2 d0 d1 ck q vdd vss
* d0 side, u low while ck is high and d0 is high
xmp1 d0b d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ gates the 2 um pull-down of q
xmn1 d0b d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ half the PMOS width
xmp2 u ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ restores u while ck is low, a half period to do it
xmp3 u d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ same as xmp2
xmn2 u d0 nu vss sg13_lv_nmos w=1.5u l=0.13u ng=1        $ pulls u down within a gate delay of ck rising
xmn3 nu ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1      $ same width as xmn2 in the stack

* d1 latch, transparent while ck is high
xmp4 x d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       $ precharges x while ck is low
xmn4 x d1 n1 vss sg13_lv_nmos w=1u l=0.13u ng=1          $ discharges x well within the high phase at ss
xmn5 n1 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ same width as xmn4 in the stack
xmp5 d1l x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ drives only the d1lb inverter and the v gate
xmn6 d1l x n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1       $ stack matched to xmp5
xmn7 n2 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1      $ same width as xmn6 in the stack
xmp6 d1lb d1l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ gates the 4 um pull-up of q
xmn8 d1lb d1l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ half the PMOS width

* d1 side, v high while ck is low and d1l is low
xmp7 v ck nv vdd sg13_lv_pmos w=2u l=0.13u ng=1          $ two in series, raises v soon after ck falls
xmp8 nv d1l vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ same as xmp7
xmn9 v ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ clears v while ck is high
xmn10 v d1l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ same as xmn9

* Output, d0 while ck is high and d1l while ck is low. The clocked devices here switch on ck
* itself while u and v follow a gate later, so when d0 equals d1l the output at worst floats
* for a gate delay and never glitches.
xmp9 q u vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          $ drives the retiming latch input and wire within 150 ps at ss
xmp10 q d1lb np vdd sg13_lv_pmos w=4u l=0.13u ng=2       $ same as xmp9
xmp11 np ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2       $ same width as xmp10 in the stack
xmn11 q d0b nn vss sg13_lv_nmos w=2u l=0.13u ng=2        $ half the PMOS width
xmn12 nn ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2       $ same width as xmn11 in the stack
xmn13 q v vss vss sg13_lv_nmos w=2u l=0.13u ng=2         $ same as xmn11

* wire loads
xcw_d0b d0b vss cparasitic c=1f
xcw_u u vss cparasitic c=1f
xcw_nu nu vss cparasitic c=0.5f
xcw_x x vss cparasitic c=1f
xcw_n1 n1 vss cparasitic c=0.5f
xcw_d1l d1l vss cparasitic c=1f
xcw_n2 n2 vss cparasitic c=0.5f
xcw_d1lb d1lb vss cparasitic c=1f
xcw_v v vss cparasitic c=1f
xcw_nv nv vss cparasitic c=0.5f
xcw_np np vss cparasitic c=0.5f
xcw_nn nn vss cparasitic c=0.5f
xcw_q q vss cparasitic c=2f
.ends
