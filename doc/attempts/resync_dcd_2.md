# Resync distortion attempt 2: twin cores with 4.5 um precharge devices

The twin cores of attempt 1 stayed, and the precharge PMOS of every core (xmp2 and xmp3) went from 3 um in one finger to 4.5 um in two fingers, drawn as in the resync window's attempt 2. With two cores on each input, the inputs arrive later and x had less time to rise before the opening edge, which gave the main pair its offset in attempt 1 and the setup side at 2.5 Gb/s its 4.32 ps. The wider devices let x rise sooner once the input falls. In copies of attempt 1's cells at slow, the change read 1.49 ps instead of 4.32 ps on the setup side at 2.5 Gb/s, while three samples moved by about 0.1 ps only.

| Item | Record |
|---|---|
| Tree | 52d88a9, built with `make extract` |
| Bench | `signoff sim -j 4 signoff/raistep.toml resync --corner slow --out build/work/dcd2_slow` |
| Corners and samples | slow with ten mismatch samples at 2 Gb/s and the nominal run at 2.5 Gb/s. No sample failed. |
| Partial | Yes: slow only, because slow missed the row. |
| Best figure | 1.39 ps at slow (sample 5, main), two samples above 1 ps. |
| Run time | 7 min 19 s wall, 25.9 CPU-minutes |
| Layout | `signoff run signoff/txout.toml --only drc,lvs` passed. |

| Corner | dcd_ps | spread_ps | offset_ps | skew_ps | window_setup_ps | window_hold_ps | hold_min_ps | errors |
|---|---|---|---|---|---|---|---|---|
| slow, worst of ten | 1.39 | 0.88 | 1.94 | 14.86 | 0.24 | 0.56 | 70.3 | 0 |
| slow, 2.5 Gb/s, nominal | 0.50 | 0.84 | 0.69 | 13.69 | 1.46 | 0.47 | 71.5 | 0 |

The offset of the main pair went away (the main figures of the ten samples ran from -1.16 ps to 1.39 ps, the post figures from -1.22 ps to 0.80 ps), and every window figure held. The spread of the samples was about as wide as on bf8c5b3 (-1.59 ps to 1.64 ps), so averaging two cores did not narrow it as far as the doubled area predicts. Note that the extraction of every attempt orders its devices differently, so the samples of two trees draw other values for the same device and are compared by their spread alone. The design was not kept. Attempt 3 builds on it, and 3b16ffc takes it back. `tests/test_characterise.py` was not run on it.
