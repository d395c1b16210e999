Delay array hold margins and streams

* cells
* The models, temperature and vdd come from a corner header placed ahead of this deck, and
* signoff supplies delay_array itself.
.include circuits/clkbuf.sp
.include circuits/etspc_resync.sp

.param ui=500p tck=1n lead=4 edge_fast={40p/0.6}
.csparam ui={ui}
.csparam tck={tck}
.csparam lead={lead}

* supplies, the block on its own source
vblock vdd_block 0 {vdd}
vclock vdd_clock 0 {vdd}
vlatch vdd_latch 0 {vdd}

* 2 GHz clock through 50 ohm and the lane's clock buffer, rising edges at tck + k ui
vck2g s2g 0 pulse(0 {vdd} {tck-edge_fast/2} {edge_fast} {edge_fast} {ui/2-edge_fast} {ui})
r2g s2g ck2g 50
xbuf2g ck2g ck2g_buf vdd_clock 0 clkbuf

* data through 50 ohm
* Four zeros, then 64 bits of PRBS7 (x^7 + x^6 + 1) from all ones as in the serializer bench.
* Bit n changes 80 ps after the source's clock edge lead + n. d then crosses while the retiming
* latch is closed, from about 65 ps before it opens at slow to just before it opens at fast
* (hold_retime_ps 186 to 246 ps of the 250 ps half period). ret therefore leaves on the latch's
* clock-to-output delay, and the holds of L1 to L3 depend on the latches alone and not on where d
* falls in that half period. On the lane's clock plan ser8 puts each change 23 to 101 ps earlier
* (hold_retime_ps of the serializer bench at slow and fast), still while the latch is closed. This
* bench keeps the block alone, so the lane's own phase is measured in the resync bench, which
* holds ser8.
vdata sdata 0 pwl(0.0p 0 3046.7p 0 3113.3p {vdd} 6546.7p {vdd} 6613.3p 0 9546.7p 0 9613.3p {vdd}
+ 10046.7p {vdd} 10113.3p 0 12546.7p 0 12613.3p {vdd} 13546.7p {vdd} 13613.3p 0 15546.7p 0
+ 15613.3p {vdd} 16046.7p {vdd} 16113.3p 0 16546.7p 0 16613.3p {vdd} 17046.7p {vdd} 17113.3p 0
+ 18546.7p 0 18613.3p {vdd} 20546.7p {vdd} 20613.3p 0 21546.7p 0 21613.3p {vdd} 22046.7p {vdd}
+ 22113.3p 0 23546.7p 0 23613.3p {vdd} 24046.7p {vdd} 24113.3p 0 24546.7p 0 24613.3p {vdd}
+ 25546.7p {vdd} 25613.3p 0 26546.7p 0 26613.3p {vdd} 28046.7p {vdd} 28113.3p 0 28546.7p 0
+ 28613.3p {vdd} 29046.7p {vdd} 29113.3p 0 29546.7p 0 29613.3p {vdd} 30046.7p {vdd} 30113.3p 0
+ 31046.7p 0 31113.3p {vdd} 33546.7p {vdd} 33613.3p 0 34046.7p 0 34113.3p {vdd} 34546.7p {vdd}
+ 34613.3p 0)
rdata sdata d 50

* block under test
xdelay d ck2g_buf m mb p pb vdd_block 0 delay_array

* resync latches of txout on the same clock
xsync_m m ck2g_buf dm dm_spare vdd_latch 0 etspc_resync
xsync_mb mb ck2g_buf dmb dmb_spare vdd_latch 0 etspc_resync
xsync_p p ck2g_buf dp dp_spare vdd_latch 0 etspc_resync
xsync_pb pb ck2g_buf dpb dpb_spare vdd_latch 0 etspc_resync

* Load each output with the route to txout and txout's own input wire, and each resync latch
* output with a predriver input and its route.
xcw_m m 0 cparasitic c=5f
xcw_mb mb 0 cparasitic c=5f
xcw_p p 0 cparasitic c=5f
xcw_pb pb 0 cparasitic c=5f
xcw_ck2g ck2g_buf 0 cparasitic c=10f
xcin_dm dm 0 cparasitic c=15f
xcin_dmb dmb 0 cparasitic c=15f
xcin_dp dp 0 cparasitic c=15f
xcin_dpb dpb 0 cparasitic c=15f
xcw_dm_spare dm_spare 0 cparasitic c=15f
xcw_dmb_spare dmb_spare 0 cparasitic c=15f
xcw_dp_spare dp_spare 0 cparasitic c=15f
xcw_dpb_spare dpb_spare 0 cparasitic c=15f

