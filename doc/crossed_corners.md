# Crossed corners of the block benches

The locked corners pair slow transistors with a hot, low supply and fast transistors with a cold, high one. The supply and temperature ranges of the specification (1.14 V to 1.26 V, -40 °C to 125 °C) also allow the crossings below, and the resistor and capacitor corners can fall against the transistor corner. The combiner, serializer, lane and resync benches were run at each of these points and held to the same rows as at the locked corners. The specification sets the swing, eye, latency and jitter rows at the slow corner and the energy row at the typical corner, and every one of them is applied here to every crossing as a design check. The delay array and txout are simulated from their extracted layouts, and every other block from its transistor schematic with estimated wire loads.

The resync bench carries 10 fixed-seed mismatch samples at ff_hot and ss_cold, and the table gives the worst sample. The passive crossings run on a corner header without the kit's mismatch sections, so their runs are nominal, as is every run of the other benches.

Stretch rows are printed and gate nothing. These are jitter (dj_ui, at most 0.15 UI).

| Point | Process, supply, temperature, passives | Run by |
|---|---|---|
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | signoff sim, --corner slow --at temp=-40 |
| ff_hot | ff, 1.14 V, 125 °C, res and cap bcs | signoff sim, --corner fast --at temp=125 --at vdd=1.14 |
| ss_passives_bcs | ss, 1.14 V, 125 °C, res and cap bcs | the bench on its own corner header |
| ff_passives_wcs | ff, 1.26 V, -40 °C, res and cap wcs | the bench on its own corner header |

## Combiner bench

| Row | Limit | ss_cold | ff_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| preemphasis_max (pe_max_db) | at least 10 dB | 11.91 dB | 11.82 dB | 11.81 dB | 12.02 dB |
| preemphasis_step (pe_step_max_db) | at most 2 dB | 1.831 dB | 1.862 dB | 1.853 dB | 1.855 dB |
| preemphasis_monotonic (pe_step_min_db) | at least 0 dB | 0.5356 dB | 0.5472 dB | 0.5479 dB | 0.5363 dB |
| swing (swing_mvppd) | at least 350 mVppd | 412.1 mVppd | 391.7 mVppd | 382.1 mVppd | 420 mVppd |
| run time | | 292 s | 290 s | 270 s | 313 s |

## Serializer bench

| Row | Limit | ss_cold | ff_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| serializer_errors (errors) | at most 0 errors | 0 errors | 0 errors | 0 errors | 0 errors |
| serializer_setup (setup_min_ps) | at least 60 ps | 327.6 ps | 340 ps | 327.5 ps | 347.9 ps |
| serializer_hold (hold_min_ps) | at least 10 ps | 69.33 ps | 43.87 ps | 70.47 ps | 36.46 ps |
| run time | | 61 s | 57 s | 52 s | 73 s |

## Lane bench

| Row | Limit | ss_cold | ff_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| prbs_every_corner (errors) | at most 0 bits | 0 bits | 0 bits | 0 bits | 0 bits |
| prbs_bits (bits) | at least 127 bits | 152 bits | 152 bits | 152 bits | 152 bits |
| eye_height (eye_height_mv) | at least 40 mV | 92.64 mV | 84.17 mV | 81.13 mV | 94.72 mV |
| eye_width (eye_width_ui) | at least 0.5 UI | 0.8828 UI | 0.8813 UI | 0.8814 UI | 0.8848 UI |
| latency (latency_ui) | at most 12 UI | 3.575 UI | 3.458 UI | 3.565 UI | 3.442 UI |
| energy (energy_pj_per_bit) | at most 27 pJ/bit | 7.663 pJ/bit | 8.254 pJ/bit | 7.835 pJ/bit | 9.151 pJ/bit |
| model_eye_height (model_height_error_pct) | at most 20 % | 4.226 % | 3.298 % | 2.562 % | 4.327 % |
| model_eye_width (model_width_error_pct) | at most 20 % | 1.484 % | 1.383 % | 1.757 % | 1.068 % |
| jitter (dj_ui, stretch) | at most 0.15 UI | 0.1172 UI | 0.1187 UI | 0.1186 UI | 0.1152 UI |
| trained post code (post_code) | recorded | 8 | 8 | 8 | 8 |
| model eye height (model_eye_height_mv) | recorded | 88.72 mV | 81.39 mV | 79.05 mV | 90.62 mV |
| model eye width (model_eye_width_ui) | recorded | 0.8697 UI | 0.8691 UI | 0.8659 UI | 0.8753 UI |
| run time | | 854 s | 915 s | 747 s | 1011 s |

## Resync bench

| Row | Limit | ss_cold | ff_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| skew (skew_ps) | at most 20 ps | 7.248 ps, worst of 10 | 3.39 ps, worst of 10 | 3.23 ps, nominal | 2.211 ps, nominal |
| resync_skew (skew_ps, pending) | at most 5 ps | 7.248 ps, worst of 10 (missed, pending) | 3.39 ps, worst of 10 | 3.23 ps, nominal | 2.211 ps, nominal |
| delay array skew (skew_delay_array_ps) | recorded | 12.88 ps to 17.98 ps | 19.35 ps to 24.09 ps | 19.2 ps | 12.23 ps |
| run time | | 461 s | 500 s | 149 s | 148 s |

The mismatch samples of the resync bench are these.

| Sample | ss_cold skew_ps | ss_cold skew_delay_array_ps | ff_hot skew_ps | ff_hot skew_delay_array_ps |
|---|---|---|---|---|
| 1 | 5.862 ps | 17.08 ps | 3.39 ps | 22 ps |
| 2 | 6.772 ps | 14.24 ps | 2.378 ps | 21.43 ps |
| 3 | 4.885 ps | 13.07 ps | 1.949 ps | 20.88 ps |
| 4 | 7.248 ps | 14.95 ps | 2.949 ps | 22.7 ps |
| 5 | 6.706 ps | 17.98 ps | 2.176 ps | 24.09 ps |
| 6 | 4.222 ps | 15.84 ps | 0.7295 ps | 22.51 ps |
| 7 | 5.902 ps | 17.59 ps | 1.681 ps | 22.89 ps |
| 8 | 4.366 ps | 13.36 ps | 1.364 ps | 19.35 ps |
| 9 | 4.851 ps | 12.88 ps | 1.374 ps | 20.45 ps |
| 10 | 7.191 ps | 13.99 ps | 2.312 ps | 21.08 ps |

## Result

Every gating row holds at every crossed point.

These rows stand open in signoff/pending, as at the locked corners, and are missed here too:

- ss_cold, resync_skew: 7.248 ps against at most 5 ps

## Running the crossings

You run them with `make crossed`, which calls `benches/crossed.py`. The temperature and supply crossings use `signoff sim` on the locked corner with `--at`. The passive crossings write their own corner header from the PDK under `$PDK_ROOT` (raistep.corners). A deck bench is then run by ngspice with the cells included from circuits/, followed by its post script in the same folder. A command bench such as the lane is given the header, a netlist of the cells in its list and the environment that signoff would set. Up to 4 single runs go at once, and each mismatch run goes alone with 4 samples at a time. Every log is kept under `build/crossed/`. The script rewrites this page and exits non-zero when a gating row that is not pending fails, a run exits non-zero for any other reason than a missed row, or a run gives no figures. `python3 benches/crossed.py --page` writes the page again from the runs kept under `build/crossed/`. The crossings are not part of CI, and a full run takes about 45 minutes on 8 cores.
