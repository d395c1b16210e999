# Resync duty-cycle distortion under mismatch

The differential duty-cycle distortion at the resync outputs must stay within 1 ps over ten fixed-seed mismatch samples at every corner. Nominal runs read 0.26 ps or less at every corner at 2 Gb/s on 0a655eb, but ten samples at slow at 2 Gb/s (`signoff sim -j 3 signoff/raistep.toml resync --corner slow`) put three above 1 ps, the worst at 1.64 ps, while fast stayed within 0.98 ps. Before the launch latches were changed (f0177c9), eight of the same ten samples at slow were above 1 ps, the worst at 2.23 ps. With the 4.5 um precharge devices of the resync window's attempt 2 (88c26c2) two were above it at slow, four at sf and one at fs.

## Cause

A differential crossing falls about halfway between the single-ended edges that make it. The two resync latches of a pair mismatch independently, and in the samples of 88c26c2 each single-ended delay from the clock moved by up to about 3 ps from its nominal value, the rising edge of one latch and the falling edge of the other in different directions. The rising crossing of the pair and its falling crossing then move apart by half the sum. The delay array no longer adds to it, because its outputs now settle on the plateau of the resync window. On f0177c9 the late falling launch edges added the delay array's own mismatch as well.

Only the difference between a latch's rising and falling delay counts, and a shift common to both edges cancels. In nominal runs at slow on bf8c5b3 with one device changed at a time, the largest parts per latch came from the threshold of the clock device of the input stage (xmn3, about 0.33 ps for one sigma), the channel length of the output PMOS (xmp4, 0.32 ps) and the threshold of the clock device of the output stack (xmn7, 0.27 ps). The clock devices switch as ck passes their threshold, so their share grows with the clock's edge time, 48 ps (20 % to 80 %) at slow from the lane's clock buffer.

## Fix

None is kept yet. Three designs aimed at the distortion ran with ten samples (the resync distortion attempts 1 to 3), and the worst figure at slow went from 1.64 ps on bf8c5b3 to 1.69 ps, 1.39 ps and 0.86 ps.

- Twin cores (attempt 1): each cell lost its inverter and its second core took the partner's input and drove the partner's output, so that two cores in two cells drive every output. The inputs, loaded by two cores each, arrived later, the main pair gained an offset of about -0.8 ps and the setup side of the window at 2.5 Gb/s read 4.32 ps.
- 4.5 um precharge devices on the twin cores (attempt 2) took the offset and the setup side back, but the samples spread about as widely as before.
- A two-stage clock buffer of txout's own (18/12 um and 42/28 um) for the twin cores (attempt 3) met 1 ps at every corner (0.81, 0.86, 0.51, 0.76 and 0.79 ps at tt, slow, fast, sf and fs), but the hold side of the window read up to 2.32 ps at fast against 2 ps, most likely because the buffer delays the resync clock against the delay array's.

The twin cores raise the worst single-ended skew at the resync outputs from 2.8 to 8.0 ps over the corners (the clean-clone CI run of e3011f2) to 9.0 to 16.1 ps (attempt 3), because the falling outputs, pulled by two stacks, come earlier while the rising ones barely move. It stays within the locked 20 ps row at every corner. A kept fix needs the sharper clock of attempt 3 without its delay at fast, for example a smaller buffer or a matching delay on the delay array's clock in the lane, and then the testbench's dummy of txout's clock load must follow the buffer.
