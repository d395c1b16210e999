# Resync distortion attempt 1: twin cores on the pair's inputs

Each resync cell lost its inverter, and its second core took the partner's input and drove the partner's output. Every output (dm, dmb, dp and dpb) was then driven by two cores on the same input, one in each cell of its pair, so that the independent mismatch of the cores is averaged. The cores keep their devices, so the area and the clock load of txout did not change, while each input drives the gates of two cores instead of one core and an inverter.

Before it was drawn, the cells of a resync run at slow (`signoff sim -j 4 signoff/raistep.toml resync --corner slow` on bf8c5b3) were copied and rerun with ngspice with one change at a time. A 20 mV source in series with one gate at a time (a threshold shift, in copies only) moved the pair's distortion in the nominal run by 1.24 ps for the clock device of the input stage (xmn3), 0.81 ps for the output PMOS (xmp4), 0.78 ps for the clock device of the output stack (xmn7), 0.48 ps for the stack's input device (xmn6), 0.43 ps for the input device (xmn2) and 0.04 ps for the precharge device. A channel 4 nm longer moved it by 0.63 ps for xmp4 and by 0.1 ps or less for the others. With the kit's mismatch coefficients, xmn3, xmn7 and the channel length of xmp4 give the largest parts, each about 0.3 ps in one latch. Tying each qb core to the partner's output while it kept its inverter read 1.55 ps in the nominal run and 6.8 ps on the setup side of the window, because the qb core waits for the inverter, so the inverter was dropped.

| Item | Record |
|---|---|
| Tree | 29f3298, built with `make extract` |
| Bench | `signoff sim -j 4 signoff/raistep.toml resync --corner slow --out build/work/dcd1_slow` |
| Corners and samples | slow with ten mismatch samples at 2 Gb/s and the nominal run at 2.5 Gb/s that the command adds. No sample failed. |
| Partial | Yes: slow only, because slow missed the row. |
| Best figure | 1.69 ps at slow (sample 1, main), three samples above 1 ps. |
| Run time | 7 min 11 s wall, 25.9 CPU-minutes |
| Layout | `signoff run signoff/txout.toml --only drc,lvs` passed. |

| Corner | dcd_ps | spread_ps | offset_ps | skew_ps | window_setup_ps | window_hold_ps | hold_min_ps | errors |
|---|---|---|---|---|---|---|---|---|
| slow, worst of ten | 1.69 | 0.87 | 1.85 | 15.52 | 0.42 | 0.62 | 69.0 | 0 |
| slow, 2.5 Gb/s, nominal | 1.59 | 0.85 | 1.89 | 12.80 | 4.32 | 1.06 | 71.6 | 0 |

The same command on bf8c5b3 read 1.64 ps (three samples above 1 ps), 0.82, 2.28, 5.53, 0.19, 0.75 and 63.1 ps with no errors, and 1.48 ps on the setup side at 2.5 Gb/s.

Every main figure of the ten samples was negative (mean -0.84 ps), while the post figures centred near -0.16 ps, so the spread over the samples narrowed but the main pair gained an offset. The inputs, loaded by two cores each, arrived later, and the setup side of the window at 2.5 Gb/s read 4.32 ps against 2 ps. The single-ended skew rose from 5.5 ps to 15.5 ps, because the falling outputs, now pulled by two stacks, came 12 ps earlier while the rising ones moved by about 4 ps (sample 7 on both trees). The design was not kept. Attempts 2 and 3 build on it, and 3b16ffc takes all three back to the resync latches of bf8c5b3.
