# Resync duty-cycle distortion under mismatch

The differential duty-cycle distortion at the resync outputs must stay within 1 ps over ten fixed-seed mismatch samples at every corner. Nominal runs read 0.32 ps or less at every corner on 88c26c2, but at slow at 2 Gb/s two samples of ten read 1.31 ps and 1.06 ps (`signoff sim -j 3 signoff/raistep.toml resync --corner slow`). Before the launch latches were changed (f0177c9), eight of the same ten samples were above 1 ps, the worst at 2.23 ps.

## Cause

A differential crossing falls about halfway between the single-ended edges that make it. The two resync latches of a pair mismatch independently, and in the samples each single-ended delay from the clock moved by up to about 3 ps from its nominal value, the rising edge of one latch and the falling edge of the other in different directions. The rising crossing of the pair and its falling crossing then move apart by half the sum. The delay array no longer adds to it, because its outputs now settle on the plateau of the resync window. On f0177c9 the late falling launch edges added the delay array's own mismatch as well.

## Fix

None yet. The resync latches' own spread must shrink, for example by larger devices in the input and output stages of each core, whose load the predriver and the delay array then carry. Each trial needs the ten samples, because nominal runs do not show the distortion.