.control
option klu
save v(vdd_block) v(ck2g_buf) v(xdelay.ckt) v(xdelay.ckb) v(d) v(xdelay.ret) v(xdelay.l2q) v(m) v(mb) v(p) v(pb) i(vblock)

* Skip the operating point, because the dynamic latch nodes float at DC. The leading zeros
* settle every latch before bit 0.
tran 2p 36.5n 0 10p uic
linearize

let vsup = v(vdd_block)[0]
let vth = vsup / 2
let dt = time[1] - time[0]
let t0 = time[0]

* Report a failed check as FAIL rather than ERROR. signoff voids a run that prints ERROR, so its
* rows would read nothing of it, the error count included.
let failures = 0
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let nbit = length(sent)
echo "Checking $&nbit PRBS7 bits at m, mb, p and pb, and the hold of the retiming latch, L1, L2 and L3"

* find the clock edges of bit 0
* ck rises at tck + lead ui, so L0 takes bit 0 while ckt is high. L1 closes on the ckb fall
* that follows that rise and opens on the ckb rise that follows the next fall. The first
* window finds the ck rise, the others start from it.
compose edge_rise values 1 0 0 1
compose edge_from values -0.25 0.25 0 0.25
let edge_time = vector(4)
let clock_complete = 1
let k = 0
foreach sig ck2g_buf xdelay.ckt xdelay.ckb xdelay.ckb
  let start = edge_time[0] + edge_from[k] * ui
  if k eq 0
    let start = tck + (lead + edge_from[k]) * ui
  end
  let ja = floor((start - t0) / dt)
  let jb = ja + floor(ui / 2 / dt)
  let above = v($sig)[ja,jb] gt vth
  let nseg = length(above)
  let hit = ((above[1,nseg-1] - above[0,nseg-2]) * (2 * edge_rise[k] - 1)) gt 0.5
  let nhit = floor(mean(hit) * length(hit) + 0.5)
  if nhit ne 1
    echo "FAIL: clock edge $&k of $sig not found once"
    let failures = failures + 1
    let clock_complete = 0
    let j = ja
  else
    let j = ja + floor(mean(hit * vector(length(hit))) * length(hit) + 0.5)
  end
  let edge_time[k] = time[j] + (vth - v($sig)[j]) / (v($sig)[j+1] - v($sig)[j]) * dt
  let k = k + 1
end
let ck_rise0 = edge_time[0]
let ckt_fall0 = edge_time[1]
let ckb_fall0 = edge_time[2]
let ckb_rise0 = edge_time[3]

* check m and p with their complements
* m carries bit n from the ckb rise after clock edge lead + n, and p one UI later. Each slot
* is read 3/4 UI after that rise and must hold exactly one crossing when the bit changes.
set bar = b
compose stream_shift values 0 1
let stream_errors = vector(2) * 0
let s = 0
foreach name m p
  let n = 0
  while n < nbit
    let expect = sent[n]
    let previous = 0
    if n > 0
      let previous = sent[n - 1]
    end
    let tl = ckb_rise0 + (n + stream_shift[s]) * ui
    let js = floor((tl + 0.75 * ui - t0) / dt)
    if (v($name)[js] gt vth) ne expect
      let stream_errors[s] = stream_errors[s] + 1
    end
    if (v($name$bar)[js] gt vth) eq expect
      let stream_errors[s] = stream_errors[s] + 1
    end
    let ja = floor((tl - t0) / dt)
    let jb = ja + floor(ui / dt) - 1
    foreach node $name $name$bar
      let above = v($node)[ja,jb] gt vth
      let nseg = length(above)
      let nhit = floor(mean(abs(above[1,nseg-1] - above[0,nseg-2])) * (nseg - 1) + 0.5)
      if nhit ne (expect ne previous)
        let stream_errors[s] = stream_errors[s] + 1
      end
    end
    let n = n + 1
  end
  let s = s + 1
end

