# Run time

`make test` runs the model tests and then pytest beside the `signoff` target, which starts `signoff run` on signoff/raistep.toml, signoff/txout.toml and signoff/delay_array.toml at once. Each run gets its own share of the machine's 8 cores through `-j`, set by SIGNOFF_CORES in the Makefile. A configuration without a share fails with a message in its log, so a new configuration must be given one.

| Configuration | Cores | Wall time in the CI run of 51497bb (s) | Longest bench run in that CI run (s) |
|---|---|---|---|
| signoff/raistep.toml | 6 | 1963 (1653 rows, 310 faults) | 710 (lane_1g, fast at 125 °C) |
| signoff/txout.toml | 1 | 446 (224 rows, 156 faults, 66 DRC, LVS and extraction) | 209 (combiner at slow) |
| signoff/delay_array.toml | 1 | 127 (89 rows, 24 faults, 14 DRC, LVS and extraction) | 57 (one delay-array sample) |

In that run each configuration was given all 8 cores, and each lane characterised its driver with three ngspice runs at once, so up to 24 bench runs and pytest shared 8 cores in the first minutes. The times above were taken from the logs and run folders of that run (the first and last file written in each run folder), so they include the waiting that this caused. Under signoff/raistep.toml the benches took these times:

| Bench | Runs | Sum of run times (s) | Longest run (s) | Limit (min) |
|---|---|---|---|---|
| combiner | 35 | 4031 | 138 | 30 |
| resync | 50 | 2912 | 162 | 30 |
| lane | 5 | 2455 | 533 | 30 |
| lane_2g5 | 2 | 744 | 464 | 30 |
| lane_1g | 1 | 710 | 710 | 45 |
| serializer | 25 | 642 | 38 | 30 |
| delay_array | 50 | 570 | 15 | 30 |
| model | 5 | 528 | 124 | 20 |
| flow | 1 | 369 | 369 | 20 |
| logic | 1 | 81 | 81 | 20 |
| logic_reset | 1 | 4 | 4 | 30 |

signoff/txout.toml and signoff/delay_array.toml hold about one core's worth of work each. Alone at tt on this machine, txout's combiner takes 96 CPU-s and its wiring bench 29 CPU-s, so txout's rows, faults and checks need roughly 8 minutes on one core. The delay array's ten samples took 31 s to 57 s each under contention in the CI run, so its run needs at most about 8 minutes on one core as well. Both end long before signoff/raistep.toml. These are estimates from `signoff sim` runs and the CI run's folders, because `signoff run` was not run here.

## Characterisation under signoff

The lane, model and logic benches characterise the driver with five ngspice decks. signoff counts one core for each bench run, so when SIGNOFF_DIR is set the decks run one at a time. Outside signoff three run side by side. Note that `make rates` and `make crossed` run the lane through `signoff sim` or set SIGNOFF_DIR themselves, so their characterisations also run one deck at a time. At tt the characterisation took 63 s with three decks at once on eee2d54 and takes 93 s one at a time on 01d7fd1, whose level sweep and step transient are shorter.

The bench prints each deck as it starts and ends, and `make lane` prints the bench's lines while it runs, with the lane transient's simulated time every 30 s.

## Lane operating point

The lane deck's operating point used to fail Newton iteration and both gmin methods because of the channel's controlled sources, as the failure note "Lane operating point reached only by source stepping" describes. The lane bench now solves the lane at DC with the channel as its DC resistance and starts the transient from that solution as a node set. The bench prints the method of both operating points, and a lane whose operating point came from source stepping or a transient start fails.

| Lane bench and corner | Method before (CI run of 51497bb) | Method after (`signoff sim`) |
|---|---|---|
| tt | source stepping | Newton iteration |
| slow | source stepping | Newton iteration |
| fast | source stepping | Newton iteration |
| sf | source stepping | Newton iteration |
| fs | dynamic gmin stepping | Newton iteration |
| slow at -40 °C | dynamic gmin stepping (eee2d54) | Newton iteration |
| lane_2g5 bench at slow | source stepping | Newton iteration |
| lane_1g bench at fast and 125 °C | source stepping | Newton iteration |

