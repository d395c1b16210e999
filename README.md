# Raistep

Raistep is a 2 Gb/s NRZ transmitter lane in IHP SG13G2 1.2 V CMOS (1.14 V to 1.26 V, -40 °C to 125 °C). It drives a long board stripline pair through a CML driver with one tap of post-cursor pre-emphasis, and it trains that tap itself. The data path runs at full rate. Synthesised logic sends PRBS7 bytes at 250 MHz, an 8:1 tree of TSPC multiplexers serialises each byte, an E-TSPC retiming latch and delay array make the main and one-UI-late streams as Q and QB, and four E-TSPC latches beside the combiner resynchronise all four streams on one edge of the 2 GHz clock. Because every stream is retimed on that one edge just before the output stage, the Q/QB skew of the single-phase latches does not reach the combiner, so pre-emphasis does not turn latch skew into jitter. A C++ model of the driver and channel, characterised from the transistors at each corner, closes the training loop around the logic in Verilator.

## Block diagram

```
 logic (rtl/, SystemVerilog)                         transistors (circuits/, SPICE)
 prbs_gen ─16b@125M─► ser16to8 ─d[7:0]@250M─► ser8 ──► retime ──► delay_array ──► txout (drawn) ──────► txpad x2 ──► txp, txn
 regs (APB)                                   7 x tspc_mux2  etspc_latch  L1..L4   4 x etspc_resync    200 fF each
 trainer ─post[11:0]────────────────────────────────────────────────────────────►  on one ck2g edge
   ▲                                          ck250 ck500 ck1g   ck2g    ck2g, ckb  └─► combiner: 2 CML predrivers,
   │ back channel (code, sequence bit, count)                                           32 slices x 245-250 uA
 prbs_chk ◄── two slicers (+20 mV, -20 mV) ◄── far end (model/, C++, through DPI) ◄── 14 dB coupled RLGC channel
 ck250, ck500, ck1g, ck2g ──► clkbuf x4;  ibias (100 uA) ──► bias mirror
```

## Results

