# Crossed corners of the block benches

The locked corners pair slow transistors with a hot, low supply and fast transistors with a cold, high one. The supply and temperature ranges of the specification (1.14 V to 1.26 V, -40 °C to 125 °C) also allow the crossings below, and the resistor and capacitor corners can fall against the transistor corner. The combiner, serializer, lane and resync benches were run at each of these points and held to the same rows as at the locked corners. The specification sets the swing, eye, latency and jitter rows at the slow corner and the energy row at the typical corner, and every one of them is applied here to every crossing as a design check. Every figure is from the transistor schematic with estimated wire loads.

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
| preemphasis_max (pe_max_db) | at least 10 dB | 12.25 dB | 12.05 dB | 12.08 dB | 12.25 dB |
| preemphasis_step (pe_step_max_db) | at most 2 dB | 1.921 dB | 1.93 dB | 1.931 dB | 1.919 dB |
| preemphasis_monotonic (pe_step_min_db) | at least 0 dB | 0.5372 dB | 0.5486 dB | 0.5488 dB | 0.5348 dB |
| swing (swing_mvppd) | at least 350 mVppd | 434.4 mVppd | 378.8 mVppd | 368.2 mVppd | 442.2 mVppd |
| run time | | 78 s | 66 s | 69 s | 76 s |

## Serializer bench

| Row | Limit | ss_cold | ff_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| serializer_errors (errors) | at most 0 errors | 0 errors | 0 errors | 0 errors | 0 errors |
| serializer_setup (setup_min_ps) | at least 60 ps | 261.1 ps | 285.4 ps | 261 ps | 298 ps |
| serializer_hold (hold_min_ps) | at least 10 ps | 27.98 ps | 20.87 ps | 29.7 ps | 16.75 ps |
| run time | | 40 s | 36 s | 33 s | 37 s |

## Lane bench

| Row | Limit | ss_cold | ff_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| prbs_every_corner (errors) | at most 0 bits | 0 bits | 0 bits | 0 bits | 0 bits |
| prbs_bits (bits) | at least 127 bits | 152 bits | 152 bits | 152 bits | 152 bits |
| eye_height (eye_height_mv) | at least 40 mV | 89.43 mV | 81.94 mV | 78.79 mV | 91.98 mV |
| eye_width (eye_width_ui) | at least 0.5 UI | 0.8321 UI | 0.8866 UI | 0.8862 UI | 0.8379 UI |
| latency (latency_ui) | at most 12 UI | 3.615 UI | 3.478 UI | 3.603 UI | 3.453 UI |
| energy (energy_pj_per_bit) | at most 27 pJ/bit | 7.737 pJ/bit | 8.342 pJ/bit | 7.892 pJ/bit | 9.284 pJ/bit |
| model_eye_height (model_height_error_pct) | at most 20 % | 4.531 % | 2.469 % | 1.747 % | 4.931 % |
| model_eye_width (model_width_error_pct) | at most 20 % | 1.806 % | 0.9296 % | 0.8441 % | 2.167 % |
| jitter (dj_ui, stretch) | at most 0.15 UI | 0.1679 UI (missed, stretch) | 0.1134 UI | 0.1138 UI | 0.1621 UI (missed, stretch) |
| trained post code (post_code) | recorded | 7 | 8 | 8 | 7 |
| model eye height (model_eye_height_mv) | recorded | 85.38 mV | 79.92 mV | 77.41 mV | 87.44 mV |
| model eye width (model_eye_width_ui) | recorded | 0.8171 UI | 0.8784 UI | 0.8787 UI | 0.8197 UI |
| run time | | 494 s | 598 s | 472 s | 631 s |

## Resync bench

| Row | Limit | ss_cold | ff_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| skew (skew_ps) | at most 20 ps | 5.705 ps, worst of 10 | 4.742 ps, worst of 10 | 2.268 ps, nominal | 1.446 ps, nominal |
| delay array skew (skew_delay_array_ps) | recorded | 11.16 ps to 13.57 ps | 10.52 ps to 13.94 ps | 10.64 ps | 6.358 ps |
| run time | | 321 s | 335 s | 72 s | 77 s |

The mismatch samples of the resync bench are these.

| Sample | ss_cold skew_ps | ss_cold skew_delay_array_ps | ff_hot skew_ps | ff_hot skew_delay_array_ps |
|---|---|---|---|---|
| 1 | 3.615 ps | 12.72 ps | 4.09 ps | 12.1 ps |
| 2 | 3.377 ps | 12.85 ps | 4.011 ps | 12.53 ps |
| 3 | 3.208 ps | 11.7 ps | 2.478 ps | 11.78 ps |
| 4 | 3.611 ps | 13.57 ps | 3.101 ps | 11.14 ps |
| 5 | 3.535 ps | 11.16 ps | 4.359 ps | 13.94 ps |
| 6 | 3.928 ps | 12.66 ps | 2.497 ps | 10.56 ps |
| 7 | 2.726 ps | 11.34 ps | 2.683 ps | 10.99 ps |
| 8 | 1.903 ps | 12.66 ps | 2.309 ps | 10.52 ps |
| 9 | 5.705 ps | 11.76 ps | 3.401 ps | 10.56 ps |
| 10 | 3.824 ps | 11.47 ps | 4.742 ps | 13.44 ps |

## Result

Every gating row holds at every crossed point.

These stretch rows are missed, which gates nothing:

- ss_cold, jitter: 0.1679 UI against at most 0.15 UI
- ff_passives_wcs, jitter: 0.1621 UI against at most 0.15 UI

## Running the crossings

You run them with `make crossed`, which calls `benches/crossed.py`. The temperature and supply crossings use `signoff sim` on the locked corner with `--at`. The passive crossings write their own corner header from the PDK under `$PDK_ROOT` (raistep.corners). A deck bench is then run by ngspice with the cells included from circuits/, followed by its post script in the same folder. A command bench such as the lane is given the header, a netlist of the cells in its list and the environment that signoff would set. Up to 4 single runs go at once, and each mismatch run goes alone with 4 samples at a time. Every log is kept under `build/crossed/`. The script rewrites this page and exits non-zero when a gating row fails, a run exits non-zero or a run gives no figures. The crossings are not part of CI, and a full run takes about half an hour.
