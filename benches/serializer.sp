Serializer, delay array and resync latches

* cells
* The models, temperature and vdd come from a corner header placed ahead of this deck.
.include circuits/clkbuf.sp
.include circuits/tspc_mux2.sp
.include circuits/ser8.sp
.include circuits/etspc_latch.sp
.include circuits/etspc_resync.sp
.include circuits/delay_array.sp

* Clock plan, rising edges at the ports after the ck250 load edge. Each offset sits in the
* middle of the error-free window that the slow and fast corners share, so that none lies
* within 120 ps of an error at either (see Serializer timing margins).
.param ui=500p t250=1n off500=590p off1g=900p off2g=20p
.param edge_fast={40p/0.6} edge_slow={80p/0.6}
.csparam t250={t250}
.csparam off500={off500}
.csparam off1g={off1g}
.csparam off2g={off2g}

* supplies
vclock vdd_clock 0 {vdd}
vmux vdd_mux 0 {vdd}
vlatch vdd_latch 0 {vdd}

* clocks through 50 ohm
vck250 s250 0 pulse(0 {vdd} {t250-edge_slow/2} {edge_slow} {edge_slow} {4*ui-edge_slow} {8*ui})
vck500 s500 0 pulse(0 {vdd} {t250+off500-edge_slow/2} {edge_slow} {edge_slow} {2*ui-edge_slow} {4*ui})
vck1g s1g 0 pulse(0 {vdd} {t250+off1g-edge_fast/2} {edge_fast} {edge_fast} {ui-edge_fast} {2*ui})
vck2g s2g 0 pulse(0 {vdd} {t250+off2g-edge_fast/2} {edge_fast} {edge_fast} {ui/2-edge_fast} {ui})
r250 s250 ck250 50
r500 s500 ck500 50
r1g s1g ck1g 50
r2g s2g ck2g 50
xbuf250 ck250 ck250_buf vdd_clock 0 clkbuf
xbuf500 ck500 ck500_buf vdd_clock 0 clkbuf
xbuf1g ck1g ck1g_buf vdd_clock 0 clkbuf
xbuf2g ck2g ck2g_buf vdd_clock 0 clkbuf

