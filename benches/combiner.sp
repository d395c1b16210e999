Combiner pre-emphasis and swing on txout

* cells
* The models, temperature and vdd come from a corner header placed ahead of this deck.
.include circuits/clkbuf.sp
.include circuits/txpad.sp

.param ui=500p
.param edge=40p
.param edge_fast={40p/0.6}
.param period={16*ui}
.param tck=0.2n
.param far_length=2.04u
.param tfirst={tck+0.7*ui}
.csparam tstart={tfirst}
.csparam unit={ui}

* supplies and bias reference
vsup vdd 0 {vdd}
vlat vddlat 0 {vdd}
vsupdrv vdrv 0 {vdd}
iref vdd ibias dc 100u

* 2 GHz clock through 50 ohm and the lane's clock buffer
vck2g s2g 0 pulse(0 {vdd} {tck-edge_fast/2} {edge_fast} {edge_fast} {ui/2-edge_fast} {ui})
r2g s2g ck2g 50
xbuf2g ck2g ck2g_buf vdd 0 clkbuf

* latch inputs
* Each input is driven by a kit inverter, so it sees a few hundred ohms like a delay-array
* output, and the sources carry inverted data. The inputs change 0.7 UI after a rising clock
* edge, inside the low phase where the delay array moves them in the lane. The post stream
* runs one UI behind the main one.
vsrcm msrc 0 pulse({vdd} 0 {tfirst} {edge} {edge} {8*ui-edge} {period})
vsrcmb mbsrc 0 pulse(0 {vdd} {tfirst} {edge} {edge} {8*ui-edge} {period})
vsrcp psrc 0 pulse({vdd} 0 {tfirst+ui} {edge} {edge} {8*ui-edge} {period})
vsrcpb pbsrc 0 pulse(0 {vdd} {tfirst+ui} {edge} {edge} {8*ui-edge} {period})
xmmp m msrc vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xmmn m msrc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xmmbp mb mbsrc vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xmmbn mb mbsrc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xmpp p psrc vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xmpn p psrc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xmpbp pb pbsrc vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2
xmpbn pb pbsrc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* thermometer code
* Every post line starts low, and the code loop raises one more before each run.
vpost0 post0 0 0
vpost1 post1 0 0
vpost2 post2 0 0
vpost3 post3 0 0
vpost4 post4 0 0
vpost5 post5 0 0
vpost6 post6 0 0
vpost7 post7 0 0
vpost8 post8 0 0
vpost9 post9 0 0
vpost10 post10 0 0
vpost11 post11 0 0

xdut m mb p pb ck2g_buf post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias outp outn vddlat vdd 0 txout

* lane wires
xcw_ck2g ck2g_buf 0 cparasitic c=10f
xcw_outp outp 0 cparasitic c=20f
xcw_outn outn 0 cparasitic c=20f

* near-end pads and far-end termination
* The far end and its copies take mm_ok=0, because each copy would otherwise draw its own rppd
* mismatch in a sample and the sized leg could miss 50 ohm by more than 1 %. With mm_ok=0 the kit
* shifts every far-end rppd alike, and the sizing takes that out.
xpadp outp vdd 0 txpad
xpadn outn vdd 0 txpad
xrfarp outp farcm 0 rppd w=12u l={far_length} b=0 mm_ok=0
xrfarn outn farcm 0 rppd w=12u l={far_length} b=0 mm_ok=0
xcfar farcm 0 cap_cmim w=40u l=40u mm_ok=0

* copies of a far-end leg at 2 mA, two for sizing and one at the sized length
ifarshort 0 farshort dc 2m
xfarshort farshort 0 0 rppd w=12u l=2.04u b=0 mm_ok=0
ifarlong 0 farlong dc 2m
xfarlong farlong 0 0 rppd w=12u l=4.08u b=0 mm_ok=0
ifarleg 0 farleg dc 2m
xfarleg farleg 0 0 rppd w=12u l={far_length} b=0 mm_ok=0

* operating point start
* Without a start near the bias point, the ideal reference current drives ibias far out on the first
* Newton step, and gmin stepping can then take minutes.
.nodeset v(ibias)=0.75 v(outp)={vdd-0.2} v(outn)={vdd-0.2}

.control
let pe = vector(13)
let code = 0
let post = 0
* Tie every node to ground through 1 Tohm, because the dynamic nodes of the
* E-TSPC latches float at DC and the operating point can fail without it.
option rshunt=1e12
* Go straight to gmin stepping. Direct Newton iteration diverges on txout, so every operating
* point ended in gmin stepping anyway, after 100 wasted iterations.
option noopiter
* reset clears both. noopiter is set again after it and rshunt is not, because 1 Gohm set
* again after reset moved the swing at tt from 402.3 to 397.6 mVppd.

