# Reset test's loopback sent the bytes out of order

## Cause

The reset test loops d[7:0] back to the checker's slicer inputs, two bytes to a word. It paired the bytes with a toggle of its own that ran free from time 0, so each word held the bytes of two different clk125 cycles, the checker never saw a valid stream, and every training in the test ended in fail. The unknown-output figure did not show it, but a reset in the middle of a sweep needs a sweep that trains.

## Fix

The loopback pairs the bytes on clk125, so both sweeps of the test end done with a trained code, and the test stops without figures if the sweep does not reach the code at which it asserts reset.
