# Crossing check refused the uncrossed post pairs

The first clean-clone CI run of the differential crossing delays (revision f41797e) failed on the planted fault post_pairs_uncrossed. With the post pairs wired like the main pairs, a post-only edge at code 12 moves the output with its data instead of against it. `raistep.crossing.pad_delays` checked every pad edge against the direction that a subtracted post tap gives and raised "the output at clock edge 6 moves against its data", so the model bench exited at every corner. signoff needs the faulted row to read a value that misses its limit, so no item of model_eye_trained went from pass to fail, although the design fault was plainly found.

The level deck already measures the sign of the post tap, and `tap_currents` keeps a negative one with a warning so that the model shows what such a driver does to the eye. The pad delays now take the post tap's sign at the timing code from those levels (`post_subtracted`), name a post edge's direction by its data either way, and still refuse an edge that moves against the direction that the measured sign predicts. The model bench's timing check reads the sign from the parameter file.

On a scratch clone of revision 3382e80 with the fault applied, `signoff sim signoff/raistep.toml model --corner tt` trained to code 0 and read a model eye of 24.5 mV (model_eye_trained missed) and a timing error of 13.6 ps (model_timing missed), and the same bench without the fault read 85.1 mV and 4.90 ps, as in the CI run. tests/test_crossing.py checks the additive post tap both ways.

The fix moved a context line of the fault pad_delays_swapped, whose patch then failed to apply in the next clean-clone CI run (revision c3b430e, every other row and fault as before). The patch was made again against the new call, and every patch under tests/faults and tests/cases applied with `git apply --check` on revision 6754fa9.
