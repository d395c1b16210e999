# Rule and match failures met while drawing the delay array

| Failure | Cause | Fix |
|---|---|---|
| Gat.b in every latch, and LVS short of the output gates (82 nets in the layout against 51) | draw_etspc placed the output NMOS pair at a fixed 2.4 um below the drain row, the width of the resync latch's devices, so the 2.1 um devices of etspc_latch ended 0.12 um short of the clock strap's poly | the pair is placed by its own width, so every NMOS drain ends on the same row; txout's latch is unchanged (KLayout's LayoutDiff finds build/gds/txout.gds identical) |
| NBL.b beside L2, in a first drawing with the clock inverter in the channel | the channel's well, L2's well and the well above L2 met in an L shape, and the deck's nBuLay, grown from NWell, had a notch at the inner corner | the wells that touch form one rectangle; the clock driver of the final drawing has a well of its own that stands 3 um clear of the column's |
| M3.d in a first version of the planted fault, where L3's clock drops from Metal4 | a one-cut Metal2 to Metal4 stack leaves a 0.29 x 0.2 um Metal3 pad | a 0.5 x 0.3 um Metal3 patch, as at every stack of the block whose middle pads no wire covers, so that the fault fails LVS alone |
| `make gds` passed with the wiring at 3.3 times the limit, in a trial with the latch current raised to 1 mA | the layout script stopped with SystemExit, which `klayout -zz -r` takes as a normal end and returns 0 | the script raises an error, which KLayout reports with exit code 1 |
