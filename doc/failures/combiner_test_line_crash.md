# Combiner bench test crashed ngspice on its delay lines

## Cause

The combiner bench test `test_late_crossing_is_still_sampled` delays the four inputs of its ideal txout stand-in by 0.8 UI through ideal transmission lines (ngspice's `t` element). The deck runs thirteen transients in one session without a reset, one for each code. ngspice 45 ended with a segmentation fault in 7 of 20 runs of that deck, each time during the transient of a late code, so the test failed at random. The same stand-in without the lines finished all of 10 runs.

## Fix

Each line is now a lumped LC ladder of the same delay and 50 ohm impedance, driven by its buffer and terminated in 50 ohm. A ladder of 50 sections rang after each edge and moved the code 0 figure by 0.045 dB, against the test's tolerance of 0.02 dB. With 200 sections the test passed in 6 of 6 runs, at about 43 s a run instead of 4 s.
