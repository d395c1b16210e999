# Resync window attempt 2: launch latches with two output stacks, wider resync precharge

L1 and L3 of the delay array became their own cell, etspc_launch. Each output stage pulls down through two stacks in parallel, 2 x 1.5 um on the q core and 2 x 2 um on the qb core, and the latch's inverter is 2/1 um. The precharge devices of the four resync latches went from 3 um to 4.5 um in two fingers. This is trial 13 of attempt 1, drawn. It met every window figure, but it was not kept, because its wider precharge devices failed the driver characterisation test at tt (see the last section).

The falling launch edge had to come earlier at ss without making m fall sooner at ff, where L2 holds by m's falling clock-to-output delay. The qb core feeds a resync latch alone, so it takes the wider stacks, and the larger inverter precharges its xb node before the latch opens. The wider precharge devices let a resync latch's x node rise sooner once its input has fallen. The second stack continues the output strip of each side beyond q, so the latch cells of the delay array are 12.7 um wide instead of 11.9 um, and etspc_latch keeps its devices.

| Item | Record |
|---|---|
| Tree | 88c26c2, built with `make extract` |
| Bench | `signoff sim signoff/raistep.toml resync --corner C --samples 0` for the five corners, `--corner slow --samples 0 --at ui=400p --at window=20p`, and `signoff sim -j 3 signoff/raistep.toml resync --corner C` for the samples |
| Corners and samples | tt, slow, fast, sf and fs at 2 Gb/s and slow at 2.5 Gb/s, nominal. Ten mismatch samples at slow, sf and fs at 2 Gb/s. The samples at fast were stopped before the first one finished, to free the cores for the samples of f0177c9, and tt and 2.5 Gb/s had none. |
| Partial | Yes: no resync samples at tt, fast or at 2.5 Gb/s. |
| Best figure | Every window figure at 1.00 ps or less. The largest is window_setup_ps at slow at 2.5 Gb/s. |

## Resync bench

| Run | window_setup_ps | window_hold_ps | spread_ps | dcd_ps | offset_ps | hold_min_ps | errors | skew_ps |
|---|---|---|---|---|---|---|---|---|
| tt, 2 Gb/s | 0.50 | 0.45 | 0.78 | 0.19 | 0.23 | 51.8 | 0 | 4.22 |
| slow, 2 Gb/s | 0.15 | 0.80 | 0.64 | 0.17 | 0.47 | 73.2 | 0 | 4.60 |
| fast, 2 Gb/s | 0.55 | 0.36 | 0.67 | 0.18 | 0.15 | 37.8 | 0 | 2.29 |
| sf, 2 Gb/s | 0.35 | 0.37 | 1.03 | 0.23 | 0.18 | 54.2 | 0 | 2.19 |
| fs, 2 Gb/s | 0.25 | 0.45 | 0.96 | 0.17 | 0.25 | 56.7 | 0 | 7.28 |
| slow, 2.5 Gb/s, 20 ps | 1.00 | 0.55 | 0.91 | 0.32 | 0.81 | 72.1 | 0 | 3.99 |

The same bench on f0177c9, before the change, read the following. sf and fs were not run on that tree.

| Run | window_setup_ps | window_hold_ps | spread_ps | dcd_ps | offset_ps | hold_min_ps | errors | skew_ps |
|---|---|---|---|---|---|---|---|---|
| tt, 2 Gb/s | 0.47 | 0.35 | 0.77 | 0.20 | 0.22 | 51.9 | 0 | 4.02 |
| slow, 2 Gb/s | 2.32 | 0.74 | 0.64 | 0.62 | 0.99 | 71.0 | 0 | 3.36 |
| fast, 2 Gb/s | 0.49 | 0.37 | 0.68 | 0.12 | 0.08 | 37.6 | 0 | 2.23 |
| slow, 2.5 Gb/s, 20 ps | 6.91 | 5.09 | 3.45 | 0.28 | 1.34 | 63.4 | 0 | 24.19 |

The single-ended skew at the delay array's outputs changed sign and grew, from 20.5 ps to 35.6 ps at slow and from 13.3 ps to 25.8 ps at tt at 2 Gb/s, because the falling outputs now come first. The differential figures at the resync outputs did not follow it.

## Mismatch samples

Ten fixed-seed samples of the resync bench ran at slow, sf and fs at 2 Gb/s on 88c26c2, and the same ten at slow on f0177c9. The table gives the worst sample of each figure.

