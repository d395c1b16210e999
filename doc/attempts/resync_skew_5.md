# Resync skew attempt 5: wider precharge devices alone

The resync latches drove the predrivers directly again, as they do in the shipped txout, with the precharge PMOS of both cores widened from 3 µm to 5 µm.

| Item | Record |
|---|---|
| Tree | Uncommitted working tree based on 2a44c5a. The failure note gives it as the tree of the note itself, which 2162503 committed (txout back to latches that drive the predrivers directly), with txout's latch precharge devices widened to 5 µm. The run's figures are in that commit, so the run came before it. The widened devices were never committed. |
| Bench | `signoff sim -j 6 signoff/raistep.toml resync --samples 10`, and `--corner fs --samples 0` |
| Corners and samples | tt and slow with ten samples, fast with four (the run was stopped after the fourth), fs nominal only. No run at sf is recorded. |
| Partial | Yes: sf is missing, fast has four samples and fs none. |
| Best figure | 8.25 ps at slow, the worst of the corners that ran. |

| Corner | Worst of the samples (ps) |
|---|---|
| tt | 6.76 |
| slow | 8.25 |
| fast | 4.10 (four samples) |
| sf | not run |
| fs | 7.98 (nominal) |

The wider x node slowed the rising q, which already came late, so the skew grew although the setup improved. The lane without any change read 5.67, 6.36, 3.36, 5.76 and 8.62 ps at tt, slow, fast, sf and fs in the clean-clone CI run of f13cd25, so the 3 µm latch was kept.