* data through 50 ohm, PRBS7 (x^7 + x^6 + 1) from all ones, bit 0 first
* bytes in hex with d0 as the LSB: 7f 20 18 8a 27 9a 2b 5f
* tdata is the byte change time after the falling edge of ck250
.param tdata=1.0n
.param tchange={t250-4*ui+tdata}
.csparam tdata={tdata}
vd0 sd0 0 pwl(0 {vdd} {tchange+8*ui-edge_slow/2} {vdd} {tchange+8*ui+edge_slow/2} 0 {tchange+32*ui-edge_slow/2} 0 {tchange+32*ui+edge_slow/2} {vdd} {tchange+40*ui-edge_slow/2} {vdd} {tchange+40*ui+edge_slow/2} 0 {tchange+48*ui-edge_slow/2} 0 {tchange+48*ui+edge_slow/2} {vdd})
rd0 sd0 d0 50
vd1 sd1 0 pwl(0 {vdd} {tchange+8*ui-edge_slow/2} {vdd} {tchange+8*ui+edge_slow/2} 0 {tchange+24*ui-edge_slow/2} 0 {tchange+24*ui+edge_slow/2} {vdd})
rd1 sd1 d1 50
vd2 sd2 0 pwl(0 {vdd} {tchange+8*ui-edge_slow/2} {vdd} {tchange+8*ui+edge_slow/2} 0 {tchange+32*ui-edge_slow/2} 0 {tchange+32*ui+edge_slow/2} {vdd} {tchange+40*ui-edge_slow/2} {vdd} {tchange+40*ui+edge_slow/2} 0 {tchange+56*ui-edge_slow/2} 0 {tchange+56*ui+edge_slow/2} {vdd})
rd2 sd2 d2 50
vd3 sd3 0 pwl(0 {vdd} {tchange+8*ui-edge_slow/2} {vdd} {tchange+8*ui+edge_slow/2} 0 {tchange+16*ui-edge_slow/2} 0 {tchange+16*ui+edge_slow/2} {vdd} {tchange+32*ui-edge_slow/2} {vdd} {tchange+32*ui+edge_slow/2} 0 {tchange+40*ui-edge_slow/2} 0 {tchange+40*ui+edge_slow/2} {vdd})
rd3 sd3 d3 50
vd4 sd4 0 pwl(0 {vdd} {tchange+8*ui-edge_slow/2} {vdd} {tchange+8*ui+edge_slow/2} 0 {tchange+16*ui-edge_slow/2} 0 {tchange+16*ui+edge_slow/2} {vdd} {tchange+24*ui-edge_slow/2} {vdd} {tchange+24*ui+edge_slow/2} 0 {tchange+40*ui-edge_slow/2} 0 {tchange+40*ui+edge_slow/2} {vdd} {tchange+48*ui-edge_slow/2} {vdd} {tchange+48*ui+edge_slow/2} 0 {tchange+56*ui-edge_slow/2} 0 {tchange+56*ui+edge_slow/2} {vdd})
rd4 sd4 d4 50
vd5 sd5 0 pwl(0 {vdd} {tchange+16*ui-edge_slow/2} {vdd} {tchange+16*ui+edge_slow/2} 0 {tchange+32*ui-edge_slow/2} 0 {tchange+32*ui+edge_slow/2} {vdd} {tchange+40*ui-edge_slow/2} {vdd} {tchange+40*ui+edge_slow/2} 0 {tchange+48*ui-edge_slow/2} 0 {tchange+48*ui+edge_slow/2} {vdd} {tchange+56*ui-edge_slow/2} {vdd} {tchange+56*ui+edge_slow/2} 0)
rd5 sd5 d5 50
vd6 sd6 0 pwl(0 {vdd} {tchange+8*ui-edge_slow/2} {vdd} {tchange+8*ui+edge_slow/2} 0 {tchange+56*ui-edge_slow/2} 0 {tchange+56*ui+edge_slow/2} {vdd})
rd6 sd6 d6 50
vd7 sd7 0 pwl(0 0 {tchange+24*ui-edge_slow/2} 0 {tchange+24*ui+edge_slow/2} {vdd} {tchange+32*ui-edge_slow/2} {vdd} {tchange+32*ui+edge_slow/2} 0 {tchange+40*ui-edge_slow/2} 0 {tchange+40*ui+edge_slow/2} {vdd} {tchange+48*ui-edge_slow/2} {vdd} {tchange+48*ui+edge_slow/2} 0)
rd7 sd7 d7 50

* serializer, retiming latch, delay array and resync latches
xser d0 d1 d2 d3 d4 d5 d6 d7 ck250_buf ck500_buf ck1g_buf ser vdd_mux 0 ser8
xdelay ser ck2g_buf m mb p pb vdd_latch 0 delay_array
xsync_m m ck2g_buf dm dm_spare vdd_latch 0 etspc_resync
xsync_mb mb ck2g_buf dmb dmb_spare vdd_latch 0 etspc_resync
xsync_p p ck2g_buf dp dp_spare vdd_latch 0 etspc_resync
xsync_pb pb ck2g_buf dpb dpb_spare vdd_latch 0 etspc_resync

* combiner inputs and lane wiring
xcin_dm dm 0 cparasitic c=15f
xcin_dmb dmb 0 cparasitic c=15f
xcin_dp dp 0 cparasitic c=15f
xcin_dpb dpb 0 cparasitic c=15f
xcw_dm_spare dm_spare 0 cparasitic c=15f
xcw_dmb_spare dmb_spare 0 cparasitic c=15f
xcw_dp_spare dp_spare 0 cparasitic c=15f
xcw_dpb_spare dpb_spare 0 cparasitic c=15f
xcw_ck2g ck2g_buf 0 cparasitic c=20f
xcw_m m 0 cparasitic c=5f
xcw_mb mb 0 cparasitic c=5f
xcw_p p 0 cparasitic c=5f
xcw_pb pb 0 cparasitic c=5f