| Tree | window_setup_ps | window_hold_ps | spread_ps | dcd_ps | offset_ps | hold_min_ps | errors | skew_ps |
|---|---|---|---|---|---|---|---|---|
| 88c26c2, slow | 0.21 | 0.90 | 0.93 | 1.31 | 1.75 | 71.0 | 0 | 8.24 |
| 88c26c2, sf | 0.43 | 0.49 | 1.08 | 1.35 | 1.89 | 52.7 | 0 | 4.34 |
| 88c26c2, fs | 0.35 | 0.53 | 1.02 | 1.23 | 1.60 | 55.2 | 0 | 10.15 |
| f0177c9, slow | 3.23 | 0.84 | 0.84 | 2.23 | 3.92 | 69.4 | 0 | 6.34 |

The window holds in every sample, but dcd_ps exceeds 1 ps in two samples of ten at slow (1.31 ps and 1.06 ps), four at sf and one at fs. At slow eight of the same ten samples were above it before the change. The distortion comes from the mismatch between the two resync latches of a pair, which moves each single-ended edge by up to about 3 ps.

## Other benches and LVS

| Check | Command | Result |
|---|---|---|
| LVS of the delay array | `signoff run signoff/delay_array.toml --only lvs` | pass, 90 devices |
| LVS of txout | `signoff run signoff/txout.toml --only lvs` | pass, 511 devices |
| Delay array alone, fast | `signoff sim -j 1 signoff/delay_array.toml delay_array --corner fast` | hold_min_ps 36.16 to 38.92 ps over ten samples (nominal 37.59 ps) |
| Delay array bench, ten samples | `signoff sim -j 1 signoff/raistep.toml delay_array --corner C` | hold_min_ps 36.16 to 38.92 ps at fast, 50.80 to 53.20 ps at tt, 70.51 to 74.12 ps at slow, 52.47 to 55.20 ps at sf, 54.65 to 57.66 ps at fs |
| Combiner, slow | `signoff sim signoff/raistep.toml combiner --corner slow --samples 0` | swing 422.5 mVppd, pe_max_db 11.83 dB, pe_step_max_db 1.833 dB, pe_step_min_db 0.541 dB |
| txout wiring, slow | `signoff sim signoff/txout.toml wiring --corner slow` | density_fraction 0.5882, vss_difference_mv 0.2823, vdd_drop_mv 5.405 |
| Serializer, fast and slow | `signoff sim signoff/raistep.toml serializer --corner C --samples 0` | errors 0, setup_min_ps 348.9 and 324.8, hold_min_ps 36.57 and 72.34 |

The lane ran with the model characterised from the same tree.

| Lane | Command | bits | errors | eye_height_mv | eye_width_ui | dj_ui | model_dj_error_pct | post_code |
|---|---|---|---|---|---|---|---|---|
| 2 Gb/s, slow | `signoff sim signoff/raistep.toml lane --corner slow` | 152 | 0 | 90.88 | 0.882 | 0.118 | 14.66 | 8 |
| 2.5 Gb/s, slow | `signoff sim signoff/raistep.toml lane_2g5 --corner slow` | 153 | 0 | 70.21 | 0.882 | 0.118 | 8.64 | 11 |

The delay array is 31.05 um by 47.02 um as drawn (1,460 um² as signoff measures it, against 1,423 um² before), and its extraction merges 124 fingers into 82 devices.

## Driver characterisation

`python3 -m pytest tests/test_characterise.py -k typical` failed on 88c26c2 with "the level before the edge at 6.196643e-09 s has not settled", and passed on f0177c9. The characterisation's step deck drives txout (schematics, tt) from two delay arrays, and it requires the differential output current to stay within 0.5 % of the step before each edge. The largest deviation lies about 260 ps before the crossing, when the delay array launches the edge and the resync latches are still closed. This points at the latch whose input falls, which precharges its x node while closed, and x couples into its floating q. Rerunning the step deck of that test with one change at a time read the following.

| Step deck variant | Voltage, worst edge | Current, worst edge |
|---|---|---|
| 88c26c2 | 0.45 % | 0.65 % |
| precharge devices 4 um in two fingers | 0.42 % | 0.61 % |
| precharge devices 3.5 um in two fingers | 0.38 % | 0.54 % |
| precharge devices 3 um in two fingers | 0.34 % | 0.46 % |
| precharge devices 3 um, one finger, as on f0177c9 | 0.32 % | 0.43 % |
| qb-core stacks of etspc_launch at 2 x 1.5 um | 0.42 % | 0.59 % |
| inverter of etspc_launch at 1/0.5 um | 0.45 % | 0.65 % |

The delay array alone passed the test, and so did the wider precharge devices with the delay array of f0177c9, so the two together took the faster x edge over the limit.
