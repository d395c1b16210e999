# Resync window attempt 3: launch latches alone, with wider q-core stacks

The resync latches went back to their 3 um precharge devices of f0177c9, so that the driver characterisation's step settles as before (see attempt 2). To make up the setup that the precharge devices had given, the q-core stacks of etspc_launch went from 2 x 1.5 um to 2 x 1.75 um. The qb core keeps two stacks of 2 um and the inverter stays at 2/1 um. This design was kept.

The wider q-core stacks bring m and p down sooner at ss and at ff alike, so L2's hold at fast, which is m's falling clock-to-output delay, drops from 38.7 ps to 33.7 ps in the nominal run. A trial on the extraction of attempt 2, with the precharge devices at 3 um in two fingers, read window_setup_ps 2.98 ps at slow at 2.5 Gb/s with the 2 x 1.5 um stacks and 1.09 ps with 2 x 1.75 um.

| Item | Record |
|---|---|
| Tree | 0a655eb, built with `make extract`. 40048e2 only removes an unused layout option, and its extractions are the same files. |
| Bench | `signoff sim signoff/raistep.toml resync --corner C --samples 0` for the five corners, and `--corner slow --samples 0 --at ui=400p --at window=20p` |
| Corners and samples | tt, slow, fast, sf and fs at 2 Gb/s and slow at 2.5 Gb/s, nominal. Ten mismatch samples at slow and fast at 2 Gb/s (`signoff sim -j 3 signoff/raistep.toml resync --corner C`). |
| Partial | Yes: no resync samples at tt, sf, fs or at 2.5 Gb/s. |
| Best figure | Every window figure at 1.48 ps or less. The largest is window_setup_ps at slow at 2.5 Gb/s. |

## Resync bench

| Run | window_setup_ps | window_hold_ps | spread_ps | dcd_ps | offset_ps | hold_min_ps | errors | skew_ps |
|---|---|---|---|---|---|---|---|---|
| tt, 2 Gb/s | 0.45 | 0.40 | 0.76 | 0.23 | 0.27 | 46.2 | 0 | 3.75 |
| slow, 2 Gb/s | 0.12 | 0.68 | 0.64 | 0.23 | 0.51 | 65.0 | 0 | 3.92 |
| fast, 2 Gb/s | 0.53 | 0.37 | 0.70 | 0.24 | 0.22 | 33.7 | 0 | 1.94 |
| sf, 2 Gb/s | 0.28 | 0.38 | 0.98 | 0.26 | 0.24 | 53.7 | 0 | 2.58 |
| fs, 2 Gb/s | 0.22 | 0.51 | 0.92 | 0.23 | 0.29 | 50.6 | 0 | 6.64 |
| slow, 2.5 Gb/s, 20 ps | 1.48 | 0.50 | 0.77 | 0.49 | 0.91 | 65.5 | 0 | 3.46 |

## Mismatch samples

The worst of ten fixed-seed samples at 2 Gb/s, with the same ten samples of f0177c9 at slow:

| Tree | window_setup_ps | window_hold_ps | spread_ps | dcd_ps | offset_ps | hold_min_ps | errors | skew_ps |
|---|---|---|---|---|---|---|---|---|
| 0a655eb, slow | 0.19 | 0.75 | 0.82 | 1.64 | 2.28 | 63.0 | 0 | 5.53 |
| 0a655eb, fast | 0.55 | 0.38 | 0.75 | 0.98 | 1.27 | 32.5 | 0 | 2.75 |
| f0177c9, slow | 3.23 | 0.84 | 0.84 | 2.23 | 3.92 | 69.4 | 0 | 6.34 |

The window holds in every sample. dcd_ps exceeds 1 ps in three samples of ten at slow (eight before the change), which is the mismatch of the resync latches and is described in the failure note "Resync duty-cycle distortion under mismatch".

txout is the block of f0177c9 again: its extraction is the same file, byte for byte, so its LVS, wiring and combiner figures below are those of the shipped block.

## Other benches and LVS

| Check | Command | Result |
|---|---|---|
| LVS of the delay array | `signoff run signoff/delay_array.toml --only lvs` | pass, 90 devices |
| LVS of txout | `signoff run signoff/txout.toml --only lvs` | pass, 511 devices |
| Delay array alone, fast | `signoff sim -j 3 signoff/delay_array.toml delay_array --corner fast` | hold_min_ps 32.66 to 34.76 ps over ten samples |
| Delay array bench, ten samples | `signoff sim -j 3 signoff/raistep.toml delay_array --corner C` | hold_min_ps 32.66 to 34.76 ps at fast, 44.33 to 46.84 ps at tt, 62.46 to 65.75 ps at slow, 51.96 to 54.14 ps at sf, 48.71 to 51.57 ps at fs |
| Combiner, slow | `signoff sim signoff/raistep.toml combiner --corner slow --samples 0` | swing 421.7 mVppd, pe_max_db 11.86 dB, pe_step_max_db 1.840 dB, pe_step_min_db 0.542 dB |
| txout wiring, slow | `signoff sim signoff/txout.toml wiring --corner slow` | density_fraction 0.5882, vss_difference_mv 0.2823, vdd_drop_mv 5.405 |
| Driver characterisation | `python3 -m pytest tests/test_characterise.py -k typical` | 2 passed; the step deck's worst pre-edge deviation is 0.32 % (voltage) and 0.43 % (current), against 0.5 % |

| Lane | Command | bits | errors | eye_height_mv | eye_width_ui | dj_ui | model_dj_error_pct | post_code |
|---|---|---|---|---|---|---|---|---|
| 2 Gb/s, slow | `signoff sim signoff/raistep.toml lane --corner slow` | 152 | 0 | 90.80 | 0.882 | 0.118 | 14.32 | 8 |
| 2.5 Gb/s, slow | `signoff sim signoff/raistep.toml lane_2g5 --corner slow` | 153 | 0 | 70.24 | 0.882 | 0.118 | 8.41 | 11 |