.control
save v(ck2g_buf) v(xdelay.ckb) v(ck1g_buf) v(ser) v(xdelay.ckt) v(xdelay.ret) v(xdelay.l2q) v(m) v(mb) v(p) v(pb) v(dm) v(dmb) v(dp) v(dpb) v(vdd_latch) i(vclock) i(vmux) i(vlatch)

* Skip the operating point, because the dynamic latch nodes make it take as long as the
* transient. The first checked bit leaves the resync latches 2.5 ns after power-up.
tran 2p 36n 0 20p uic
linearize

* clock plan and sent bits
let vsup = v(vdd_latch)[0]
let vth = vsup / 2
let ui = 500e-12
let dt = time[1] - time[0]
let t0 = time[0]
let tport = t250 + off2g + 3 * ui
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let nbit = length(sent)

* Report a failed check as FAIL rather than ERROR. signoff voids a run that prints ERROR, so its
* rows would read nothing of it, the error count included.
let failures = 0
echo "Checking 64 PRBS7 bits at the retiming, L1, L3 and resync outputs"
let plan_off500 = off500 * 1e12
let plan_off1g = off1g * 1e12
let plan_off2g = off2g * 1e12
let plan_data = tdata * 1e12
echo "Clock plan: off500 $&plan_off500 ps, off1g $&plan_off1g ps, off2g $&plan_off2g ps, data $&plan_data ps after ck250 falls"

* Find the clock edges around bit 0 (rising and falling ck2g and ckb at mid level, then at
* 20 and 80 %, then ck1g, then ckt). Each window starts at its base time plus job_start - 600 ps.
compose job_rise values 1 0 1 0 1 1 0 0 1 1 0 0 1 0 1 0
compose job_level values 0.5 0.5 0.5 0.5 0.2 0.8 0.8 0.2 0.2 0.8 0.8 0.2 0.5 0.5 0.5 0.5
compose job_start values 500 750 250 500 500 500 750 750 250 250 500 500 550 550 500 750
let job_base = vector(length(job_rise)) * 0 + tport
let job_base[12] = t250 + off1g
let job_base[13] = t250 + off1g + ui
let edge_time = vector(length(job_rise))
let clock_complete = 1
let k = 0
foreach sig ck2g_buf ck2g_buf xdelay.ckb xdelay.ckb ck2g_buf ck2g_buf ck2g_buf ck2g_buf xdelay.ckb xdelay.ckb xdelay.ckb xdelay.ckb ck1g_buf ck1g_buf xdelay.ckt xdelay.ckt
  let lv = job_level[k] * vsup
  let ja = floor((job_base[k] + (job_start[k] - 600) * 1e-12 - t0) / dt)
  let jb = ja + floor(400e-12 / dt)
  let above = v($sig)[ja,jb] gt lv
  let nseg = length(above)
  let hit = ((above[1,nseg-1] - above[0,nseg-2]) * (2 * job_rise[k] - 1)) gt 0.5
  let nhit = floor(mean(hit) * length(hit) + 0.5)
  if nhit ne 1
    echo "FAIL: clock edge $&k of $sig not found once"
    let failures = failures + 1
    let clock_complete = 0
    let j = ja
  else
    let j = ja + floor(mean(hit * vector(length(hit))) * length(hit) + 0.5)
  end
  let edge_time[k] = time[j] + (lv - v($sig)[j]) / (v($sig)[j+1] - v($sig)[j]) * dt
  let k = k + 1
end
let ck_rise0 = edge_time[0]
let ck_fall0 = edge_time[1]
let ckb_rise0 = edge_time[2]
let ckb_fall0 = edge_time[3]
let ckt_rise0 = edge_time[14]
let ckt_fall0 = edge_time[15]

