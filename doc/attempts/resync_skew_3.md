# Resync skew attempt 3: weak pull-downs on the latch outputs, with the drawn delay array

The output inverters of attempt 2 left the combiner bench's operating point at zero difference, so a minimum NMOS pull-down was added on each latch q, gated by the other latch's q, and the inverter PMOS was widened to 6 µm (a955caf).

| Item | Record |
|---|---|
| Tree | a955caf merged with f13cd25, which brings in the drawn and extracted delay array. The committed merge 2a44c5a joins a955caf with 2bd647c, which contains f13cd25 and differs from it in documents and one bench comment only. Whether the run used that commit or an uncommitted merge is not recorded. |
| Bench | `signoff sim -j 3 signoff/raistep.toml resync --samples 10` |
| Corners and samples | tt, slow and sf with ten samples, fast with 8 and fs with 9, because the operating point failed in the other samples. Nominal runs at all five corners. |
| Partial | Yes: three samples at fast and fs gave no figure. |
| Best figure | 7.80 ps at slow, the worst corner. |

| Corner | Worst of the samples (ps) | Nominal (ps) |
|---|---|---|
| tt | 5.80 | 3.16 |
| slow | 7.80 | 4.92 |
| fast | 4.34 | 2.23 |
| sf | 6.10 | 3.10 |
| fs | 6.71 | 3.99 |

With the drawn delay array, its outputs cross 113 ps (rising) and 132 ps (falling) after ck falls at slow, so they settle 118 ps before the resync edge. A falling input had not finished precharging x, so the rising output came late in every sample.