Every figure below comes from the run of `.ci/run` on a clean clone of revision 11eee03 (its `signoff run signoff/raistep.toml` and `signoff run signoff/txout.toml`), simulated in ngspice 45. An earlier run on revision c0094bd, whose sources differ only in running the three characterisation decks one after another, gave every figure the same to the last digit. txout, the resync latches and the combiner, is simulated from its extracted layout (Magic's capacitance extraction, with the parallel fingers merged), and every other block from its transistor schematic with junction areas and estimated wire loads. The model figures come from the C++ model characterised in that run. At each corner the lane bench characterises the driver blocks, trains the post code with the logic in Verilator on the C++ model, runs the transistor lane at that code, and runs the model on the same bits with noise and jitter off. Each lane run compares 152 PRBS7 bits at the far end after 32 discarded bits, so it shows error-free operation over those bits only and gives no error rate.

| Figure | Source | Limit | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|---|
| Trained post code | model, Verilator | | 7 | 7 | 7 | 7 | 7 |
| PRBS7 errors (bits compared) | lane, extracted txout | 0 (at least 127) | 0 (152) | 0 (152) | 0 (152) | 0 (152) | 0 (152) |
| Far-end eye height (mV) | lane, extracted txout | at least 40 at slow | 82.2 | 86.8 | 75.4 | 80.1 | 81.7 |
| Far-end eye width (UI) | lane, extracted txout | at least 0.5 at slow | 0.836 | 0.827 | 0.838 | 0.828 | 0.832 |
| Deterministic jitter (UI) | lane, extracted txout | at most 0.15 at slow (stretch) | 0.164 | 0.173 | 0.162 | 0.172 | 0.169 |
| Latency (UI) | lane, extracted txout | at most 12 at slow | 3.48 | 3.59 | 3.41 | 3.52 | 3.50 |
| Energy (pJ/bit) | lane, extracted txout | at most 27 at tt | 8.44 | 7.70 | 9.23 | 7.87 | 7.87 |
| Far-end eye height on the lane's bits (mV) | model | | 78.6 | 83.4 | 72.2 | 76.9 | 77.8 |
| Model against lane, eye height (%) | model and lane | within 20 | 4.4 | 4.0 | 4.2 | 4.0 | 4.7 |
| Model against lane, eye width (%) | model and lane | within 20 | 3.6 | 2.8 | 2.9 | 2.6 | 4.1 |

The block benches, in the same run:

| Figure | Source | Limit | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|---|
| Far-end eye height at the trained code, model bench (mV) | model | at least 40 (project row) | 78.6 | 83.4 | 72.2 | 76.9 | 77.8 |
| Q/QB crossing skew at the resync outputs, worst of ten mismatch samples (ps) | resync bench, extracted txout | at most 20 | 6.53 | 8.22 | 3.40 | 3.55 | 10.71 |
| The same at the delay-array outputs, before resynchronisation (ps) | resync bench, schematic delay array | | 12.2 | 11.4 | 8.5 | 19.2 | 17.8 |
| Pre-emphasis at code 12 (dB) | combiner bench, extracted txout | at least 10 | 11.99 | 11.87 | 11.95 | 11.88 | 11.95 |
| Largest step between codes (dB) | combiner bench, extracted txout | at most 2 | 1.865 | 1.842 | 1.859 | 1.857 | 1.869 |
| Smallest step between codes (dB) | combiner bench, extracted txout | at least 0 | 0.541 | 0.541 | 0.541 | 0.545 | 0.542 |
| Near-end swing at code 0 (mVppd) | combiner bench, extracted txout | at least 350 at slow | 402 | 442 | 366 | 404 | 395 |
| Errors over 64 PRBS7 bits | serializer bench, schematic | 0 (project row) | 0 | 0 | 0 | 0 | 0 |
| Smallest setup margin of the retiming latch (ps) | serializer bench, schematic | at least 60 (project row) | 283 | 258 | 299 | 266 | 276 |
| Smallest hold margin of the retiming latch, L1 and L3 (ps) | serializer bench, schematic | at least 10 (project row) | 20.4 | 31.6 | 15.8 | 26.2 | 21.5 |

With ten fixed-seed mismatch samples at tt, the largest step between codes ranges from 1.839 dB to 1.881 dB. `signoff run signoff/txout.toml` finds no DRC violation in txout, matches its layout to circuits/txout.sp (488 devices, 22 ports) and reads a swing of 441.9 mVppd at slow for its own row. The logic bench (Verilator, closed on the model characterised at tt) passes its seven cases with no failed check, and the reset test in Icarus sees no unknown output. Each of the four planted faults fails its check in the same run:

| Fault | Check | Result |
|---|---|---|
| Post pairs left uncrossed, in the schematic and the layout | model_eye_trained | the model's eye falls to 22.8 mV to 25.1 mV |
| Slice 11's select copied from slice 10, in the schematic and the layout | preemphasis_step | the largest step rises to 3.36 dB to 3.40 dB |
| A trainer that takes the first clean code | logic_bench | the logic bench counts 3 failed checks |
| One resync latch left off the ck H-tree in the layout | LVS of txout | the layout's ck misses the four gates of that latch |

The serializer's clock-phase windows are in doc/margins.md, and every bench at the crossed corners (ss at -40 °C, ff at 125 °C and 1.14 V, and each process against the opposite passive corner) is in doc/crossed_corners.md, where every gating row holds. Both were run on the schematic before txout was drawn.

The trained code is the middle of the longest run of codes whose window of 1016 bits is error-free at both slicers (codes 3 to 12 at every corner), so it centres on margin rather than on the largest eye. At code 7 the stretch jitter row is not met. Every row that is not met yet, and every part of the specification that is not built yet, is listed with its reason in `signoff/pending`, which CI prints.

![Far-end eye at the slow corner](doc/far_end_eye.png)

![Training trace at the slow corner](doc/training_trace.png)

The eye and the training trace are written by the lane bench into its run folder (here the slow lane run above, with the extracted txout and training on the model), and `make plots CORNER=slow` copies them from the last `make lane CORNER=slow` run.

## Layout of txout

txout, the four resync latches and the combiner, is the one drawn block, because the wiring between the latches and the predrivers and the latches' clock net set the skew that the technique depends on. `layout/txout.py`, a klayout.db script that `make gds` runs in KLayout, places the kit's PCells and draws every wire with plain coordinates into build/gds/txout.gds. From left to right it holds the four latches in a column, clocked through a balanced H-tree of ck, then the main and post predrivers with the bias reference and its 1 pF MIM capacitor below them, then the 32 output slices on an 8 µm pitch with their buses on Metal3 and the two 50 Ω loads at the far end. The slice is drawn by one function in two cells that differ only in the tail, which is 2 % narrower in the twelve slices that can take the post tap, and the slices are placed 32 times in a loop. Each latch reaches its predriver input over a route of the same length. The block is 357 µm by 63.6 µm (22,705 µm² as signoff measures it).

Magic's extraction of txout (from `make extract`, the netlist that the CI run above simulated) finds 2090 fF of wiring capacitance: 160 fF and 158 fF on txp and txn, 125 fF to 127 fF on each of the four predriver outputs that run along the slices, 16 fF on ck and 3.84 fF to 3.89 fF on each latch output. `make extract` runs `signoff extract` and then `layout/merge_fingers.py`, which joins the fingers that Magic writes as separate transistors back into multi-finger devices, and every bench that holds txout simulates that netlist. `signoff/txout.toml` checks txout alone: DRC in the kit's KLayout deck, LVS against circuits/txout.sp, the extraction, and the swing at code 0 at the slow corner.

![txout layout](doc/txout_layout.png)

`make layout-plot` writes the plot from the GDS with the klayout module of `$PYTHON_EXE`.

## Setting up and running

You need the tools of this machine kind on the PATH: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with the kit's PCells, Magic and Netgen (which `signoff` calls for the extraction and LVS), Verilator, Icarus Verilog, g++ with FFTW (libfftw3-dev), Python 3.11, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the lane at typical (it installs the Python packages and builds the model and the logic testbench first):

```
make lane
```

Pass the tests (the model tests, then the unit tests beside `signoff run` on every configuration in `signoff/`, then the pending list):

```
make test
```

`.ci/run` installs the system packages and calls `make test`, which runs the unit tests beside the sign-off of both configurations. It took 29.3 minutes (1755 s) on 8 cores in the run above, of which `signoff run signoff/raistep.toml` spent 1283 s on its rows and 430 s on its faults. `make flow` runs the logic once through the stock OpenROAD flow, which CI runs as the bench `flow`. `make budget` prints the eye and run-length budget and the latency budget of the lane's clock phases, and `make plots` writes the channel loss plot. `make margins` scans the serializer's clock phases at the slow and fast corners (doc/margins.md), and `make crossed` runs the benches at the crossed corners (doc/crossed_corners.md). `make long-runs` sends 10^6 bits of PRBS7 and of PRBS15 through the model at every corner under stated noise and jitter, draws the bathtub at the slow corner, sweeps the line's loss from 12 dB to 24 dB and runs one transistor lane at the slow corner's largest loss (doc/long_runs.md, about 35 minutes on two cores). None of these is part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a file. Leaf cells: clkbuf, tspc_mux2, etspc_latch, txout (drawn, holding etspc_resync and combiner, whose one slice subcircuit is placed 32 times), txpad. Levels: ser8, delay_array, tx_lane. |
| layout/ | txout.py (the klayout.db layout script of txout), merge_fingers.py (finger merge of its extraction) and plot.py (the layout plot). |
| rtl/ | The logic: prbs_gen, ser16to8, prbs_chk, regs, trainer, post_decoder, rst_sync and the top raistep_logic. Ports and registers are in doc/datasheet.md. |
| flow/ | The logic's design files for the stock OpenROAD flow: config.mk, the constraints raistep_logic.sdc and its hooks (doc/logic.md). |
| model/ | The C++ driver and channel model, its command-line tool, its DPI functions and its tests (model/README.md). |
| ibis/ | The IBIS-AMI model: raistep.ibs, raistep_tx.ami, the AMI library source with its per-corner driver data, and the channel as a Touchstone file, with their generators (ibis/README.md). |
| benches/ | lane.py (the lane and model benches), combiner.sp, serializer.sp, resync.sp, logic_tb.sv and logic.py (the logic testbench on the model), logic_reset_tb.sv and logic_reset.py (the reset test in Icarus), flow.py (the logic through the OpenROAD flow), margins.py, crossed.py and long_runs.py. |
| raistep/ | Python measurement, channel model, characterisation, eye and latency budgets, corner headers, plots. |
| tests/ | pytest tests, test cases (tests/cases/) and the planted faults (tests/faults/). |
| signoff/ | raistep.toml (cells, benches, project rows and faults), txout.toml (the drawn block alone), the locked limits and the pending list. |
| doc/ | Design review table, logic, margins, crossed corners, long runs, design failures, plots. |

## Channel

The channel is the project's own coupled RLGC model of an FR4-like stripline pair (εr 4.0, tan δ 0.02, skin-effect conductor loss), 2.09 m long for 14.0 dB of Sdd21 loss at 1 GHz between 100 Ω differential ports, with a flight time of 14.27 ns (the analytic model in `raistep.channel`, and the 50 % point of the written subcircuit's step response in ngspice for the flight). The analytic line is realised for ngspice as a rational fit of each mode's propagation with its delay taken out, followed by a lossless T line. Its tests check the loss at 1 GHz from an ngspice .ac run against 14.0 ± 0.3 dB and its pulse response against an FFT of the analytic Sdd21. The same line at 40 dB closes the noiseless eye at every code, which the eye budget checks. No compliance with any standard is claimed.

![Channel loss](doc/channel_loss.png)