* Check every slot of dm, dp, m and p with its complement: the level 3/4 UI after the
* launching edge, one crossing exactly when the bit changes, ck-to-q and Q/QB skew.
set bar = b
let stream_ref = vector(4)
let stream_ref[0] = ck_rise0
let stream_ref[1] = ck_rise0
let stream_ref[2] = ckb_rise0
let stream_ref[3] = ckb_rise0
compose stream_shift values 0 1 0 1
let stream_errors = vector(4) * 0
let stream_tcq_rise = vector(4) * 0
let stream_tcq_fall = vector(4) * 0
let stream_skew = vector(4) * 0
let stream_complete = vector(4) * 0 + 1
let s = 0
foreach name dm dp m p
  let shift = stream_shift[s]
  let n = shift
  while n < nbit + shift
    let expect = sent[n - shift]
    let tl = stream_ref[s] + n * ui
    let js = floor((tl + 0.75 * ui - t0) / dt)
    let got_true = v($name)[js] gt vth
    let got_comp = v($name$bar)[js] gt vth
    if got_true ne expect
      let stream_errors[s] = stream_errors[s] + 1
    end
    if got_comp eq expect
      let stream_errors[s] = stream_errors[s] + 1
    end
    if n > shift
      let change = expect ne sent[n - shift - 1]
      let ja = floor((tl - t0) / dt)
      let jb = ja + floor(ui / dt) - 1
      let tcross = vector(2) * 0 - 1
      let c = 0
      foreach node $name $name$bar
        let above = v($node)[ja,jb] gt vth
        let nseg = length(above)
        let hit = abs(above[1,nseg-1] - above[0,nseg-2])
        let nhit = floor(mean(hit) * length(hit) + 0.5)
        if nhit ne change
          let stream_errors[s] = stream_errors[s] + 1
          let stream_complete[s] = 0
        end
        if nhit eq 1
          let j = ja + floor(mean(hit * vector(length(hit))) * length(hit) + 0.5)
          let tcross[c] = time[j] + (vth - v($node)[j]) / (v($node)[j+1] - v($node)[j]) * dt
          let tcq = tcross[c] - tl
          let rising = (expect eq 1) eq (c eq 0)
          if rising
            if tcq > stream_tcq_rise[s]
              let stream_tcq_rise[s] = tcq
            end
          else
            if tcq > stream_tcq_fall[s]
              let stream_tcq_fall[s] = tcq
            end
          end
        end
        let c = c + 1
      end
      if vecmin(tcross) > 0
        let skew = (tcross[0] - tcross[1]) * (2 * expect - 1)
        if abs(skew) > abs(stream_skew[s])
          let stream_skew[s] = skew
        end
      end
    end
    let n = n + 1
  end
  let s = s + 1
end

* Measure the inputs of the retiming latch, L1, L2 and L3 against their closing edges. The window runs one UI from the closing edge before the bit's own.
compose margin_edge values 0 1 1 2
let margin_setup = vector(4) * 0 + ui
let margin_hold = vector(4) * 0 + ui
let margin_ref = vector(4) * 0 + ckt_fall0
let margin_ref[1] = ckb_fall0
let margin_ref[3] = ckb_fall0
let margin_complete = vector(4) * 0 + 1
let s = 0
foreach node ser xdelay.ret m xdelay.l2q
  let n = 1
  while n < nbit
    let change = sent[n] ne sent[n - 1]
    let tclose = margin_ref[s] + (n + margin_edge[s] - 2) * ui
    let ja = floor((tclose - t0) / dt)
    let jb = ja + floor(ui / dt) - 1
    let above = v($node)[ja,jb] gt vth
    let nseg = length(above)
    let hit = abs(above[1,nseg-1] - above[0,nseg-2])
    let nhit = floor(mean(hit) * length(hit) + 0.5)
    if nhit ne change
      echo "FAIL: $node crossing count wrong near bit $&n"
      let failures = failures + 1
      let margin_complete[s] = 0
    end
    if nhit eq 1
      let j = ja + floor(mean(hit * vector(length(hit))) * length(hit) + 0.5)
      let tx = time[j] + (vth - v($node)[j]) / (v($node)[j+1] - v($node)[j]) * dt
      if tx - tclose < margin_hold[s]
        let margin_hold[s] = tx - tclose
      end
      if tclose + ui - tx < margin_setup[s]
        let margin_setup[s] = tclose + ui - tx
      end
    end
    let n = n + 1
  end
  let s = s + 1
