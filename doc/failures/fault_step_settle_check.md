# Planted fault post_pairs_uncrossed voided by the step's settle check

In the clean-clone CI run of e3011f2 the planted fault post_pairs_uncrossed was not caught. Its model bench at the fast corner stopped in the driver characterisation with "the level before the edge at 6.160692e-09 s has not settled", so that run gave no value, and signoff saw no item of model_eye_trained go from pass to fail. In the run of 51497bb the same fault read 22.0 mV to 24.5 mV at every corner.

## Cause

The characterisation cut each edge of the step from the point where it last left 1 % of its swing, and required the output to stay within 0.5 % of its level from 2 UI to 0.5 UI before the zero crossing. A first reading blamed the 2 GHz clock's ripple, which the current step (v + tau dv/dt) amplifies. A rerun of the step deck at fast with the internal nodes saved (the deck of that CI run, with the delay array's outputs and the resync latches' outputs added to its vectors) showed otherwise. The clock's own ripple is 0.1 % to 0.2 % of the swing. What crossed the limit is the data itself. Half a UI before the launch the delay array hands the data to the resync latches, and the edge of m and mb lifts the held latch outputs (dmb rose from 1.26 V to 1.34 V at fast) about 290 ps before the zero crossing. That put a spike of 0.37 % to 0.48 % of the swing on the good circuit's current step at fast, and 0.43 % to 0.56 % on the faulted one's, inside the check's window. At the launch the latch outputs then kick the output switches through their gate-drain capacitance before the current steers. This moves the output against the edge by 2.7 % to 4.0 % of the swing in the current step of the good circuit (1.7 % to 2.6 % in the voltage step) in the last 150 ps, and by up to 4.4 % in the faulted one. The cut at 1 % dropped that part from the step, and the model never saw it. The same check had already stopped attempt 2 of the resync window, whose wider precharge devices made that spike larger.

## Fix

The step now starts one UI before its zero crossing, which is its time 0 (`step_ps` runs from -500 ps at 2 Gb/s), so it holds the hand-over and the kick. The check keeps its point-by-point limit of 0.5 % over the 1.5 UI before the step starts, and its level is the mean of the half UI before that. Applied to the step files of that CI run, the new window reads 0.09 % to 0.17 % in the current step at the five corners, for the good and the faulted circuit alike. The monotonicity and overshoot check now starts where the step last leaves 1 % before it reaches half its swing, because the kick ahead of it is the driver's own. The model starts each edge's response that lead ahead of its edge time, so its timing does not move. The DPI link holds back one more bit for it, and the AMI library adds the lead to its output lag when it shapes edges with the step. `tests/test_characterise.py` keeps a 3 % dip 120 ps ahead of the crossing in the step and refuses a dip 600 ps ahead of it as unsettled. `model/test/test_model.cpp` checks that a step led by zeros gives the same far end at the same times, and `tests/test_ibis_ami.py` checks the same for the AMI library. Run at tt and fast on the changed tree (`signoff sim signoff/raistep.toml model --corner C --samples 0`), the good circuit read 85.6 mV and 82.6 mV of trained eye and 4.83 ps and 5.51 ps of model timing error. On e3011f2 these read 85.1 mV and 4.82 ps at tt and 5.62 ps at fast.
