# Resync skew attempt 4: wider precharge devices with the output inverters

The precharge PMOS of both cores of each resync latch went from 3 µm to 5 µm in two fingers, on top of the inverters and pull-downs of attempt 3. In nominal trials with the devices widened in the extraction of attempt 3, the worst corner lay between 0.88 ps (tt) and 1.29 ps (slow), while 6 µm overshot to the other sign.

| Item | Record |
|---|---|
| Tree | Uncommitted working tree based on a955caf merged with f13cd25 (the tree of attempt 3), with the wider precharge devices drawn and extracted. The widened devices were never committed. |
| Bench | `signoff sim -j 3 signoff/raistep.toml resync --samples 10` |
| Corners and samples | tt with 8 samples, slow with 10 (the failure note lists no missing sample there), fast with 7 and sf with 9. The operating point failed in the missing samples at tt and fast. The run was stopped during sf, so fs was not run. |
| Partial | Yes: fs is missing, and tt, fast and sf lack samples. |
| Best figure | 5.61 ps at slow, the worst of the four corners that ran. |

| Corner | Worst of the samples (ps) |
|---|---|
| tt | 3.86 |
| slow | 5.61 |
| fast | 2.44 |
| sf | 4.31 |
| fs | not run |

The output inverters and their pull-downs were then dropped. The driver characterisation at tt (`tests/test_characterise.py`, schematics) read a 20-80 % step of 80.3 ps with the inverters against 74.2 ps without them, because the inverter turns the droop of the floating q into the predriver's input. The pull-downs also form a cross-coupled pair with no other DC path, and the resync bench's operating point failed in five of 37 samples.
