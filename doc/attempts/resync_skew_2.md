# Resync skew attempt 2: an output inverter after each latch

Each output of txout became the inverted q of the latch on its complement's stream (dm from the latch on mb), so that the rising and the falling output each contain one PMOS edge. The inverters were drawn at 5.5 µm PMOS and 4 µm NMOS beside their latches (ed35747), after trials on the extracted netlist of a3d74e4.

| Item | Record |
|---|---|
| Tree | 73844b0 (the inverters of ed35747 and the row resync_skew). The delay array was still a schematic with estimated wire loads, and txout was extracted. |
| Bench | `signoff sim -j 3 signoff/raistep.toml resync --samples 10` |
| Corners and samples | tt, slow, fast, sf and fs, ten mismatch samples at each. |
| Partial | No. |
| Best figure | 4.70 ps at slow, the worst corner. This meets the 5 ps row at every corner. |

| Corner | Worst of ten samples (ps) |
|---|---|
| tt | 3.23 |
| slow | 4.70 |
| fast | 2.35 |
| sf | 4.43 |
| fs | 3.65 |

Note that this figure does not hold for the lane as it stands. The run predates the drawn delay array, which moves the data later against the resync edge (attempt 3). The inverters were later dropped because the latch output that floats while the clock is low slowed the driver's step (attempt 4).
