Resync timing on the lane's data path

* cells
* The models, temperature and vdd come from a corner header placed ahead of this deck, and
* signoff supplies the listed cells.
.include circuits/clkbuf.sp
.include circuits/tspc_mux2.sp
.include circuits/ser8.sp
.include circuits/etspc_latch.sp
.include circuits/delay_array.sp
.include circuits/etspc_resync.sp
.include circuits/txpad.sp

* Clock plan and data launch of the lane bench, in unit intervals so that the same deck runs at
* 2.5 Gb/s with ui=400p. window is the step of the resync clock between the repeats.
.param ui=500p window=30p t250=1n
.param off500={1.18*ui} off1g={1.8*ui} off2g={0.04*ui}
.param launch_early={0.4*ui} launch_late={3.2*ui}
.param edge_fast={40p/0.6} edge_slow={80p/0.6} edge_data={80p/0.6}
.param far_length=2.04u max_step=10p
.csparam ui={ui}
.csparam max_step={max_step}
.csparam window={window}

* supplies and bias reference, one source for each domain of tx_lane
vddck vddck 0 {vdd}
vdddig vdddig 0 {vdd}
vddtx vddtx 0 {vdd}
vaux vaux 0 {vdd}
ibias vaux ibias dc 100u

* serializer clocks through 50 ohm and the lane's clock buffers
vck250 s250 0 pulse(0 {vdd} {t250-edge_slow/2} {edge_slow} {edge_slow} {4*ui-edge_slow} {8*ui})
vck500 s500 0 pulse(0 {vdd} {t250+off500-edge_slow/2} {edge_slow} {edge_slow} {2*ui-edge_slow} {4*ui})
vck1g s1g 0 pulse(0 {vdd} {t250+off1g-edge_fast/2} {edge_fast} {edge_fast} {ui-edge_fast} {2*ui})
r250 s250 ck250 50
r500 s500 ck500 50
r1g s1g ck1g 50
xbuf250 ck250 ck250_buf vddck 0 clkbuf
xbuf500 ck500 ck500_buf vddck 0 clkbuf
xbuf1g ck1g ck1g_buf vddck 0 clkbuf

* 2 GHz clock of the delay array
vck2g s2g_da 0 pulse(0 {vdd} {t250+off2g-edge_fast/2} {edge_fast} {edge_fast} {ui/2-edge_fast} {ui})
r2g_da s2g_da ck2g_da 50
xbuf2g_da ck2g_da ck2g_da_buf vddck 0 clkbuf

