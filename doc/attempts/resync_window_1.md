# Resync window attempt 1: sizing trials on the extracted netlists

Device widths were changed in copies of the cells of a resync bench run, and the copied deck was run again with the x nodes of the resync latches and of L1 saved. Each trial tried one way of making the resync latches' outputs independent of when m, mb, p and pb arrive at ss. None of the trials was kept as it stood, and the design of attempt 2 combines three of them.

| Item | Record |
|---|---|
| Tree | Uncommitted, based on f0177c9. Only copies of build/work/.../cells.spice (the merged extractions of txout and the delay array) were edited, and none of the edits was committed. |
| Bench | The run folders of `signoff sim signoff/raistep.toml resync --corner slow --samples 0 --at ui=400p --at window=20p`, `--corner slow --samples 0` and `--corner fast --samples 0`, copied, edited and run with ngspice, then measured with benches/resync_post.py. |
| Corners and samples | slow at 2.5 Gb/s with a 20 ps step for every trial, slow and fast at 2 Gb/s for the trials named so below. Nominal only, no mismatch samples, and tt, sf and fs were not run. |
| Partial | Yes: two of the five corners at 2 Gb/s, and no samples. |
| Best figure | 0.72 ps on the setup side and 0.56 ps on the hold side at slow at 2.5 Gb/s (trial 13). |

## What was changed

In the table, the stacks are the two series NMOS of an output stage (xmn6 and xmn7, xmn8 and xmn9), 2.1 um in etspc_latch. The inverter is the latch's own inverter to db, 1/0.5 um in etspc_latch. The precharge devices are xmp2 and xmp3 of the resync latch, 3 um in etspc_resync.

| Trial | Change | Run |
|---|---|---|
| 0 | none | slow, 2.5 Gb/s |
| 1 | L1 and L3 stacks 3 um | slow, 2.5 Gb/s |
| 2 | L1 and L3 stacks 3.5 um | slow, 2.5 Gb/s |
| 3 | L1 and L3 stacks 4 um | slow, 2.5 Gb/s |
| 4 | every delay-array latch with 2.5 um stacks | slow, 2.5 Gb/s |
| 5 | every delay-array latch with a 2/1 um inverter | slow, 2.5 Gb/s |
| 6 | every delay-array latch with a 3/1.5 um inverter | slow, 2.5 Gb/s |
| 7 | trial 5 with L1 and L3 stacks 2.5 um | slow, 2.5 Gb/s |
| 8 | L1 and L3 stacks 2.4 um and inverters 2/1 um | slow, 2.5 Gb/s |
| 9 | trial 8 with precharge devices of 4.5 um | slow, 2.5 Gb/s |
| 10 | trial 9 with inverters 3/1.5 um | slow, 2.5 Gb/s |
| 11 | trial 1 with precharge devices of 4.5 um | slow, 2.5 Gb/s |
| 12 | L1 and L3 stacks 3 um on the q core and 4 um on the qb core, inverters 2/1 um | slow, 2.5 Gb/s |
| 13 | trial 12 with precharge devices of 4.5 um | slow, 2.5 Gb/s |
| 14 | trial 13 with 2.7 um stacks on the q core | slow, 2.5 Gb/s |
| 15 | each resync latch on the other input of its pair, its stream taken from qb, resync inverter 2/1 um | slow, 2.5 Gb/s |

## Figures

