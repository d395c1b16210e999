# Rule and match failures met while redrawing the txout supply wiring

| Failure | Cause | Fix |
|---|---|---|
| txp shorted to vdd, and through it to txn | the output buses widen over the gap between the two halves, and the vdd shield rows on each side ended exactly at the gap, so each widened bus touched a shield end | the shield rows stop 0.5 um short of the gap |
| Off-grid Via1 and Metal2 at the latch rail feeds | the three feed points, at 1/6, 1/2 and 5/6 of the 11.9 um latch width, fell between grid points | the feed points are rounded to the 5 nm grid |
| The layout script could not import layout/wiring.py in KLayout | KLayout's own Python has numpy but no scipy, which the module imported at the top for the network solver | the scipy imports moved into `Network.solve`, which runs only in the checking script |