The DC solution itself converges by dynamic gmin stepping at every corner above. Where the old operating point came from gmin stepping, every figure of the lane is the same to its last printed digit. Where it came from source stepping, the new start moves the operating point within ngspice's tolerance, and the last of six printed digits moves in some figures:

| Figure | tt | slow | fast | sf |
|---|---|---|---|---|
| eye_height_mv | 89.3345, 89.3346 | 90.5104, 90.5105 | 92.5349, 92.535 | 93.9981, 93.9982 |
| eye_width_ui | 0.884244, 0.884243 | 0.881044, same | 0.890077, 0.890076 | 0.894012, same |
| dj_ui | 0.115756, 0.115757 | 0.118956, same | 0.109923, 0.109924 | 0.105988, same |
| energy_pj_per_bit | 8.47847, same | 7.7368, same | 9.26254, 9.26255 | 7.90286, same |
| energy_serializer_pj_per_bit | 0.485822, same | 0.431858, same | 0.553665, 0.553664 | 0.439632, same |
| model_height_error_pct | 4.69866, 4.69876 | 4.20993, 4.20999 | 3.15008, 3.15013 | 3.05444, 3.05451 |
| model_width_error_pct | 1.7805, 1.78043 | 1.76428, 1.76427 | 1.4519, 1.45197 | 1.07244, same |
| model_dj_error_pct | 13.601, 13.6004 | 13.0671, 13.067 | 11.7565, 11.7569 | 9.04608, same |

Each cell gives the figure before and after. The bit count, errors, trained code, latency and the model's own eye moved at no corner, and at fs and at slow at -40 °C no figure moved. The lane_2g5 bench at slow moved in the eye height (68.6754 mV to 68.6755 mV) and the model's height and width errors (0.811923 % to 0.811834 %, 2.20259 % to 2.20258 %). The lane_1g bench at fast and 125 °C, which also takes the new level sweep, moved in the jitter (0.0562142 UI to 0.0562139 UI), the clock energy (0.855061 pJ/bit to 0.85506 pJ/bit) and the model's three errors, and now runs in 8.4 min and 8.4 CPU-minutes under `signoff sim`. At tt the far-end waveform written by the lane (7 digits) differs by at most one step of its last digit (0.1 uV) after 40 ns.

## Trims

Each trim was run with the old and the new deck on the nominal run at tt. A trim is kept only when every printed figure is the same to its last digit.

| Trim | Kept | Figures compared | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| Combiner: noopiter set again after the last reset | yes | every code's levels and pre-emphasis, pe_max_db 11.9828, pe_step_max_db 1.86289, pe_step_min_db 0.541924, swing_mvppd 402.327, far_leg_ohms 50 | 105.7 | 95.6 |
| Combiner: sizing operating point at zero supplies | no | all figures the same, but the sized leg moved from 2.040487 um to 2.040495 um | 1.2 | 1.3 |
| Characterisation: step transient ends with the pattern (22 UI instead of 25) | yes | parameter file identical, waveform identical up to 8 ps before the new end | 22.8 | 19.8 |
| Characterisation: far-end leg passed from the lane bench | yes | the same leg (2.0404 um, 49.999 ohm), parameter file identical | 0.45 | 0 |
| Characterisation: level sweep steps the code inside each input case, converged to 1e-6 | yes | parameter file identical at tt, slow and fs, lane figures identical at fast | 40.0 | 10.6 |
| Lane: flight run stops at twice the line's delay (28.1 ns instead of 100 ns) | yes | flight 14271.088256972771 ps in both | 2.35 | 0.58 |
| Lane transient stopped after its last compared bit | not made | the end of the transient sets how many bits are compared | | |
| Wiring bench: maximum step of the clocked run above 2 ps | no | latch_ua 109.76 moves to 109.77 at 3 ps and to 109.51 at 10 ps | 24.4 | 17.1 at 3 ps |