end

* rank 3 mux ck-to-q, even bits follow rising ck1g and odd bits falling ck1g
let tcq_mux = 0
let mux_complete = 1
let n = 1
while n < nbit
  let change = sent[n] ne sent[n - 1]
  if change
    let tedge = edge_time[12] + floor(n / 2) * 2 * ui
    if n - 2 * floor(n / 2) eq 1
      let tedge = edge_time[13] + floor(n / 2) * 2 * ui
    end
    let ja = floor((tedge - t0) / dt)
    let jb = ja + floor(ui / dt) - 1
    let above = v(ser)[ja,jb] gt vth
    let nseg = length(above)
    let hit = abs(above[1,nseg-1] - above[0,nseg-2])
    let nhit = floor(mean(hit) * length(hit) + 0.5)
    if nhit ne 1
      echo "FAIL: ser crossing not found after ck1g edge near bit $&n"
      let failures = failures + 1
      let mux_complete = 0
    else
      let j = ja + floor(mean(hit * vector(length(hit))) * length(hit) + 0.5)
      let tx = time[j] + (vth - v(ser)[j]) / (v(ser)[j+1] - v(ser)[j]) * dt
      if tx - tedge > tcq_mux
        let tcq_mux = tx - tedge
      end
    end
  end
  let n = n + 1
end

* supply currents over seven ck250 periods
let ja = floor((t250 + 4e-9 - t0) / dt)
let jb = floor((t250 + 32e-9 - t0) / dt)
let i_latches_ma = -mean(i(vlatch)[ja,jb]) * 1e3
let i_muxes_ma = -mean(i(vmux)[ja,jb]) * 1e3
let i_clkbufs_ma = -mean(i(vclock)[ja,jb]) * 1e3

* report
let bits_checked = nbit
let errors_dm = stream_errors[0]
let errors_dp = stream_errors[1]
let errors_m = stream_errors[2]
let errors_p = stream_errors[3]
echo "bits_checked = $&bits_checked"
echo "errors_dm = $&errors_dm"
echo "errors_dp = $&errors_dp"
echo "errors_m = $&errors_m"
echo "errors_p = $&errors_p"

* Print a timing figure only when every crossing and clock edge that it reads was found exactly
* where expected. A missing figure then fails its row, where the starting value would pass it.
let resync_complete = clock_complete * stream_complete[0] * stream_complete[1]
if resync_complete
  let tcq_resync_rise_ps = max(stream_tcq_rise[0], stream_tcq_rise[1]) * 1e12
  let tcq_resync_fall_ps = max(stream_tcq_fall[0], stream_tcq_fall[1]) * 1e12
  echo "tcq_resync_rise_ps = $&tcq_resync_rise_ps"
  echo "tcq_resync_fall_ps = $&tcq_resync_fall_ps"
end
if clock_complete * stream_complete[2]
  let tcq_l1_rise_ps = stream_tcq_rise[2] * 1e12
  let tcq_l1_fall_ps = stream_tcq_fall[2] * 1e12
  echo "tcq_l1_rise_ps = $&tcq_l1_rise_ps"
  echo "tcq_l1_fall_ps = $&tcq_l1_fall_ps"
end
if clock_complete * stream_complete[3]
  let tcq_l3_rise_ps = stream_tcq_rise[3] * 1e12
  let tcq_l3_fall_ps = stream_tcq_fall[3] * 1e12
  echo "tcq_l3_rise_ps = $&tcq_l3_rise_ps"
  echo "tcq_l3_fall_ps = $&tcq_l3_fall_ps"
end
if clock_complete * mux_complete * margin_complete[0]
  let tcq_mux_out_ps = tcq_mux * 1e12
  echo "tcq_mux_out_ps = $&tcq_mux_out_ps"
