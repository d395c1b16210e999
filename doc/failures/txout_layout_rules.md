# Rule and match failures met while drawing txout

Each piece of txout (the resync latch, the slice array, the predrivers with the bias reference) was drawn and checked on its own before the top cell was assembled, and the top cell passed the kit's DRC deck and LVS at its first run. The failures below were met in the pieces, except the last, a space between the two predrivers that breaks M1.e although the kit's deck does not report it.

| Failure | Cause | Fix |
|---|---|---|
| M1.d at the cascode gate contacts | a 0.26 x 0.3 um Metal1 pad is under 0.09 um2 | the pads are 0.3 x 0.3 um |
| M2.d at the ibias landings and isolated via stacks | a one-cut via stack leaves a 0.29 x 0.2 um pad on each middle metal, under 0.144 um2 | a Metal2 patch where the stack ends, and 2 x 2 stacks where no route covers the pads |
| NBL.b in the latch | the ntap PCell's well stood 0.24 um outside the drawn NWell, and the deck grows nBuLay from NWell, leaving a notch | one NWell rectangle covers the ntap's own well |
| Gat.b in the latch | 0.2 um poly stubs joining a 0.3 um via pad left a 0.07 um notch | the stubs are as tall as the pad |
| Off-grid Metal2 and Via1 in the latch | the ck tap at the exact midpoint of two pads fell on 2.5 nm | the tap is rounded to the 5 nm grid |
| vdd shorted to vss in the latch column | the rails run to both cell edges, so a strap at the edge touched the other supply | the straps stand 0.5 um off the edge and only their own rails reach them |
| Latch column flipped the wrong way | `DTrans(2, True, ...)` mirrors in x, not in y | `DTrans(0, True, ...)` |
| postp and postn unequal (112.5 fF and 92.8 fF) | only postp had a neighbour, the vdd shield row below it | a third vdd shield row above postn (112.9 fF and 112.8 fF) |
| M1.e between the main and post predrivers, at (45.36, 44.2) | each predriver's Metal1 plate under the via farm of its outer load head ran to 0.1 um from the cell edge, so the two stacked predrivers' plates (both vdd) faced each other 0.2 um apart along 3.96 um, against 0.22 um beside Metal1 wider than 0.3 um. The kit's deck checks M1.e as a separation between Metal1 and its own wide part with shielding on. Where both facing shapes are wide, the wide part of the near plate has an edge on that plate's own facing edge, which shields the pair, so the deck finds nothing | each plate stops 0.12 um inside the cell edge, so the plates stand 0.24 um apart |