* measure each hold against the closing edge before the change
* The retiming latch and L2 close as ckt falls, L1 and L3 as ckb falls. Each closing edge is
* found again near its bit, because the first edges after power-up come a little early. The
* window for the input runs from a quarter UI before that edge, so a crossing that comes too
* early reads as a negative hold rather than going missing.
compose hold_edge values -1 0 0 1
compose hold_on_ckt values 1 0 1 0
let hold_ref = vector(4) * 0 + ckb_fall0
let hold_ref[0] = ckt_fall0
let hold_ref[2] = ckt_fall0
let hold = vector(4) * 0 + ui
let hold_found = vector(4) * 0
let s = 0
foreach node d xdelay.ret m xdelay.l2q
  set clock = xdelay.ckb
  if hold_on_ckt[s]
    set clock = xdelay.ckt
  end
  let n = 0
  while n < nbit
    let previous = 0
    if n > 0
      let previous = sent[n - 1]
    end
    let change = sent[n] ne previous

    * closing edge
    let ja = floor((hold_ref[s] + (n + hold_edge[s]) * ui - ui / 4 - t0) / dt)
    let jb = ja + floor(ui / 2 / dt)
    let above = v($clock)[ja,jb] gt vth
    let nseg = length(above)
    let hit = (above[0,nseg-2] - above[1,nseg-1]) gt 0.5
    let nhit = floor(mean(hit) * length(hit) + 0.5)
    if nhit ne 1
      echo "FAIL: closing edge of $node not found once near bit $&n"
      let failures = failures + 1
      let tclose = hold_ref[s] + (n + hold_edge[s]) * ui
    else
      let j = ja + floor(mean(hit * vector(length(hit))) * length(hit) + 0.5)
      let tclose = time[j] + (vth - v($clock)[j]) / (v($clock)[j+1] - v($clock)[j]) * dt
    end

    * input crossing
    let ja = floor((tclose - ui / 4 - t0) / dt)
    let jb = ja + floor(ui / dt) - 1
    let above = v($node)[ja,jb] gt vth
    let nseg = length(above)
    let hit = abs(above[1,nseg-1] - above[0,nseg-2])
    let nhit = floor(mean(hit) * length(hit) + 0.5)
    if nhit ne change
      echo "FAIL: $node crossing count wrong near bit $&n"
      let failures = failures + 1
    end
    if nhit eq 1
      let j = ja + floor(mean(hit * vector(length(hit))) * length(hit) + 0.5)
      let tx = time[j] + (vth - v($node)[j]) / (v($node)[j+1] - v($node)[j]) * dt
      let hold_found[s] = hold_found[s] + 1
      if tx - tclose < hold[s]
        let hold[s] = tx - tclose
      end
    end
    let n = n + 1
  end
  let s = s + 1
end

* average block current over the 64 bits
let ja = floor((tck + lead * ui - t0) / dt)
let jb = floor((tck + (lead + nbit) * ui - t0) / dt)
let i_block_ua = -mean(i(vblock)[ja,jb]) * 1e6

* report
let bits_checked = nbit
let errors_m = stream_errors[0]
let errors_p = stream_errors[1]
echo "bits_checked = $&bits_checked"
echo "errors_m = $&errors_m"
echo "errors_p = $&errors_p"

* print the clock delays only when every edge of bit 0 was found once
if clock_complete
  let delay_ckt_ps = (ckt_fall0 - ck_rise0 - ui / 2) * 1e12
  let delay_ckb_ps = (ckb_fall0 - ck_rise0) * 1e12
  echo "delay_ckt_ps = $&delay_ckt_ps"
  echo "delay_ckb_ps = $&delay_ckb_ps"
end
echo "i_block_ua = $&i_block_ua"
let errors = failures + errors_m + errors_p
echo "errors = $&errors"

* print the holds only when every input crossed at every change
let complete = (vecmin(hold_found) gt 0) * (failures eq 0)
if complete
  let hold_retime_ps = hold[0] * 1e12
  let hold_l1_ps = hold[1] * 1e12
  let hold_l2_ps = hold[2] * 1e12
  let hold_l3_ps = hold[3] * 1e12
  let hold_min_ps = vecmin(hold) * 1e12
  echo "hold_retime_ps = $&hold_retime_ps"
  echo "hold_l1_ps = $&hold_l1_ps"
  echo "hold_l2_ps = $&hold_l2_ps"
  echo "hold_l3_ps = $&hold_l3_ps"
  echo "hold_min_ps = $&hold_min_ps"
else
  echo "FAIL: a crossing or closing edge is missing or extra, so no hold is printed"
end
.endc

.end
