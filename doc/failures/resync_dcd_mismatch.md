# Resync duty-cycle distortion under mismatch

The differential duty-cycle distortion at the resync outputs must stay within 1 ps over ten fixed-seed mismatch samples at every corner. Nominal runs read 0.26 ps or less at every corner at 2 Gb/s on 0a655eb, but ten samples at slow at 2 Gb/s (`signoff sim -j 3 signoff/raistep.toml resync --corner slow`) put three above 1 ps, the worst at 1.64 ps, while fast stayed within 0.98 ps. Before the launch latches were changed (f0177c9), eight of the same ten samples at slow were above 1 ps, the worst at 2.23 ps. With the 4.5 um precharge devices of the resync window's attempt 2 (88c26c2) two were above it at slow, four at sf and one at fs.

## Cause

A differential crossing falls about halfway between the single-ended edges that make it. The two resync latches of a pair mismatch independently, and in the samples of 88c26c2 each single-ended delay from the clock moved by up to about 3 ps from its nominal value, the rising edge of one latch and the falling edge of the other in different directions. The rising crossing of the pair and its falling crossing then move apart by half the sum. The delay array no longer adds to it, because its outputs now settle on the plateau of the resync window. On f0177c9 the late falling launch edges added the delay array's own mismatch as well.

## Fix

None yet. The resync latches' own spread must shrink, for example by larger devices in the input and output stages of each core, whose load the predriver and the delay array then carry. Each trial needs the ten samples, because nominal runs do not show the distortion.
