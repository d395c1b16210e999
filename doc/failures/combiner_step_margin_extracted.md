# Pre-emphasis step close to 2 dB on the extracted txout

Once the combiner bench drove txout through its resync latches and simulated the extraction, the largest step between codes (11 to 12) rose from 1.924 dB on the schematic to between 1.946 dB and 1.987 dB over the five corners, 1.977 dB at tt and 1.987 dB at fs. The ideal step for 32 equal units is 1.938 dB, and the first-bit overshoot adds to it. The latch outputs drive the predrivers harder than the testbench inverters of the schematic bench did, and the drawn buses replaced wire-load estimates that were a third of the extracted 125 fF on each predriver output. With mismatch on top, the ten samples at tt came within 0.013 dB of the limit.

The tails of slices 0 to 11, the slices that can take the post tap, are now 58.8 um wide against 60 um for the main-only slices (a `tailw` parameter of combiner_slice, and a second slice cell in the layout). Each post unit is then 2 % weaker, which lowers the ideal top step to 1.87 dB and the pre-emphasis at code 12 by about 0.4 dB. On the extracted txout the largest step is now 1.842 dB to 1.869 dB over the corners, the ten samples at tt range from 1.839 dB to 1.881 dB, and the pre-emphasis at code 12 is 11.87 dB to 11.95 dB, still above the 10 dB row.
