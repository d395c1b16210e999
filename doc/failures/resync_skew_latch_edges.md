# Resync skew from the two edges of an E-TSPC latch

dm and dmb came straight from the q of two resync latches on complementary inputs, so every transition paired a rising q with a falling one. A rising q passes the NMOS stage that discharges x and then the 6 um PMOS, while a falling q is one clocked NMOS stack, so the skew followed the NMOS-to-PMOS ratio. The table splits the delays from the vdd/2 crossing of ck at the latches, on the nominal extraction of a3d74e4 (trial runs of the resync testbench with x saved).

| Corner | ck to x falling (ps) | x to q rising (ps) | ck to q falling (ps) | skew_ps |
|---|---|---|---|---|
| tt | 30.7 | 25.0 | 51.5 | 4.2 |
| sf | 35.7 | 25.8 | 62.0 | 1.0 |
| fs | 34.7 | 30.0 | 57.0 | 7.8 |

Mismatch between the two latches of a pair added up to 3 ps, so the worst of ten samples reached 9.88 ps at fs in the clean-clone run of db36b6f. The delay array's own skew (up to 19 ps) did not pass through while its outputs settled well before the resync edge; attempt 3 below shows what happens when they settle late. With mismatch on the delay array, retiming latch and clock buffer alone, six samples at slow moved the resync skew by no more than 0.2 ps.

## Attempt 1: cross-coupled inverters on the latch outputs

Weak cross-coupled inverters between dm and dmb and between dp and dpb were added to the extracted netlist of a3d74e4 (nominal runs, 1 um PMOS and 0.5 um NMOS, then twice that). Each keeper fights the latch that drives against it: its PMOS holds a falling q against the 2.4 um stack, its NMOS a rising q against the 6 um PMOS. The falling edge lost far more, most at sf where the NMOS is slow and the PMOS fast, so the keeper widened the spread between the cross corners instead of closing it.

| Keeper | tt (ps) | sf (ps) | fs (ps) |
|---|---|---|---|
| none | 4.2 | 1.0 | 7.8 |
| 1 um / 0.5 um | 3.5 | 12.3 | 1.3 |
| 2 um / 1 um | 10.5 | 20.4 | 7.5 |

No mismatch samples were run, because the nominal skew already exceeded 5 ps at sf.

## Attempt 2: an output inverter after each latch

Each output is now the inverted q of its complement's latch (dm from the latch on mb). A rising output is then the latch's NMOS stack followed by the inverter's PMOS, and a falling output the latch's NMOS and PMOS stages followed by the inverter's NMOS, so both edges contain one PMOS edge and the NMOS-to-PMOS ratio moves them alike. The inverter's size sets how much of the latch's drift it cancels and its ratio sets the balance at tt. Trial runs with inverters added to the extracted netlist of a3d74e4 (nominal, PMOS / NMOS width):

| Inverter | tt (ps) | sf (ps) | fs (ps) |
|---|---|---|---|
| 3 um / 1.5 um | 10.4 | 17.8 | 8.1 |
| 4 um / 2 um | 7.3 | 12.0 | 5.9 |
| 6 um / 3 um | 3.3 | 4.8 | 3.1 |
| 8 um / 4 um | 1.5 | 1.5 | 1.5 |
| 7 um / 4 um | 0.6 | 0.9 | 1.4 |

Drawn at 7 um / 4 um, every corner rose about 3.4 ps early (tt 3.49 ps, slow 4.34 ps, sf 4.35 ps on the extraction), because the drawn latch output carries more wire than the trial netlist. Narrowing the PMOS in that extraction gave 1.57 ps at 6 um, 0.44 ps at 5.5 um and 1.60 ps at 5 um at tt, and 5.5 um was drawn.

Two further trials on the drawn block did not help. A 1 um / 0.5 um cross-coupled pair on the inverter outputs cut the mismatch part by about a tenth and moved the nominal slow skew to 4.85 ps. Driving each output from two half inverters, one on q of the complement's latch and one on qb of its own, put 6.81 ps at tt, because the qb core (fed through the small db inverter) switches later than the q core.

With mismatch on one group of devices at a time (six samples at slow), the latches moved the skew by up to 1.3 ps, the inverters by up to 0.8 ps and everything before the latches by 0.2 ps.

### Result of attempt 2

Figures from `signoff sim -j 3 signoff/raistep.toml resync --samples 10` on 73844b0, extracted txout, with the delay array still a schematic with estimated wire loads. Every corner met 5 ps with ten samples, but only before the delay array was drawn.