* size the far-end legs
* The far end stands for a receiver on another die, so its legs are held at 50 ohm at every
* corner. An rppd reads its heads plus a part proportional to its length, so one operating
* point of two copies of a leg gives the length for 50 ohm.
op
let level = v(vdd)
set post_level = "$&level"
let short_ohms = v(farshort) / 2e-3
let long_ohms = v(farlong) / 2e-3
let ohms_per_metre = (long_ohms - short_ohms) / 2.04e-6
let leg_length = 2.04e-6 + (50 - short_ohms) / ohms_per_metre
alterparam far_length = $&leg_length
reset
* save after reset, which clears the list
save v(outp) v(outn) v(farleg) v(m) v(mb) v(ck2g_buf)

* go straight to gmin stepping at every code
option noopiter

* set the stop time of code 0
* Code 0 runs to the latest sample that its crossing check allows. Later codes stop 0.1 ns after
* the last sample, which the code 0 crossings place.
let stop = tstart + 16.5*unit + 100e-12
set stop_time = "$&stop"

* run codes 0 to 12
* Each code raises one post line with alter rather than alterparam, because a reset would
* parse the extracted txout again, about 3 s at every code.
while code le 12
  if code gt 0
    let post = code - 1
    alter vpost$&post dc = $post_level
  end
  tran 20p $stop_time
  let vd = v(outp) - v(outn)

  * read the sized leg at the first operating point
  if code eq 0
    let leg_ohms = v(farleg)[0] / 2e-3
    if abs(leg_ohms - 50) gt 0.5
      echo "error: the far-end leg reads $&leg_ohms ohm after sizing"
      quit 1
    end
    echo "far_leg_ohms = $&leg_ohms"
  end

  * take bit centres from the code 0 crossings
  * Later codes sample at the same instants, because post weight moves their crossings early.
  if code eq 0
    let tcr = -1e30
    let tcf = -1e30
    meas tran tcr when vd=0 rise=1 > /dev/null
    meas tran tcf when vd=0 fall=1 > /dev/null
    let tfall = tstart + 8*unit
    let bad = (tcr lt tstart) + (tcr gt tstart + unit) + (tcf lt tfall) + (tcf gt tfall + unit)
    if bad gt 0
      echo "error: no output crossing within one UI of the data edges at code 0"
      quit 1
    end
    set tcr0 = "$&tcr"
    set tcf0 = "$&tcf"

    * time the data from its crossing at the resync inputs to the opening edge that takes it
    let din = v(m) - v(mb)
    let vmid = $post_level / 2
    let tdata = -1e30
    let topen = -1e30
    meas tran tdata when din=0 rise=1 > /dev/null
    meas tran topen when v(ck2g_buf)=vmid rise=1 from=$&tdata > /dev/null
    if (tdata lt 0) + (topen lt 0) gt 0
      echo "error: the data's crossing or the opening edge after it is missing"
      quit 1
    end
    let data_lead_ps = (topen - tdata) * 1e12
    echo "data_lead_ps = $&data_lead_ps"
    let stop = tcf + 7.5*unit + 100e-12
    set stop_time = "$&stop"
  end

  * sample the first and the eighth bit of each run
  let v1r = -1e30
  let v8r = -1e30
  let v1f = -1e30
  let v8f = -1e30
  let tsample = $tcr0 + 0.5*unit
  meas tran v1r find vd at=$&tsample > /dev/null
  let tsample = $tcr0 + 7.5*unit
  meas tran v8r find vd at=$&tsample > /dev/null
  let tsample = $tcf0 + 0.5*unit
  meas tran v1f find vd at=$&tsample > /dev/null
  let tsample = $tcf0 + 7.5*unit
  meas tran v8f find vd at=$&tsample > /dev/null
  let bad = (v1r lt -1e29) + (v8r lt -1e29) + (v1f lt -1e29) + (v8f lt -1e29)
  if bad gt 0
    echo "error: a bit level measure failed at code $&code"
    quit 1
  end
  let bad = (v1r le 0) + (v8r le 0) + (v1f ge 0) + (v8f ge 0)
  if bad gt 0
    echo "error: a bit level has the wrong sign at code $&code"
    quit 1
  end
  let const.pe[code] = 10*log10(v1r/v8r) + 10*log10(v1f/v8f)

  * take the swing at code 0
  if code eq 0
    let swing = 1000*(v8r - v8f)
    set swing0 = "$&swing"
  end

  let pecode = const.pe[code]
  echo "code $&code: pre-emphasis $&pecode dB, levels $&v1r $&v8r $&v1f $&v8f V"
  let code = code + 1
end

* report
let steps = pe[1,12] - pe[0,11]
let pe_max_db = pe[12]
let pe_step_max_db = vecmax(steps)
let pe_step_min_db = vecmin(steps)
let swing_mvppd = $swing0
echo "pe_max_db = $&pe_max_db"
echo "pe_step_max_db = $&pe_step_max_db"
echo "pe_step_min_db = $&pe_step_min_db"
echo "swing_mvppd = $&swing_mvppd"
.endc

.end
