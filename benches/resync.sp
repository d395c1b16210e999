Resync latch Q/QB skew

.include circuits/clkbuf.sp
.include circuits/etspc_latch.sp
.include circuits/txpad.sp
.include circuits/delay_array.sp

.param ui=500p tck=1n edge_fast={40p/0.6}
.param far_length=2.04u

* supplies and bias reference
vdd vdd 0 {vdd}
vlat vddlat 0 {vdd}
vaux vaux 0 {vdd}
ibias vaux ibias dc 100u

* 2 GHz clock through 50 ohm, first rising edge at tck
vck2g s2g 0 pulse(0 {vdd} {tck-edge_fast/2} {edge_fast} {edge_fast} {ui/2-edge_fast} {ui})
r2g s2g ck2g 50
xbuf2g ck2g ck2g_buf vdd 0 clkbuf

* data through 50 ohm
* Three zeros, then 55 bits of PRBS7 (x^7 + x^6 + 1) from state 0x1c, then three zeros.
* Bit n changes 80 ps after clock edge n, where the serializer's output changes in the lane.
vdata sdata 0 pwl(0.0p 0 3046.7p 0 3113.3p {vdd} 3546.7p {vdd} 3613.3p 0 4546.7p 0 4613.3p {vdd}
+ 5046.7p {vdd} 5113.3p 0 6046.7p 0 6113.3p {vdd} 7046.7p {vdd} 7113.3p 0 7546.7p 0 7613.3p {vdd}
+ 8546.7p {vdd} 8613.3p 0 9046.7p 0 9113.3p {vdd} 9546.7p {vdd} 9613.3p 0 10046.7p 0 10113.3p {vdd}
+ 11046.7p {vdd} 11113.3p 0 11546.7p 0 11613.3p {vdd} 13546.7p {vdd} 13613.3p 0 14046.7p 0
+ 14113.3p {vdd} 15046.7p {vdd} 15113.3p 0 16546.7p 0 16613.3p {vdd} 17546.7p {vdd} 17613.3p 0
+ 18046.7p 0 18113.3p {vdd} 18546.7p {vdd} 18613.3p 0 19546.7p 0 19613.3p {vdd} 20046.7p {vdd}
+ 20113.3p 0 20546.7p 0 20613.3p {vdd} 22046.7p {vdd} 22113.3p 0 22546.7p 0 22613.3p {vdd}
+ 24046.7p {vdd} 24113.3p 0 25046.7p 0 25113.3p {vdd} 26046.7p {vdd} 26113.3p 0 27046.7p 0
+ 27113.3p {vdd} 27546.7p {vdd} 27613.3p 0 28046.7p 0 28113.3p {vdd} 28546.7p {vdd} 28613.3p 0
+ 29046.7p 0 29113.3p {vdd} 29546.7p {vdd} 29613.3p 0)
rdata sdata data 50

* retiming latch and delay array as in the lane
xdelay data ck2g_buf m mb p pb vdd 0 delay_array

* resync latches and combiner at post code 8, the code that the lane trains to at every corner
xdut m mb p pb ck2g_buf vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0
+ ibias txp txn vddlat vdd 0 txout

* lane wires
xcw_ck2g ck2g_buf 0 cparasitic c=10f
xcw_m m 0 cparasitic c=5f
xcw_mb mb 0 cparasitic c=5f
xcw_p p 0 cparasitic c=5f
xcw_pb pb 0 cparasitic c=5f
xcw_txp txp 0 cparasitic c=20f
xcw_txn txn 0 cparasitic c=20f

* near-end pads and 100 ohm termination
xpadp txp vdd 0 txpad
xpadn txn vdd 0 txpad
xtermp txp farcm 0 rppd w=12u l={far_length} b=0
xtermn txn farcm 0 rppd w=12u l={far_length} b=0
xcfar farcm 0 cap_cmim w=40u l=40u

* copies of a far-end leg at 2 mA, two for sizing and one at the sized length
ifarshort 0 farshort dc 2m
xfarshort farshort 0 0 rppd w=12u l=2.04u b=0
ifarlong 0 farlong dc 2m
xfarlong farlong 0 0 rppd w=12u l=4.08u b=0
ifarleg 0 farleg dc 2m
xfarleg farleg 0 0 rppd w=12u l={far_length} b=0

.nodeset v(ibias)=0.75 v(txp)={vdd-0.2} v(txn)={vdd-0.2}

.control
set wr_singlescale
set wr_vecnames

* size the far-end legs
* The far end stands for a receiver on another die, so its legs are held at 50 ohm at every
* corner. An rppd reads its heads plus a part proportional to its length, so one operating
* point of two copies of a leg gives the length for 50 ohm. The copies have sources of their
* own, so that operating point is taken with every other source at zero, where it solves in a
* few iterations instead of through gmin stepping. reset restores the sources.
alter vdd dc=0
alter vlat dc=0
alter vaux dc=0
alter ibias dc=0
op
let short_ohms = v(farshort) / 2e-3
let long_ohms = v(farlong) / 2e-3
let ohms_per_metre = (long_ohms - short_ohms) / 2.04e-6
let leg_length = 2.04e-6 + (50 - short_ohms) / ohms_per_metre
set leg_length = $&leg_length
set ohms_per_metre = $&ohms_per_metre
alterparam far_length = $leg_length
reset

* correct the length once on the sized copy
* Under mismatch the two copies and the sized leg each draw their own deviation, so the first
* length can leave the leg 0.6 ohm off.
alter vdd dc=0
alter vlat dc=0
alter vaux dc=0
alter ibias dc=0
op
let leg_length = $leg_length + (50 - v(farleg) / 2e-3) / $ohms_per_metre
alterparam far_length = $&leg_length
reset

* run the transient
* reset clears the options, so they are set here, after the last one. Every node is tied to
* ground through 1 Gohm, because the dynamic nodes of the E-TSPC latches float at DC. With the
* output inverters that txout once had, the operating point failed without a shunt in three of
* fifty mismatch samples, and with 1 Tohm still in some; the shipped latches have not failed
* without one, and the shunt stays as margin. On a 5 fF node 1 Gohm is a 5 us time constant,
* far longer than a half period.
* The transient keeps ngspice's trapezoidal integration and Sparse solver. Against a run at
* 5 ps the skew moved by 0.3 ps at a 10 ps step and by 1.1 ps at 20 ps.
option rshunt=1e9
save v(vdd) v(xdut.dm) v(xdut.dmb) v(xdut.dp) v(xdut.dpb) v(m) v(mb) v(p) v(pb) v(farleg)
tran 1p 33n 0 10p

* read the sized leg at the operating point
let leg_ohms = v(farleg)[0] / 2e-3
if abs(leg_ohms - 50) gt 0.5
  echo "error: the far-end leg reads $&leg_ohms ohm after sizing"
  quit 1
end
echo "far_leg_ohms = $&leg_ohms"
linearize
wrdata resync.txt v(vdd) v(xdut.dm) v(xdut.dmb) v(xdut.dp) v(xdut.dpb) v(m) v(mb) v(p) v(pb)
quit 0
.endc

.end
