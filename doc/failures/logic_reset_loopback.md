# Reset test's loopback sent the bytes out of order

## Cause

The reset test loops d[7:0] back to the checker's slicer inputs, two bytes to a word. It paired the bytes with a toggle of its own that ran free from time 0, so the order of the bytes in each word did not follow the logic's, and every training in the test ended with done and fail (status 0x6). The unknown-output figure did not show it, but a reset in the middle of a sweep needs a sweep that trains.

## Fix

The loopback pairs the bytes on clk125, so both sweeps of the test end done with a trained code, and the test stops without figures if the sweep does not reach the code at which it asserts reset.