* begin stimulus written by benches/resync_stimulus.py
* data through 50 ohm, bytes in hex with d0 first on the line: 40 30 14 4f 34 57 be 70 75 75 75 75
vd0 sd0 0 pwl(0 {vdd*0} {t250+20*ui+launch_late} {vdd*0} {t250+20*ui+launch_late+edge_data} {vdd*1} {t250+28*ui+launch_early} {vdd*1} {t250+28*ui+launch_early+edge_data} {vdd*0} {t250+36*ui+launch_late} {vdd*0} {t250+36*ui+launch_late+edge_data} {vdd*1} {t250+44*ui+launch_early} {vdd*1} {t250+44*ui+launch_early+edge_data} {vdd*0} {t250+60*ui+launch_early} {vdd*0} {t250+60*ui+launch_early+edge_data} {vdd*1})
rd0 sd0 d0 50
vd1 sd1 0 pwl(0 {vdd*0} {t250+20*ui+launch_late} {vdd*0} {t250+20*ui+launch_late+edge_data} {vdd*1} {t250+28*ui+launch_early} {vdd*1} {t250+28*ui+launch_early+edge_data} {vdd*0} {t250+36*ui+launch_late} {vdd*0} {t250+36*ui+launch_late+edge_data} {vdd*1} {t250+52*ui+launch_late} {vdd*1} {t250+52*ui+launch_late+edge_data} {vdd*0})
rd1 sd1 d1 50
vd2 sd2 0 pwl(0 {vdd*0} {t250+12*ui+launch_early} {vdd*0} {t250+12*ui+launch_early+edge_data} {vdd*1} {t250+52*ui+launch_late} {vdd*1} {t250+52*ui+launch_late+edge_data} {vdd*0} {t250+60*ui+launch_early} {vdd*0} {t250+60*ui+launch_early+edge_data} {vdd*1})
rd2 sd2 d2 50
vd3 sd3 0 pwl(0 {vdd*0} {t250+20*ui+launch_late} {vdd*0} {t250+20*ui+launch_late+edge_data} {vdd*1} {t250+28*ui+launch_early} {vdd*1} {t250+28*ui+launch_early+edge_data} {vdd*0} {t250+44*ui+launch_early} {vdd*0} {t250+44*ui+launch_early+edge_data} {vdd*1} {t250+52*ui+launch_late} {vdd*1} {t250+52*ui+launch_late+edge_data} {vdd*0})
rd3 sd3 d3 50
vd4 sd4 0 pwl(0 {vdd*0} {t250+4*ui+launch_late} {vdd*0} {t250+4*ui+launch_late+edge_data} {vdd*1} {t250+20*ui+launch_late} {vdd*1} {t250+20*ui+launch_late+edge_data} {vdd*0} {t250+28*ui+launch_early} {vdd*0} {t250+28*ui+launch_early+edge_data} {vdd*1})
rd4 sd4 d4 50
vd5 sd5 0 pwl(0 {vdd*0} {t250+4*ui+launch_late} {vdd*0} {t250+4*ui+launch_late+edge_data} {vdd*1} {t250+12*ui+launch_early} {vdd*1} {t250+12*ui+launch_early+edge_data} {vdd*0} {t250+28*ui+launch_early} {vdd*0} {t250+28*ui+launch_early+edge_data} {vdd*1} {t250+36*ui+launch_late} {vdd*1} {t250+36*ui+launch_late+edge_data} {vdd*0} {t250+44*ui+launch_early} {vdd*0} {t250+44*ui+launch_early+edge_data} {vdd*1})
rd5 sd5 d5 50
vd6 sd6 0 pwl(0 {vdd*1} {t250+4*ui+launch_late} {vdd*1} {t250+4*ui+launch_late+edge_data} {vdd*0} {t250+20*ui+launch_late} {vdd*0} {t250+20*ui+launch_late+edge_data} {vdd*1} {t250+28*ui+launch_early} {vdd*1} {t250+28*ui+launch_early+edge_data} {vdd*0} {t250+36*ui+launch_late} {vdd*0} {t250+36*ui+launch_late+edge_data} {vdd*1} {t250+44*ui+launch_early} {vdd*1} {t250+44*ui+launch_early+edge_data} {vdd*0} {t250+52*ui+launch_late} {vdd*0} {t250+52*ui+launch_late+edge_data} {vdd*1})
rd6 sd6 d6 50
vd7 sd7 0 pwl(0 {vdd*0} {t250+44*ui+launch_early} {vdd*0} {t250+44*ui+launch_early+edge_data} {vdd*1} {t250+52*ui+launch_late} {vdd*1} {t250+52*ui+launch_late+edge_data} {vdd*0})
rd7 sd7 d7 50

* resync clock through 50 ohm, stepped between the window's repeats
vck2g_lane s2g_tx s2g_tx1 pulse(0 {vdd} {t250+off2g-edge_fast/2} {edge_fast} {edge_fast} {ui/2-edge_fast} {ui} 75)
vck2g_setup s2g_tx1 s2g_tx2 pulse(0 {vdd} {t250+off2g+75*ui-window-edge_fast/2} {edge_fast} {edge_fast} {ui/2-edge_fast} {ui} 8)
vck2g_hold s2g_tx2 0 pulse(0 {vdd} {t250+off2g+83*ui+window-edge_fast/2} {edge_fast} {edge_fast} {ui/2-edge_fast} {ui})
r2g_tx s2g_tx ck2g_tx 50
.csparam stop={t250+off2g+92*ui+ui/2+window}
* end stimulus
xbuf2g_tx ck2g_tx ck2g_tx_buf vddck 0 clkbuf

* serializer, delay array and txout as in tx_lane, at post code 8, the code that every corner trains to
xser d0 d1 d2 d3 d4 d5 d6 d7 ck250_buf ck500_buf ck1g_buf serial vdddig 0 ser8
xdelay serial ck2g_da_buf m mb p pb vdddig 0 delay_array
xout m mb p pb ck2g_tx_buf vdddig vdddig vdddig vdddig vdddig vdddig vdddig vdddig 0 0 0 0
+ ibias txp txn vdddig vddtx 0 txout

* lane wires
xcw_serial serial 0 cparasitic c=3f
xcw_m m 0 cparasitic c=5f
xcw_mb mb 0 cparasitic c=5f
xcw_p p 0 cparasitic c=5f
xcw_pb pb 0 cparasitic c=5f
xcw_txp txp 0 cparasitic c=20f
xcw_txn txn 0 cparasitic c=20f

