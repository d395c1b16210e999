# Planted fault post_pairs_uncrossed voided at fast by the step's settle check

In the clean-clone CI run of e3011f2 the planted fault post_pairs_uncrossed was not caught. Its model bench at the fast corner stopped in the driver characterisation with "the level before the edge at 6.160692e-09 s has not settled", so that run gave no value, and signoff saw no item of model_eye_trained go from pass to fail. In the run of 51497bb the same fault read 22.0 mV to 24.5 mV at every corner.

The check that stopped it compares the normalised step, from 2 UI to 0.5 UI before each edge, with 0.5 % of the swing, point by point. For the current step the characterisation differentiates the output voltage through the load's time constant, and the derivative carries the 2 GHz clock's ripple. Read again from the step.txt files of that CI run at fast, the voltage step deviates by 0.27 % to 0.34 % before its edges in both the good and the faulted circuit, while the current step deviates by 0.44 % to 0.54 % in the good circuit and 0.51 % to 0.62 % in the faulted one, for load time constants of 20 ps to 28 ps. The good circuit therefore passes the check by less than the ripple, and the faulted one, whose post tap adds to the main one, fails it. The launch latches of the delay array and the shorter step transient both came in after the run of 51497bb, and which of them moved the ripple over the limit has not been run apart.

Not fixed. A change that judged each level by its means over one clock period let the faulted model bench read 24.5, 23.3, 24.0, 22.0 and 24.1 mV at tt, slow, fast, sf and fs against the row's 40 mV, but it accepts ripple that the point-by-point check refuses, which loosens a check, so it was taken back. The fix still to be made must keep the check as strict while it sees the clock's ripple for what it is, for example by taking the current step from a waveform whose clock feedthrough the deck removes, and a full clean-clone run of CI must then show the fault caught.
