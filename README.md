# Raistep

Raistep is a 2 Gb/s NRZ transmitter lane in IHP SG13G2 1.2 V CMOS (1.14 V to 1.26 V, -40 °C to 125 °C). It drives a long board stripline pair through a CML driver with one tap of post-cursor pre-emphasis. The data path runs at full rate. An 8:1 tree of TSPC multiplexers serialises each byte, an E-TSPC retiming latch and delay array make the main and one-UI-late streams as Q and QB, and four E-TSPC latches beside the combiner resynchronise all four streams on one edge of the 2 GHz clock. Because every stream is retimed on that one edge just before the output stage, the Q/QB skew of the single-phase latches does not reach the combiner, so pre-emphasis does not turn latch skew into jitter.

## Block diagram

```
 d[7:0] ──► ser8 ──► retime ──► delay_array ──► txout ─────────────────────────────► txpad x2 ──► txp, txn
 (250 MHz)  7 x tspc_mux2  etspc_latch  L1..L4 (m, mb, p, pb)  4 x etspc_latch resync          200 fF each
            ck250 ck500 ck1g   ck2g          ck2g, ckb              on one ck2g edge
                                                                    └─► combiner: 2 CML predrivers,
 ck250, ck500, ck1g, ck2g ──► clkbuf x4                                 32 slices x 250 uA, post[11:0]
 ibias (100 uA) ─────────────────────────────────────────────────────────► bias mirror

 bench: PRBS7 bytes (50 ohm, 80 ps edges) ─► tx_lane ─► 14 dB coupled RLGC channel ─► far txpad x2 ─► 2 x 50 ohm rppd
```

## Results

Every figure below comes from the transistor schematic (kit devices with junction areas and estimated wire loads, no layout yet) simulated in ngspice 45, in the `signoff run signoff/raistep.toml` of `.ci/run` on a clean clone of this revision. The lane uses post code 10, which the eye budget picks at nominal driver levels. Each lane run compares 152 or 153 PRBS7 bits at the far end after 32 discarded bits, so it shows error-free operation over those bits only and gives no error rate.

| Figure | Limit | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| PRBS7 errors, lane (bits compared) | 0 (at least 127) | 0 (152) | 0 (152) | 0 (153) | 0 (152) | 0 (152) |
| Far-end eye height, lane (mV) | at least 40 at slow, extracted | 99.5 | 106.8 | 91.2 | 98.3 | 99.3 |
| Far-end eye width, lane (UI) | at least 0.5 at slow, extracted | 0.884 | 0.890 | 0.885 | 0.887 | 0.885 |
| Deterministic jitter, lane (UI) | at most 0.15 at slow (stretch) | 0.116 | 0.110 | 0.115 | 0.113 | 0.115 |
| Latency, lane (UI) | at most 12 at slow | 3.50 | 3.63 | 3.43 | 3.55 | 3.53 |
| Energy, lane (pJ/bit) | at most 27 at tt | 8.57 | 7.81 | 9.37 | 7.98 | 7.99 |
| Pre-emphasis at code 12, combiner bench (dB) | at least 10 | 12.19 | 12.17 | 12.17 | 12.15 | 12.16 |
| Largest step between codes, combiner bench (dB) | at most 2 | 1.924 | 1.925 | 1.925 | 1.927 | 1.925 |
| Smallest step between codes, combiner bench (dB) | at least 0 | 0.541 | 0.544 | 0.541 | 0.546 | 0.541 |
| Near-end swing at code 0, combiner bench (mVppd) | at least 350 at slow, extracted | 405 | 442 | 370 | 407 | 403 |
| Post to main unit current, combiner bench (%) | within 0.5 | 0.055 | 0.089 | 0.036 | 0.085 | 0.048 |

With ten fixed-seed mismatch samples at tt, the largest step between codes ranges from 1.904 dB to 1.953 dB (combiner bench, same run). The serializer bench (`signoff sim signoff/raistep.toml serializer --corner tt`, not part of `signoff run`) gives a Q/QB crossing skew of 4.4 ps at the resync outputs at tt against 11.2 ps at the outputs of the first delay-array latch, without mismatch.

Rows that the specification sets on the extracted layout (eye, swing, skew) are met on the schematic only, because txout is not drawn yet, and the lane runs the budget's code rather than a trained one. Every row that is not met yet, and every part of the specification that is not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Setting up and running

You need the tools of this machine kind on the PATH: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the lane at typical (it installs the Python packages first):

```
make lane
```

Pass the tests (unit tests, then `signoff run` on every configuration in `signoff/`, then the pending list):

```
make test
```

`.ci/run` installs the system packages and calls `make test`. `make budget` prints the eye and run-length budget and the latency budget of the lane's clock phases, and `make plots` writes the channel loss plot.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a file. Leaf cells: clkbuf, tspc_mux2, etspc_latch, combiner, txpad. Levels: ser8, delay_array, txout, tx_lane. |
| benches/ | lane.py (the lane bench), combiner.sp (pre-emphasis and swing), serializer.sp (serializer, delay array and resync latches). |
| raistep/ | Python measurement, channel model, eye and latency budgets, plots. |
| tests/ | pytest tests of the measurements, the channel, the budgets and the lane bench. |
| signoff/ | raistep.toml (cells and benches), the locked limits and the pending list. |
| doc/ | Design review table, design failures, plots. |

## Channel

The channel is the project's own coupled RLGC model of an FR4-like stripline pair (εr 4.0, tan δ 0.02, skin-effect conductor loss), 2.09 m long for 14.0 dB of Sdd21 loss at 1 GHz between 100 Ω differential ports, with a flight time of 14.27 ns (the analytic model in `raistep.channel`, and the 50 % point of the written subcircuit's step response in ngspice for the flight). The analytic line is realised for ngspice as a rational fit of each mode's propagation with its delay taken out, followed by a lossless T line. Its tests check the loss at 1 GHz from an ngspice .ac run against 14.0 ± 0.3 dB and its pulse response against an FFT of the analytic Sdd21. The same line at 40 dB closes the noiseless eye at every code, which the eye budget checks. No compliance with any standard is claimed.

![Channel loss](doc/channel_loss.png)

![Far-end eye at typical](doc/far_end_eye.png)

The eye plot is written by the lane bench into its run folder (here the tt lane run of the clean-clone CI run above, 152 bits, schematic), and `make plots` copies it from the last `make lane` run.
