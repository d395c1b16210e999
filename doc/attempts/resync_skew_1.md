# Resync skew attempt 1: cross-coupled inverters on the latch outputs

Weak cross-coupled inverters were placed between dm and dmb and between dp and dpb, so that each keeper would pull the late edge of a pair towards the early one. Two sizes were tried, 1 µm PMOS with 0.5 µm NMOS and twice that.

| Item | Record |
|---|---|
| Tree | Uncommitted working tree based on a3d74e4. The keepers were added to the extracted txout netlist of that revision and never committed. |
| Bench | Trial runs of the resync testbench. The command line is not recorded. |
| Corners and samples | tt, sf and fs, nominal only. slow and fast were not run, and no mismatch sample was run. |
| Partial | Yes: three of the five corners, and no samples. |
| Best figure | 12.3 ps at sf (nominal) with the 1 µm / 0.5 µm keeper, the worst of its three corners. The 2 µm / 1 µm keeper read 20.4 ps at sf. |

Each keeper fought the latch that drove against it, and the falling edge lost more than the rising one, most of all at sf. The keeper therefore widened the spread between the cross corners. Samples were not run because the nominal figure at sf was already above 5 ps.

| Keeper | tt (ps) | sf (ps) | fs (ps) |
|---|---|---|---|
| none | 4.2 | 1.0 | 7.8 |
| 1 µm / 0.5 µm | 3.5 | 12.3 | 1.3 |
| 2 µm / 1 µm | 10.5 | 20.4 | 7.5 |