The combiner's operating points had been going straight to gmin stepping only at the sizing operating point, because reset clears the options. KLU set again after the reset cut the combiner to 81 CPU-s with the same figures at tt, but it is not used, because KLU's first time point failed at fs on the resync bench. The zero-supply operating point gains nothing in the combiner, because Newton iteration still fails on txout with every source at zero, so it is not made.

The level sweep used to fall back to gmin stepping at all 52 points. It now changes the input case 3 times and the code 48 times, and gmin stepping is needed at the first point, at the points where the input case changes and at a few more (4 of 52 points at tt and fs, 7 at slow, 1 at fast). At fast and 125 °C at 1.0 Gb/s, where the lane_1g bench characterises, the old sweep fell back at 25 points and took 258 CPU-s, and the new one falls back at 15 and takes 38 CPU-s. Newton iteration from the last point stops within the default reltol of 1e-3, about 1 uV from the solution, so the sweep converges every point to a reltol of 1e-6 and a vntol of 1 nV. The levels then agree with the old sweep within 1 nV at tt. At fast the old sweep had stopped 0.4 uV from the converged solution, so two entries of the parameter file move in their sixth digit (main_ma at code 3 from 3.64846 to 3.64845 mA and post_ma from 0.370457 to 0.370453 mA), and every figure of the lane at fast stays the same. At fast and 125 °C at 1.0 Gb/s the old sweep had stopped 0.15 uV from the converged solution, and post_ma moves in its sixth digit at five codes.

## Measurements

The old runs were made on revision eee2d54 and the new ones on the branch (the lane at tt on 01d7fd1, the other lanes between 9f96ca9 and 01d7fd1, with figures that the later trims left unchanged at tt and fast), each with `signoff sim signoff/raistep.toml BENCH --corner C --samples 0` (`--at temp=-40` for slow at -40 °C) or `signoff sim signoff/txout.toml wiring --corner tt`, up to three runs at once on a shared machine. The trims' CPU times come from the old and new decks run in ngspice, at most three at a time, except the combiner's, which are whole `signoff sim` runs. The delay array and txout were simulated from their extracted layouts and every other block from its schematic.

| Bench at tt | Wall time before (s) | Wall time after (s) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| lane | 314.5 | 365.2 | 380.6 | 364.6 |
| combiner | 105.5 | 95.5 | 105.7 | 95.6 |
| model | 88.8 | 98.7 | 161.2 | 98.9 |
| wiring | 28.8 | not run again (deck unchanged) | 29.0 | not run again |

The lane and model benches take longer on the wall clock because their characterisation runs one deck at a time, and less CPU because of the trims. The model bench's figures (trained_code 8, eye_height_mv 85.137, eye_width_ui 0.8685, dj_ui 0.1315, model_timing_error_ps 4.8966, model_timing_edges 77, far_leg_ohms 49.9987) are the same before and after.

## Clean-clone run of e3011f2

With the core shares above, the resync bench fed from ser8 and its new rows, `.ci/run` on a clean clone of e3011f2 took 59.6 minutes (3574 s) and 332 CPU-minutes (19,749 s user and 160 s system, 556 % of a core). `signoff run signoff/raistep.toml` spent 2952 s on its rows and 556 s on its faults, pytest ran 508 tests in 472 s beside it, and signoff/txout.toml and signoff/delay_array.toml each passed on one core well before it. The fifty samples of the resync bench lead the CPU, at about 2.5 minutes each against about 1 minute for the resync deck before ser8 and the window joined it, and the fifty runs of the delay array's own bench that delay_array_hold read before are gone. The run ended red on one planted fault (doc/failures/fault_step_settle_check.md), so its time is that of a full run.

## Clean-clone run of aeab62e

After the driver step gained its one-UI lead and resync_dcd its three recorded attempts, `.ci/run` on a clean clone of aeab62e exited 0 in 58.3 minutes (3501 s) and 312 CPU-minutes (18,579 s user and 160 s system, 535 % of a core). `signoff run signoff/raistep.toml` spent 2764 s on its rows and 678 s on its faults, all four caught, pytest ran 511 tests in 446 s beside it, and signoff/txout.toml and signoff/delay_array.toml passed. The step's lead adds 500 points to each parameter file and costs no simulated time.