end
if clock_complete * stream_complete[0]
  let skew_m_ps = stream_skew[0] * 1e12
  echo "skew_m_ps = $&skew_m_ps"
end
if clock_complete * stream_complete[1]
  let skew_p_ps = stream_skew[1] * 1e12
  echo "skew_p_ps = $&skew_p_ps"
end
if clock_complete * stream_complete[2]
  let skew_l1_ps = stream_skew[2] * 1e12
  echo "skew_l1_ps = $&skew_l1_ps"
end
if clock_complete
  let edge_ck2g_rise_ps = (edge_time[5] - edge_time[4]) * 1e12
  let edge_ck2g_fall_ps = (edge_time[7] - edge_time[6]) * 1e12
  let edge_ckb_rise_ps = (edge_time[9] - edge_time[8]) * 1e12
  let edge_ckb_fall_ps = (edge_time[11] - edge_time[10]) * 1e12
  let high_ck2g_ps = (ck_fall0 - ck_rise0) * 1e12
  let delay_ckt_rise_ps = (ckt_rise0 - ck_rise0) * 1e12
  let delay_ckb_fall_ps = (ckb_fall0 - ck_rise0) * 1e12
  let delay_ckt_fall_ps = (ckt_fall0 - ck_fall0) * 1e12
  let delay_ckb_rise_ps = (ckb_rise0 - ck_fall0) * 1e12
  echo "edge_ck2g_rise_ps = $&edge_ck2g_rise_ps"
  echo "edge_ck2g_fall_ps = $&edge_ck2g_fall_ps"
  echo "edge_ckb_rise_ps = $&edge_ckb_rise_ps"
  echo "edge_ckb_fall_ps = $&edge_ckb_fall_ps"
  echo "high_ck2g_ps = $&high_ck2g_ps"
  echo "delay_ckt_rise_ps = $&delay_ckt_rise_ps"
  echo "delay_ckb_fall_ps = $&delay_ckb_fall_ps"
  echo "delay_ckt_fall_ps = $&delay_ckt_fall_ps"
  echo "delay_ckb_rise_ps = $&delay_ckb_rise_ps"
end
let margin_found = margin_complete * clock_complete
if margin_found[0]
  let setup_retime_ps = margin_setup[0] * 1e12
  let hold_retime_ps = margin_hold[0] * 1e12
  echo "setup_retime_ps = $&setup_retime_ps"
  echo "hold_retime_ps = $&hold_retime_ps"
end
if margin_found[1]
  let hold_l1_ps = margin_hold[1] * 1e12
  echo "hold_l1_ps = $&hold_l1_ps"
end
if margin_found[2]
  let hold_l2_ps = margin_hold[2] * 1e12
  echo "hold_l2_ps = $&hold_l2_ps"
end
if margin_found[3]
  let hold_l3_ps = margin_hold[3] * 1e12
  echo "hold_l3_ps = $&hold_l3_ps"
end
echo "i_latches_ma = $&i_latches_ma"
echo "i_muxes_ma = $&i_muxes_ma"
echo "i_clkbufs_ma = $&i_clkbufs_ma"
if margin_found[0]
  let setup_min_ps = margin_setup[0] * 1e12
  echo "setup_min_ps = $&setup_min_ps"
end
if vecmin(margin_found) gt 0
  let hold_min_ps = vecmin(margin_hold) * 1e12
  echo "hold_min_ps = $&hold_min_ps"
end
let all_complete = clock_complete * vecmin(stream_complete) * vecmin(margin_complete) * mux_complete
if all_complete eq 0
  echo "FAIL: a crossing or clock edge is missing or extra, so the figures that read it are not printed"
end

* count every stream error and every failed check, and let the rows judge them
let errors = failures + errors_dm + errors_dp + errors_m + errors_p
echo "errors = $&errors"
if errors eq 0
  echo "PASS"
else
  echo "FAIL: $&errors errors"
end
.endc

.end