* Each 2 GHz buffer carries the whole of the lane's ck2g net: its own block, the other block's
* clock load as a dummy and the net's 10 fF. The dummy of txout's clock is its four resync
* latches and 2.5 fF, which a clock buffer drives within 0.1 ps of the extracted txout at tt
* and slow.
xcw_ck2g_da ck2g_da_buf 0 cparasitic c=10f
xcw_ck2g_tx ck2g_tx_buf 0 cparasitic c=10f
xdummy_da 0 ck2g_tx_buf dummy_m dummy_mb dummy_p dummy_pb vdddig 0 delay_array
xcw_dummy_m dummy_m 0 cparasitic c=5f
xcw_dummy_mb dummy_mb 0 cparasitic c=5f
xcw_dummy_p dummy_p 0 cparasitic c=5f
xcw_dummy_pb dummy_pb 0 cparasitic c=5f
xdummy_resm 0 ck2g_da_buf dummy_q1 dummy_qb1 vdddig 0 etspc_resync
xdummy_resmb vdddig ck2g_da_buf dummy_q2 dummy_qb2 vdddig 0 etspc_resync
xdummy_resp 0 ck2g_da_buf dummy_q3 dummy_qb3 vdddig 0 etspc_resync
xdummy_respb vdddig ck2g_da_buf dummy_q4 dummy_qb4 vdddig 0 etspc_resync
xcw_dummy_ck ck2g_da_buf 0 cparasitic c=2.5f
xcw_dummy_q1 dummy_q1 0 cparasitic c=15f
xcw_dummy_q2 dummy_q2 0 cparasitic c=15f
xcw_dummy_q3 dummy_q3 0 cparasitic c=15f
xcw_dummy_q4 dummy_q4 0 cparasitic c=15f

* near-end pads and 100 ohm far end
* The far end and its copies take mm_ok=0, because it stands for another die and each copy would
* otherwise draw its own rppd mismatch in a sample.
xpadp txp vddtx 0 txpad
xpadn txn vddtx 0 txpad
xtermp txp farcm 0 rppd w=12u l={far_length} b=0 mm_ok=0
xtermn txn farcm 0 rppd w=12u l={far_length} b=0 mm_ok=0
xcfar farcm 0 cap_cmim w=40u l=40u mm_ok=0

* copies of a far-end leg at 2 mA, two for sizing and one at the sized length
ifarshort 0 farshort dc 2m
xfarshort farshort 0 0 rppd w=12u l=2.04u b=0 mm_ok=0
ifarlong 0 farlong dc 2m
xfarlong farlong 0 0 rppd w=12u l=4.08u b=0 mm_ok=0
ifarleg 0 farleg dc 2m
xfarleg farleg 0 0 rppd w=12u l={far_length} b=0 mm_ok=0

.nodeset v(ibias)=0.75 v(txp)={vdd-0.2} v(txn)={vdd-0.2}

.control
set wr_singlescale
set wr_vecnames

* size the far-end legs
* An rppd reads its heads plus a part proportional to its length, so one operating point of two
* copies gives the length for 50 ohm. It is taken with every other source at zero, where it
* solves in a few iterations. reset restores the sources.
alter vddck dc=0
alter vdddig dc=0
alter vddtx dc=0
alter vaux dc=0
alter ibias dc=0
op
let short_ohms = v(farshort) / 2e-3
let long_ohms = v(farlong) / 2e-3
let ohms_per_metre = (long_ohms - short_ohms) / 2.04e-6
let leg_length = 2.04e-6 + (50 - short_ohms) / ohms_per_metre
alterparam far_length = $&leg_length
reset

* run the transient
* reset clears the options, so they are set here. Every node is tied to ground through 1 Gohm,
* because the dynamic nodes of the TSPC and E-TSPC latches float at DC; on a 5 fF node that is a
* 5 us time constant. The skew moved 0.3 ps between a 10 ps and a 5 ps largest step, so max_step=5p
* checks that the differential figures are not set by the step.
option rshunt=1e9
save v(vdddig) v(ck2g_da_buf) v(ck2g_tx_buf) v(xdelay.ckt) v(xdelay.ckb) v(serial) v(xdelay.ret)
+ v(xdelay.l2q) v(m) v(mb) v(p) v(pb) v(xout.dm) v(xout.dmb) v(xout.dp) v(xout.dpb) v(farleg)
tran 1p $&stop 0 $&max_step

* read the sized leg at the operating point
let leg_ohms = v(farleg)[0] / 2e-3
if abs(leg_ohms - 50) gt 0.5
  echo "error: the far-end leg reads $&leg_ohms ohm after sizing"
  quit 1
end
echo "far_leg_ohms = $&leg_ohms"
let ui_ps = ui * 1e12
let window_ps = window * 1e12
echo "ui_ps = $&ui_ps"
echo "window_ps = $&window_ps"
linearize
wrdata resync.txt v(vdddig) v(ck2g_da_buf) v(ck2g_tx_buf) v(xdelay.ckt) v(xdelay.ckb) v(serial)
+ v(xdelay.ret) v(xdelay.l2q) v(m) v(mb) v(p) v(pb) v(xout.dm) v(xout.dmb) v(xout.dp) v(xout.dpb)
quit 0
.endc

.end
