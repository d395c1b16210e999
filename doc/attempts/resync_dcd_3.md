# Resync distortion attempt 3: a local clock buffer for the twin cores

The resync latches of attempt 2 (twin cores with 4.5 um precharge devices) took their clock from a two-stage buffer of their own instead of the lane's ck net. The buffer sits below the latch column in a row as tall as a latch, sharing the lowest latch's vss rail, and is fed from vddlat. Its first stage is 18/12 um (PMOS/NMOS, six fingers) and its second 42/28 um (fourteen fingers). The ck pin stays where it was, runs down on Metal4 to the buffer's input, and the buffer's output feeds the foot of the H-tree's Metal4 trunk, so the tree itself is unchanged.

The clock devices of the cores (xmn3 and xmn7 in each core) carry the two largest parts of the distortion's mismatch (attempt 1), and a threshold shift moves their switching by the shift divided by the slope of ck. The lane's clock buffer drives txout's clock net with a 48 ps edge (20 % to 80 %) at slow, and a local buffer that drives only the sixteen clock devices and the tree gives a sharper edge. In copies of attempt 2's cells at slow, with the buffer added to the netlist and no wiring on its output, two buffers near this size (24/13.5 um and 48/27 um, 12/7 um and 40/22 um) put the setup and hold sides of the window at 0.14 ps to 0.26 ps and 1.09 ps to 1.63 ps, while a larger one (16/9 um and 64/36 um) took the hold side to 2.10 ps. Those copies moved sample 10 from -1.16 ps to -0.03 ps, but sample 5 from 1.39 ps to 1.67 ps.

| Item | Record |
|---|---|
| Tree | e3dd20e, built with `make extract` |
| Bench | `signoff sim -j 4 signoff/raistep.toml resync --corner slow --out build/work/dcd3_slow`, then `--corner sf,fs --out build/work/dcd3_sffs` and `--corner tt,fast --out build/work/dcd3_ttfast` |
| Corners and samples | tt, slow, fast, sf and fs with ten mismatch samples each at 2 Gb/s, and the nominal runs at 2.5 Gb/s that the commands add. No sample failed. |
| Partial | No. |
| Best figure | 0.86 ps at slow, the worst corner. This meets the 1 ps row at every corner. |
| Run time | slow 8 min 12 s wall and 29.8 CPU-minutes, sf and fs 17 min 7 s and 63.9 CPU-minutes, tt and fast 15 min 36 s and 56.3 CPU-minutes |
| Layout | `signoff run signoff/txout.toml --only drc,lvs` passed. |

Worst of the ten samples at each corner (dcd_ps is the row's figure):

| Corner | dcd_ps | spread_ps | offset_ps | skew_ps | window_setup_ps | window_hold_ps | hold_min_ps | errors |
|---|---|---|---|---|---|---|---|---|
| tt | 0.81 | 0.86 | 0.59 | 12.15 | 0.54 | 0.69 | 49.8 | 0 |
| slow | 0.86 | 0.87 | 0.92 | 16.05 | 0.35 | 0.78 | 69.9 | 0 |
| fast | 0.51 | 0.76 | 0.50 | 8.95 | 0.93 | 2.32 | 36.4 | 0 |
| sf | 0.76 | 0.83 | 0.94 | 10.55 | 0.39 | 0.96 | 52.0 | 0 |
| fs | 0.79 | 0.94 | 0.83 | 15.38 | 0.59 | 0.58 | 54.2 | 0 |

The same commands ran the nominal 2.5 Gb/s rows (20 ps step) at every corner:

| Corner | dcd_ps | window_setup_ps | window_hold_ps |
|---|---|---|---|
| tt | 0.25 | 0.45 | 0.32 |
| slow | 0.27 | 0.56 | 0.42 |
| fast | 0.45 | 0.79 | 0.79 |
| sf | 0.35 | 0.30 | 0.53 |
| fs | 0.28 | 0.47 | 0.65 |

The distortion met 1 ps at every corner, and the main and post figures at slow ran from -0.69 ps to 0.86 ps and from -0.29 ps to 0.65 ps. The hold side of the window did not hold at fast: five of the ten samples read above 2 ps, the worst 2.32 ps, against 0.38 ps over ten samples at fast on 0a655eb (the resync window's attempt 3). The buffer delays the resync clock against the delay array's, which most likely moves the repeat with the clock 30 ps late towards the next bit at the latch inputs. The resync window's attempt 1 found the hold side at fast growing in the same way with an ideal delay of 15 ps, and the delay of this buffer was not measured. The design was therefore not kept, and the combiner bench was not run on it. The locked skew row held (16.05 ps at slow against 20 ps).

Note that the testbench's dummy load of txout's clock on the delay array's clock buffer still stands for four resync cells and 2.5 fF, while txout's ck now sees only the buffer's first stage, so the delay array's clock in this bench carried more load than the lane would give it. `python3 -m pytest tests/test_characterise.py -k typical` failed on this tree with "the level before the edge at 6.258655e-09 s has not settled", the check of the driver characterisation's step that the precursor of the resync latches stopped before (the resync window's attempt 2). The same command passed on 3b16ffc, whose circuits are those of bf8c5b3 (2 passed). The check changed afterwards, when the driver step came to start one UI ahead of its zero crossing (2743fdd), and the test was not run on attempt 3 again.

3b16ffc takes the tree back to the resync latches of bf8c5b3.