| Trial | window_setup_ps | window_hold_ps | spread_ps | dcd_ps | offset_ps | hold_min_ps |
|---|---|---|---|---|---|---|
| 0 | 6.91 | 5.09 | 3.45 | 0.28 | 1.34 | 63.4 |
| 1 | 4.12 | 1.01 | 1.40 | 0.89 | 1.26 | 66.0 |
| 2 | 2.73 | 0.52 | 0.92 | 0.57 | 0.88 | 59.2 |
| 3 | 1.88 | 0.37 | 0.71 | 0.44 | 0.72 | 54.8 |
| 4 | 6.34 | 3.18 | 2.44 | 2.62 | 3.02 | 66.2 |
| 5 | 6.93 | 5.88 | 1.55 | 9.55 | 10.79 | 63.4 |
| 6 | 7.57 | 6.27 | 4.75 | 13.37 | 17.27 | 60.7 |
| 7 | 5.44 | 2.47 | 1.10 | 3.38 | 4.13 | 71.7 |
| 8 | 5.40 | 2.38 | 1.10 | 3.08 | 3.55 | 69.6 |
| 9 | 3.43 | 0.69 | 1.03 | 1.00 | 1.50 | 70.0 |
| 10 | 3.59 | 0.74 | 1.03 | 1.13 | 1.56 | 69.5 |
| 11 | 2.19 | 0.40 | 0.88 | 0.34 | 0.67 | 67.3 |
| 12 | 2.21 | 0.55 | 0.83 | 0.75 | 1.22 | 67.9 |
| 13 | 0.72 | 0.56 | 0.83 | 0.29 | 0.75 | 69.1 |
| 14 | 1.64 | 0.58 | 0.96 | 0.48 | 1.00 | 72.8 |
| 15 | 17.48 | 10.54 | 6.77 | 2.83 | 5.04 | 63.8 |

The trials that also ran at 2 Gb/s:

| Trial | Corner | window_setup_ps | window_hold_ps | hold_min_ps | hold_l2_ps |
|---|---|---|---|---|---|
| 0 | slow | 2.32 | 0.74 | 71.0 | 71.0 |
| 0 | fast | 0.49 | 0.37 | 37.6 | 37.6 |
| 1 | fast | 0.52 | 0.37 | 34.7 | 34.7 |
| 3 | fast | 0.51 | 0.37 | 28.8 | 28.8 |
| 13 | slow | 0.14 | 0.80 | 69.0 | 69.0 |
| 13 | fast | 0.55 | 0.35 | 36.0 | 36.0 |
| 14 | fast | 0.55 | 0.34 | 38.2 | 39.5 |

## What the trials showed

A falling output of L1 or L3 is one clocked NMOS stack, and at ss it trailed the rising output (one 6 um PMOS) by up to 50 ps at 2.5 Gb/s. A resync latch whose input falls precharges x only once the input is below about 0.35 V, and in trial 0 x stood at 0.21 V at the opening edge. The output that falls with it then followed any later arrival. Wider stacks in L1 and L3 moved the falling edges early (trials 1 to 3), but L2 holds by m's falling clock-to-output delay at ff, which fell to 28.8 ps with 4 um stacks, below the 30 ps of delay_array_hold. The same stacks in L0, L2 and L4 as well (trial 4) unbalanced the main and post streams.

mb and pb come from the qb core of L1 and L3, which sees its input through the latch's inverter. At 2.5 Gb/s xb was still rising when L1 opened, so mb fell about 20 ps after m did. A 2/1 um inverter put mb's falling edge 37 ps earlier (trial 5), but alone it left m as the late edge, so the duty-cycle distortion grew. Only the qb core has no hold to keep, so it can take wider stacks than the q core (trial 12).

Wider precharge devices in the resync latches helped once the input fell early enough (trials 11 and 13), and less with 2.4 um stacks (trial 9). Taking the streams from the qb cores of the resync latches (trial 15) made both edges wait for the resync latch's own inverter, and was worse than any other trial.

To locate the plateau, the resync clock was also moved later by an ideal delay in a copy of the deck, on the cells of trial 0. With 20 ps the setup side read 5.10 ps, with 40 ps 2.07 ps, and at fast 15 ps raised the hold side from 0.37 ps to 0.94 ps. Trial 8 with the clock 20 ps later read 2.39 ps. A clock delay in txout large enough for the row would therefore have taken most of the hold side at fast, and it was not pursued.