| Corner | Worst of ten samples (ps) | Delay array, worst of ten (ps) |
|---|---|---|
| tt | 3.23 | 11.82 |
| slow | 4.70 | 11.29 |
| fast | 2.35 | 8.42 |
| sf | 4.43 | 18.90 |
| fs | 3.65 | 17.08 |

## Attempt 3: a weak pull-down on each latch output

The inverters left the combiner bench's operating point at zero difference (doc/failures/txout_inverters_operating_point.md), so a955caf added a minimum NMOS pull-down on each q, gated by the other latch's q, and widened the inverter PMOS to 6 um. With the drawn delay array merged in (the retiming latch inside it, extracted, and 5 fF routes to txout), ten samples at every corner gave 5.80, 7.80, 4.34, 6.10 and 6.71 ps at tt, slow, fast, sf and fs (`signoff sim -j 3 signoff/raistep.toml resync --samples 10` on the merge of a955caf with f13cd25; fast had 8 and fs 9 samples, because the operating point failed in the others). The nominal runs read 3.16, 4.92, 2.23, 3.10 and 3.99 ps.

The drawn delay array moved the data later against the resync edge. At slow its outputs cross 113 ps (rising) and 132 ps (falling) after ck falls, so they settle 118 ps before the edge that samples them. A falling d precharges x through the 3 um PMOS, which had not finished, so q fell late and the output that rises came late in every sample. Moving the resync clock alone in a copy of the nominal slow deck showed how steep this is: the skew read 1.6 ps with the clock 60 ps later and 27 ps with it 60 ps earlier.

## Attempt 4: a wider precharge device

The precharge PMOS of each resync latch (both cores) went from 3 um to 5 um in two fingers. In nominal runs with the devices widened in the extraction of attempt 3, the largest skew at each corner lay between 0.88 ps (tt) and 1.29 ps (slow), while 6 um overshot to the other sign, up to 2.63 ps at sf. Drawn and extracted, ten samples gave at worst 3.86 ps at tt, 5.61 ps at slow, 2.44 ps at fast and 4.31 ps at sf (`signoff sim -j 3 signoff/raistep.toml resync --samples 10` on a955caf merged with f13cd25 and the wider precharge, a tree that was not committed; tt and fast had 8 and 7 samples, because the operating point failed in the others, sf 9 and fs none, as the run was stopped).

The output inverters were then dropped, with their pull-downs. A q of an E-TSPC latch floats high while ck is low whenever d falls in that half period, and the inverter turns its droop into the predriver's input. The driver characterisation at tt (`tests/test_characterise.py`, schematics) read a 20-80 % step of 80.3 ps with the inverters against 74.2 ps without them, 79.7 ps with inverters 1.5 times wider, and without the pull-downs its edge did not settle within 600 ps. The pull-downs also form a cross-coupled pair with no other DC path, and the resync bench's operating point failed in five of 37 samples.

## Attempt 5: the wider precharge alone

Without the inverters, the wider x node of the 5 um device slowed the rising q, which already came late, so the skew grew although the setup got better. Ten samples read at worst 6.76 ps at tt and 8.25 ps at slow, four samples at fast 4.10 ps, and the nominal run at fs 7.98 ps (`signoff sim -j 6 signoff/raistep.toml resync --samples 10` and `--corner fs --samples 0` on the tree of this note, with txout's latches widened, a tree that was not committed; the run was stopped after the fourth fast sample, and no run at sf is recorded). That is worse than the lane without any change, which read 5.67, 6.36, 3.36, 5.76 and 8.62 ps at tt, slow, fast, sf and fs in the clean-clone CI run of f13cd25, so the 3 um latch was kept.

## Where it stands

The shipped txout is the one before these attempts: the resync latches' q drive the predrivers directly, with 3 um precharge devices. The project row resync_skew (5 ps, ten samples at every corner) stays in signoff/pending, and the locked 20 ps row holds. Each attempt is kept as a record of its own (Resync skew attempts 1 to 5), with the change, the tree it ran on, the corners and samples as run, whether it was partial and its best figure, and the row's out_of_reach names those records. Only attempt 2 met 5 ps at every corner, and it ran before the delay array was drawn. Attempt 1 ran nominal trials at three corners, and attempts 3 to 5 are partial: attempt 3 lost samples at fast and fs, attempt 4 ran on an uncommitted tree without fs, and attempt 5 ran on an uncommitted tree without sf and with four samples at fast.

Every attempt that balanced the two edges of a single-phase latch added a stage or a load that the driver or the operating point paid for. With the drawn delay array the lowest figure came from attempt 4 (5.61 ps at slow, fs not run), whose output inverters were dropped for the step and the operating point, so an output stage with a static q (a keeper on the floating level, or a latch type whose output is driven in both clock phases) is the next thing to try.
