# Raistep 2 Gb/s NRZ transmitter lane

Raistep is a 2 Gb/s NRZ transmitter lane in IHP SG13G2 1.2 V CMOS for 1.14 V to 1.26 V and -40 °C to 125 °C. It drives a long board stripline pair through a CML output stage with one tap of post-cursor pre-emphasis, and it trains that tap itself over a back channel. Synthesised logic sends bytes at 250 MHz. An 8:1 tree of TSPC multiplexers serialises them, an E-TSPC retiming latch and a delay array make the main stream and the one-UI-late post stream as Q and QB, and four E-TSPC latches beside the combiner resynchronise all four streams on one edge of the 2 GHz clock. Because every stream is retimed on that one edge just before the output stage, the Q/QB skew that the serializer and delay array build up does not reach the combiner. The resync latches add a Q/QB skew of their own, which does reach it (at worst 8.62 ps at fs over ten mismatch samples, within the specification's 20 ps). The lane ships with an IBIS-AMI model that places the edges of each stream by their measured differential crossing delays.

## Block diagram

```
              ck250, ck500, ck1g            ck2g
                      │                       │
                  clkbuf x3                clkbuf
                      │            ┌──────────┴─┐
                      ▼            ▼            ▼
 d[7:0] @250 MHz ──► ser8 ──► delay_array ──► txout ──► txp, txn ──► board line
                                                ▲
 post[11:0] from the logic, ibias (100 µA) ─────┘
```

delay_array holds the retiming latch and the four latches L1 to L4 that make the main and post streams, with its local clocks ckt and ckb. txout holds the four resync latches, the main and post CML predrivers, the 32 output slices of 250 µA and the bias reference. The supplies are vddck for the clock buffers, vdddig for ser8, the retiming latch, the delay array and txout's four resync latches, and vddtx for the rest of txout and the pads, with vss common.

The logic (rtl/) generates PRBS7, PRBS15 or PRBS31, serialises 16 bits to the byte d[7:0], runs the far-end checker of the same pattern with its two margin slicers, and trains the post code over a back channel. It is placed and routed by the kit's stock OpenROAD flow.

## Pins of the transmitter

The transmitter is the subcircuit tx_lane (circuits/tx_lane.sp).

| Pin | Direction | Description |
|---|---|---|
| d0 to d7 | in | Byte from the logic, bit 0 first on the line. It must be stable while ck250 is high. |
| ck250, ck500, ck1g, ck2g | in | Clocks at 250 MHz, 500 MHz, 1 GHz and 2 GHz, each through its own clock buffer |
| post0 to post11 | in | Thermometer post code, post[i] high when the code is above i. Static during data. |
| ibias | in | Reference current, 100 µA into the pin at about 0.75 V |
| txp, txn | out | CML output pair with 50 Ω loads to vddtx on chip, 200 fF pads with 2 kV ESD diodes |
| vddck | supply | Clock buffers |
| vdddig | supply | Serializer, retiming latch, delay array and txout's four resync latches |
| vddtx | supply | txout's predrivers, output slices, 50 Ω loads and bias reference, and the pads' ESD diodes |
| vss | ground | Common ground |

The three supplies are 1.2 V ±5 %. They are separate pins so that the clock and latch supply noise stays off the output stage's rail. Inside tx_lane, txout has its own supply pins, and vddlat is tied to vdddig.

| txout pin | Feeds | Wiring |
|---|---|---|
| vddlat | The four resync latches | Metal1 and Metal2 strap along the latch column |
| vdd | Both predrivers' 200 Ω loads and the two 50 Ω output loads | TopMetal1 rail with via farms down to each load head |
| vss | Slice tails, predriver tails, bias reference and latches | TopMetal1 band over the slice tails, entered at the array's centre beside the reference, and a separate TopMetal1 path for the predrivers and latches |

### Clock and data timing

All offsets are at the clock sources' mid-swing and scale with the unit interval (UI, 500 ps at 2 Gb/s). The testbenches drive every clock and data pin through 50 Ω.

| Signal | Timing at 2 Gb/s | Error-free window at slow (ps) | Error-free window at fast (ps) | Edge, 20 % to 80 % |
|---|---|---|---|---|
| ck250 | Rising edge loads the byte (reference) | | | 80 ps |
| ck500 | Rising edge 590 ps after ck250 rises | 243 to 843 | 321 to 862 | 80 ps |
| ck1g | Rising edge 900 ps after ck250 rises | 734 to 1047 | 753 to 1163 | 40 ps |
| ck2g | Rising edge 20 ps after ck250 rises | -127 to 186 | -243 to 164 | 40 ps |
| d0 to d7 | Change only from 0.2 ns to 1.6 ns after ck250 falls | 63 to 2793 after ck250 falls | 51 to 2840 after ck250 falls | 80 ps |

Each window is the range over which one phase can move, with the others held, before the serializer bench's 64 PRBS7 bits show an error, found to 5 ps. The windows come from `make margins` on revision 48198ab, with the delay array extracted and the phases as in the table (doc/margins.md has every run). Every phase lies at least 143.75 ps inside both windows: ck500 253.1 ps (late side at slow), ck1g 146.9 ps (late side at slow and early side at fast) and ck2g 143.75 ps (late side at fast). The windows common to both corners are 321 to 843 ps for ck500, 753 to 1047 ps for ck1g and -127 to 164 ps for ck2g, whose middles are 582, 900 and 18 ps, so each phase sits within 8 ps of the middle of its common window. The scan carries no mismatch; the serializer bench's hold under mismatch is in the timing margins below.

The logic launches d[7:0] on the falling edge of clk250. The flow's constraints assume that ck250 at the serializer is aligned with clk250 at the logic's clock port within 100 ps either way. They also assume that the duty cycle of clk250 lies within 45 % to 55 %, and the external registers of the APB, back-channel and slicer ports are timed against clk125_o at its port.

## Logic ports

The logic's top is raistep_logic (rtl/raistep_logic.sv).

| Port | Direction | Width | Clock | Meaning |
|---|---|---|---|---|
| clk250_i | in | 1 | | 250 MHz clock |
| rst_ni | in | 1 | async | Reset, active low |
| psel_i, penable_i, pwrite_i | in | 1 each | clk125_o | APB control |
| paddr_i | in | 8 | clk125_o | APB byte address |
| pwdata_i | in | 32 | clk125_o | APB write data |
| prdata_o | out | 32 | clk125_o | APB read data |
| pready_o | out | 1 | | Always high |
| pslverr_o | out | 1 | | Always low |
| clk125_o | out | 1 | | clk250 divided by two, for the APB master and the far end |
| d_o | out | 8 | clk250 falling | Byte to ser8, bit 0 first on the line |
| post_o | out | 12 | clk125_o | Thermometer post code to the combiner |
| req_valid_o | out | 1 | clk125_o | Back-channel request, one cycle |
| req_code_o | out | 4 | clk125_o | Code of the request |
| req_seq_o | out | 1 | clk125_o | Sequence bit of the request |
| rsp_valid_i | in | 1 | clk125_o | Back-channel reply, one cycle |
| rsp_count_i | in | 16 | clk125_o | Error count of the reply |
| rsp_code_i, rsp_seq_i | in | 4, 1 | clk125_o | Code and sequence bit that the reply answers |
| far_hi_i, far_lo_i | in | 16 each | clk125_o | Received bits from the +20 mV and -20 mV slicers, first bit in bit 0 |
| far_req_valid_i, far_req_code_i, far_req_seq_i | in | 1, 4, 1 | clk125_o | Request arriving at the far-end checker |
| far_rsp_valid_o, far_rsp_count_o, far_rsp_code_o, far_rsp_seq_o | out | 1, 16, 4, 1 | clk125_o | Reply from the far-end checker |

The near-end and far-end halves are joined only through the back-channel ports, so you can place a back channel with its own latency between them.

## Registers

The registers are 32 bits wide at word addresses on APB, and pready is always high. Unused bits read as zero. An unmapped address reads as zero, ignores writes and raises pslverr in the access phase.

| Address | Name | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | control | [0] start | W | 0 | Write 1 to start training. Reads as 0. Refused while the trainer is busy, or with manual set. |
| 0x00 | control | [1] manual | RW | 0 | Drive post[11:0] from the manual code instead of the trainer. Setting it while the trainer is busy aborts the sweep. |
| 0x04 | manual_code | [3:0] | RW | 0 | Manual post code. A write above 12 is stored and read back as 12. |
| 0x08 | window | [15:0] | RW | 1016 | Bits counted for each code. |
| 0x0c | settle | [15:0] | RW | 64 | clk125 cycles between applying a code and requesting its count. |
| 0x10 | timeout | [15:0] | RW | 512 | clk125 cycles to wait for a reply. |
| 0x14 | status | [0] busy, [1] done, [2] fail, [3] timeout, [4] refused, [5] aborted | R | 0 | Training state. done is set when training ends by any path. refused is set when a start or a pattern write is refused, and aborted when manual mode ended a sweep. The next start that is taken clears both. |
| 0x18 | code | [3:0] | R | 0 | Code under test while busy, then the trained code. After an abort it is the code applied before start. |
| 0x1c | errors | [15:0] | R | 0 | Error count of the last accepted reply, each wrong bit counted once, saturating at 65535. |
| 0x20 | pattern | [1:0] | RW | 0 | 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS15 (x^15 + x^14 + 1), 2 PRBS31 (x^31 + x^28 + 1), for the generator and the checker alike. A write of 3, or any write while busy, is refused. |

The trainer never leaves done set with a code from a partial sweep. It ends in one of four ways:

| Ending | done | fail | timeout | aborted | Code applied |
|---|---|---|---|---|---|
| A clean run was found | 1 | 0 | 0 | 0 | The middle of the longest clean run, the lowest run on a tie |
| No code was clean | 1 | 1 | 0 | 0 | 0 |
| Three requests for one code went unanswered | 1 | 0 | 1 | 0 | 0 |
| Manual mode was written while busy | 1 | 1 | 0 | 1 | The code before start in the code register, the manual code on post[11:0] |

Note that a window of 0 counts no bits, so every code reads as error-free. Use a window of at least 64 bits, a multiple of 127 bits for PRBS7 (1016 is eight periods), so that every pattern is counted equally.

## Training

You train the post code with the logic's registers, over a back channel that carries each code's error count from the far-end checker to the trainer:

1. Release rst_ni with clk250_i running, and wait a few clk125 cycles for both reset synchronisers.
2. Keep control[1] (manual) clear, write the pattern that the link is to carry, and leave window, settle and timeout at their reset values (1016 bits, 64 and 512 clk125 cycles) unless your back channel is slower.
3. Write 1 to control[0] (start).
4. Poll status until done is set. The trainer then holds the trained code on post[11:0], and the code register reads it.
5. Check fail, timeout and refused. With fail set no code was error-free, and with timeout the back channel went silent. In both cases the code stays at 0. With refused set a start or a pattern write was not taken.

For each code from 0 to 12 the far-end checker counts a bit as an error unless both margin slicers (+20 mV and -20 mV) agree with it, so an error-free code leaves at least 40 mV of eye. Once locked, the checker compares the line with a reference that runs free, so each wrong bit counts once, and every bit counts as an error while it is unlocked. The trainer applies the middle of the longest run of error-free codes. doc/logic.md describes the request and reply protocol, the retries, and how the checker locks, loses lock and repeats a window.

You can set the code by hand instead: set control[1] and write manual_code. A code above 12 is held at 12. Setting control[1] during a sweep aborts it, as the table above gives.

The lane bench trains on the C++ model in Verilator before it runs the transistors. The model adds 3 mV rms of noise at the slicers and 1 ps rms of clock jitter during training, so a code needs about three sigma of margin beyond the slicers to count as error-free. In the run below the clean run is codes 4 to 12 at every corner, so every corner trains to code 8. The codes at the low end of the run see one or two errors in a window, so the code can move by one between revisions as the training noise falls on other bits.

![Training trace at the slow corner](training_trace.png)

The trace is the error count of each code in training at the slow corner, from the lane bench's training on the model characterised in that run.

## Electrical characteristics

Every figure in this section comes from the run of `.ci/run` on a clean clone of revision aeab62e, unless a table names another run. Its `signoff run signoff/raistep.toml` ran each bench at the corners that its rows name: the lane, model, combiner, serializer and resync benches at all five corners, lane_2g5 at tt and slow, and lane_1g at the fast corner at 125 °C. The delay array (with the retiming latch) and txout (the resync latches, predrivers, output stage and bias) are simulated from their extracted layouts, with Magic's capacitance extraction and its parallel fingers merged, and every other block from its transistor schematic with junction areas and estimated wire loads. Model figures come from the C++ model characterised from the transistors in the same run. The lane runs send PRBS7 at 2 Gb/s through the pads and the 14 dB channel and compare 152 bits at the far end after 32 discarded bits, so they show error-free operation over those bits only.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 °C | typical |
| slow | ss | 1.14 V | 125 °C | worst case |
| fast | ff | 1.26 V | -40 °C | best case |
| sf | sf | 1.14 V | 125 °C | typical |
| fs | fs | 1.14 V | -40 °C | typical |

### Lane at 2 Gb/s

| Parameter | Source | Limit | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|---|
| Trained post code | model, Verilator | | 8 | 8 | 8 | 8 | 8 |
| PRBS7 errors (bits compared) | lane, extracted delay array and txout | 0 (at least 127) | 0 (152) | 0 (152) | 0 (152) | 0 (152) | 0 (152) |
| Far-end eye height (mV) | lane, extracted delay array and txout | at least 40 at slow | 89.5 | 90.8 | 86.2 | 87.0 | 89.4 |
| Far-end eye width (UI) | lane, extracted delay array and txout | at least 0.5 at slow | 0.885 | 0.882 | 0.886 | 0.883 | 0.884 |
| Far-end deterministic jitter (UI) | lane, extracted delay array and txout | at most 0.15 at slow (stretch) | 0.115 | 0.118 | 0.114 | 0.117 | 0.116 |
| Latency, load edge to near-end pads (UI) | lane, extracted delay array and txout | at most 12 at slow | 3.48 | 3.59 | 3.42 | 3.52 | 3.50 |
| Energy per bit (pJ) | lane, extracted delay array and txout | at most 27 at tt | 8.51 | 7.76 | 9.30 | 7.93 | 7.93 |
| Far-end eye height on the lane's bits (mV) | model | at least 40 (project row) | 85.6 | 87.1 | 82.6 | 83.6 | 85.0 |
| Far-end deterministic jitter on the lane's bits (UI) | model | | 0.131 | 0.135 | 0.129 | 0.135 | 0.133 |
| Model against lane, eye height (%) | model and lane | within 20 | 4.4 | 4.1 | 4.1 | 3.9 | 5.0 |
| Model against lane, eye width (%) | model and lane | within 20 | 1.9 | 1.9 | 1.7 | 2.1 | 1.9 |
| Model against lane, deterministic jitter (%) | model and lane | within 20 (project row) | 14.6 | 14.0 | 13.4 | 15.8 | 14.4 |
| Model's near-end edge times against the code-12 transient (ps) | model and characterisation, extracted delay array and txout | at most 8 (project row) | 4.8 | 5.2 | 5.5 | 4.8 | 5.3 |

The model's jitter is the peak-to-peak spread of its folded 0 V crossings on the lane's own bits, measured as the lane's is. The model places each edge by the differential crossing delay of its stream and data direction at the pads, measured at code 12 by the characterisation in each run (table below), and its one step shape misses the edge on which both streams switch by about 4.5 ps, which sets most of the edge-time figure. The fault pad_delays_swapped, which writes the main and post delays in each other's place, moves that figure to 11.7 ps to 16.2 ps.

| Differential crossing delay from the resync clock edge (ps) | Source | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| Resync outputs, main stream, rising and falling | characterisation, extracted delay array and txout | 52.0, 52.4 | 73.1, 73.7 | 38.2, 38.4 | 59.9, 60.3 | 58.6, 59.0 |
| Resync outputs, post stream, rising and falling | characterisation, extracted delay array and txout | 51.6, 52.1 | 73.2, 73.7 | 38.1, 38.3 | 59.4, 59.9 | 58.2, 58.7 |
| Pads, main stream, rising and falling | characterisation, extracted delay array and txout | 138.7, 138.6 | 170.0, 170.0 | 119.7, 119.5 | 149.7, 149.1 | 145.4, 144.7 |
| Pads, post stream, rising and falling data | characterisation, extracted delay array and txout | 131.2, 131.3 | 161.7, 162.2 | 113.8, 113.5 | 142.0, 141.7 | 137.7, 137.3 |
| Output capacitance of each leg with its pad (fF) | characterisation, extracted txout | 1000.7 | 1033.2 | 978.5 | 1024.9 | 1001.7 |

These delays come from the characterisation's code-12 transient at each corner, on nominal devices. The main and post streams leave the resync latches within 0.5 ps of each other, and rising and falling data of one stream differ by 0.6 ps at most, so on nominal devices the resynchronisation leaves almost no duty-cycle distortion (under mismatch see Resync timing below). The post stream reaches the pads 5.9 ps to 8.3 ps before the main one. Its predriver drives twelve pairs against the main one's thirty-two, and the offset comes mostly from the extracted wiring, since txout's schematic gives 1.4 ps at tt.

### Bit rates

The lane also runs at 1.0 and 2.5 Gb/s on the same circuits. Only the clocks change: every clock period, clock phase and data launch window of the lane deck scales with the unit interval, and the driver is characterised and the code trained at that rate. At 1.0 Gb/s the dynamic nodes of the TSPC multiplexers in the serializer hold for up to 4 ns, so CI runs that rate at the fast corner moved to 125 °C, where they leak most (row prbs_1g). At 2.5 Gb/s the half period shrinks to 200 ps, so CI runs it at the slow corner (row prbs_2g5_slow) beside the stretch row prbs_2g5 at tt.

| Rate, corner | Row | Code | PRBS7 errors (bits) | Eye height (mV) | Eye width (UI) | Jitter (UI) | Energy (pJ/bit) | Model eye height (mV) |
|---|---|---|---|---|---|---|---|---|
| 1.0 Gb/s, fast at 125 °C | prbs_1g | 6 | 0 (143) | 178.3 | 0.944 | 0.056 | 17.57 | 177.8 |
| 2.0 Gb/s, slow | prbs_every_corner | 8 | 0 (152) | 90.8 | 0.882 | 0.118 | 7.76 | 87.1 |
| 2.5 Gb/s, slow | prbs_2g5_slow | 10 | 0 (153) | 69.0 | 0.891 | 0.109 | 6.40 | 66.3 |
| 2.5 Gb/s, tt | prbs_2g5 (stretch) | 10 | 0 (153) | 68.2 | 0.884 | 0.116 | 7.05 | 65.6 |

`make rates` (doc/rates.md, revision d14c778, 62 minutes on three cores, before the launch latches of the delay array changed) runs all three rates at the five corners. Every one of its fifteen runs trained (code 6 at 1.0 Gb/s, 8 or 9 at 2.0 Gb/s and 11 at 2.5 Gb/s) and carried its 142 to 153 compared bits with no error, and the smallest far-end eye was 173.6 mV at 1.0 Gb/s (fast), 89.3 mV at 2.0 Gb/s (tt) and 67.0 mV at 2.5 Gb/s (sf). Energy per bit falls with the rate, from 14.5 to 17.2 pJ at 1.0 Gb/s to 6.4 to 7.7 pJ at 2.5 Gb/s, because the CML output stage draws its current at every rate.

### Output stage and pre-emphasis

| Parameter | Source | Limit | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|---|
| Near-end swing at code 0 (mVppd) | combiner bench, extracted txout | at least 350 at slow | 402 | 422 | 383 | 403 | 396 |
| Pre-emphasis at code 12 (dB) | combiner bench, extracted txout | at least 10 | 11.98 | 11.86 | 11.96 | 11.85 | 11.92 |
| Largest step between codes (dB) | combiner bench, extracted txout | at most 2 | 1.863 | 1.840 | 1.860 | 1.852 | 1.862 |
| Smallest step between codes (dB) | combiner bench, extracted txout | at least 0 | 0.542 | 0.542 | 0.541 | 0.545 | 0.542 |
| Q/QB crossing skew at the resync outputs, worst of ten mismatch samples (ps) | resync bench, extracted delay array and txout | at most 20; project row at most 5, not met | 4.92 | 5.53 | 2.75 | 4.68 | 7.97 |
| The same at the delay-array outputs, before resynchronisation, over the ten samples (ps) | resync bench, extracted delay array | | 26.8 to 29.2 | 37.0 to 40.2 | 19.5 to 21.0 | 25.7 to 28.1 | 32.7 to 34.9 |

The swing and steps are measured at the near-end pads into a 100 Ω differential termination, with the data clocked through the resync latches. The step from code 11 to 12 rests on the 2 % narrower tails of the post-capable slices, so its mismatch row runs ten fixed-seed samples at tt, slow and fs. In the samples of commit 1f43ad3, whose runs were read step by step, the largest step was always the one from 11 to 12. In the CI run the largest step ranges from 1.832 dB to 1.893 dB at tt, from 1.814 dB to 1.863 dB at slow and from 1.826 dB to 1.893 dB at fs, so the worst sample leaves 0.107 dB to the limit. The far end is two rppd legs whose length is set at each corner so that each reads 50 Ω (50.00 Ω to two decimals in every one of these runs), because a receiver on another die does not follow the transmitter's corner. The near-end loads are drawn in txout and follow the corner (54.9 Ω at slow, 45.6 Ω at fast), so the fast corner has the smallest swing.

## Energy per bit

The lane bench feeds each supply domain of tx_lane from its own source, and the reference current from a fourth, and averages each over the run after start-up. The figures are in pJ/bit at 2 Gb/s, with PRBS7 at code 8, from the same run.

| Domain | Blocks | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| vddtx | Predrivers, output stage (32 x 250 µA), bias mirror | 7.22 | 6.63 | 7.83 | 6.76 | 6.77 |
| vddck | Four clock buffers | 0.72 | 0.62 | 0.82 | 0.65 | 0.64 |
| vdddig | Serializer, retiming latch, delay array, resync latches | 0.51 | 0.45 | 0.58 | 0.46 | 0.46 |
| Reference | 100 µA into ibias, from 1.2 V | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 |
| Total | | 8.51 | 7.76 | 9.30 | 7.93 | 7.93 |

The output stage's 8 mA alone is 4.8 pJ/bit at 1.2 V. The logic is not included.

## Timing margins

| Margin | Source | Limit | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|---|
| Setup of the retiming latch, smallest (ps) | serializer bench, extracted delay array | at least 60 (project row) | 339 | 325 | 349 | 328 | 334 |
| Hold of the retiming latch, L1, L2 and L3, smallest (ps) | serializer bench, extracted delay array | at least 10 (project row) | 46.8 | 64.5 | 33.7 | 54.6 | 50.8 |
| Hold of the retiming latch, L1, L2 and L3 on the lane's phases, fed from ser8, worst of ten mismatch samples (ps) | resync bench, extracted delay array and txout | at least 30 (project row delay_array_hold; serializer_hold_mismatch holds 10 at tt and fast on the same runs) | 44.3 | 63.1 | 32.5 | 52.2 | 48.9 |
| Errors over 64 PRBS7 bits through the serializer and resync latches | serializer bench, extracted delay array | 0 (project row) | 0 | 0 | 0 | 0 | 0 |

The serializer bench runs nominal at each corner. The mismatch samples of the data path run on the resync bench, where ser8 feeds the delay array on the lane's phases, and every one of its fifty samples had no stream error (row resync_errors).

### Resync timing

The resync bench (benches/resync.sp) drives ser8, the delay array and txout from the lane's clock buffers, clock phases and data launch, so the data reaches the resync latches where the lane puts it at each corner. One transient of each mismatch sample gives the single-ended and differential crossings before and after resynchronisation, the holds of the retiming latch and L1 to L3, the stream errors, and the resync window. The differential figures time the zero crossings of dm - dmb and dp - dpb (and m - mb and p - pb before resynchronisation) from the resync clock over 69 bits at the lane's phase. The distortion is the mean rising delay minus the mean falling delay, the spread is the peak-to-peak range of one edge direction, and the offset is the post crossing minus the main one at the clock edges where both streams change. The zero-crossing error is the level at which the mean rising and mean falling edges of the differential eye meet, the figure by which "Pre-emphasis transmitter (0.007 mm², 8 Gbit/s, 0–14 dB) with improved data zero-crossing accuracy in 65 nm CMOS" (Electronics Letters, 2013) judges its resynchronisation in its section "Pre-emphasis transmitter with improved data zero-crossing accuracy". A missing or extra crossing fails each figure.

| Worst of ten mismatch samples | Source | Limit | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|---|
| Differential duty-cycle distortion at the resync outputs (ps) | resync bench, extracted delay array and txout | at most 1 (project row, not met) | 1.25 | 1.64 | 0.98 | 1.63 | 1.50 |
| The same at the delay-array outputs, before resynchronisation (ps) | resync bench | | 6.56 | 9.11 | 4.91 | 7.17 | 7.53 |
| Spread of the differential crossings at the resync outputs (ps) | resync bench | at most 2 (project row) | 0.99 | 0.82 | 0.75 | 1.04 | 0.99 |
| The same at the delay-array outputs (ps) | resync bench | | 0.67 | 0.81 | 0.53 | 0.71 | 0.79 |
| Offset of the post crossings from the main ones at the resync outputs (ps) | resync bench | at most 3 (project row) | 1.59 | 2.28 | 1.27 | 1.84 | 1.87 |
| The same at the delay-array outputs (ps) | resync bench | | 6.38 | 8.91 | 4.77 | 7.01 | 7.42 |
| Zero-crossing error of the differential eye at the resync outputs, largest magnitude (mV) | resync bench | | 38.6 | 34.4 | 41.2 | 39.8 | 39.1 |
| The same at the delay-array outputs (mV) | resync bench | | 144.6 | 136.2 | 143.1 | 133.5 | 137.4 |
| Q/QB crossing skew at vdd/2 at the resync outputs (ps) | resync bench | at most 20; project row at most 5, not met | 4.92 | 5.53 | 2.75 | 4.68 | 7.97 |
| The same at the delay-array outputs (ps) | resync bench | | 29.2 | 40.2 | 21.0 | 28.1 | 34.9 |
| Largest crossing movement with the data 30 ps later (ps) | resync bench | at most 2 (project row) | 0.54 | 0.19 | 0.55 | 0.35 | 0.33 |
| Largest crossing movement with the data 30 ps earlier (ps) | resync bench | at most 2 (project row) | 0.55 | 0.75 | 0.38 | 0.55 | 0.59 |
| Stream errors over 69 bits at the lane's phase, with missing or extra crossings | resync bench | 0 (project row) | 0 | 0 | 0 | 0 | 0 |

Every figure in this table comes from the fifty mismatch samples of the resync bench in the clean-clone CI run of e3011f2, on the extracted delay array and txout. The zero-crossing error is taken from each stream's own eye and is signed, positive where the mean edges meet above 0 V. The samples' data reached the resync inputs 164.7 ps to 171.8 ps before the opening edge at tt, 133.7 ps to 141.7 ps at slow and 189.2 ps to 194.4 ps at fast. Note that the bench gives the delay array and txout their 2 GHz clocks from two buffers, so that it can step the resync clock, and the two buffers draw their own mismatch: the resync clock moved by up to 5.1 ps against the delay array's in the samples, where the lane has one net. The window rows show that no crossing moves by more than 0.75 ps over a 30 ps step, so this moves the figures by much less than their limits.

The resync latches remove the distortion that the delay array's E-TSPC latches put between rising and falling data, while their own single-ended skew is larger than the differential distortion that it leaves, because the two latches of a pair shift the crossing level rather than the crossing time. Under mismatch the two latches of a pair move their edges independently, so the distortion reaches 1.5 ps to 1.6 ps in some samples at slow, sf and fs against the project's 1 ps row, which stands in signoff/pending (doc/failures/resync_dcd_mismatch.md). At tt two samples run again with a 5 ps largest time step moved the distortion by at most 0.09 ps against the 10 ps step (`signoff sim ... resync --corner tt --samples 2 --at max_step=5p` on e090cd7, before the launch latches changed), so the 1 ps row is not set by the step.

The window is measured in the same transient by sending one byte three times, at the lane's phase, with the resync clock 30 ps earlier (the data 30 ps later) and 30 ps later, and comparing each crossing with the same bit at the lane's phase. `make window` (doc/resync_window.md) scans the whole window at every corner:

| Window of the data at the resync inputs, from the lane's phase (ps) | Source | tt | slow | fast | sf | fs | slow, 2.5 Gb/s |
|---|---|---|---|---|---|---|---|
| Setup side, first step at which a crossing moves 2 ps from the plateau | `make window` on c257820, nominal | +130 | +80 | beyond +130 | +130 | +130 | +20 |
| Hold side, the same | `make window` on c257820, nominal | -100 | -130 | -80 | -100 | -100 | -130 |
| Lane's phase from the plateau | `make window` on c257820, nominal | 0.24 | 0.22 | 0.14 | 0.11 | 0.10 | 0.74 |

The steps of the scan are 10, 20, 30, 45, 60, 80, 100 and 130 ps, so each edge is known to that step, and the page's runs came before a layout fix that added 0.1 fF of wiring to the delay array. At 2.5 Gb/s at slow the setup side leaves about 20 ps, the project row's whole step: in the clean-clone CI run of e3011f2 the rows read 1.48 ps on the setup side and 0.50 ps on the hold side there against 2 ps. The combiner bench keeps its own ideal data. In the same CI run it crossed 178.2 ps to 180.5 ps before the opening edge at tt, 193.3 ps to 196.8 ps at slow and 168.3 ps at fast (data_lead_ps), against 164.7 ps to 171.8 ps, 133.7 ps to 141.7 ps and 189.2 ps to 194.4 ps in the resync bench. Its data therefore sits 6 ps to 16 ps earlier than the lane's at tt, 52 ps to 63 ps earlier at slow and 21 ps to 26 ps later at fast, inside the window at each of those corners.

The logic is timed by the stock OpenROAD flow at its slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners, each in a session of its own, with a 5 % derate on every delay and the RC extracted after routing. In the same run the bench flow read a worst setup slack of 0.165 ns (d_o at slow), a worst hold slack of 0.035 ns (d_o at fast) and no detailed-routing violation. d_o is timed against the window of the clock and data timing table above, and doc/logic.md lists every constraint and its worst path. The serializer's margins against the clock phases are scanned in doc/margins.md.

## Eyes and error rate

![Far-end eye at the slow corner](far_end_eye.png)

![Far-end eye at 2.5 Gb/s, tt](far_end_eye_2g5.png)

The eyes are the far-end differential voltage of the lane runs at the slow corner (2 Gb/s) and at tt (2.5 Gb/s) in the run above, folded over the compared bits.

Error rates come from the C++ model, because a transistor run of a few hundred bits proves no low rate. `make long-runs` sends 1,000,099 bits each of PRBS7, PRBS15 and PRBS31 through the model at each corner, each at the code that the logic trains on that pattern, with 2 mV rms of Gaussian noise at the slicers and 1 ps rms of random jitter on every edge. doc/long_runs.md gives the method and every figure. A rate below is an estimate under that noise and jitter, not a measured error rate.

The long runs on record were made on revision 741b228, which holds the pattern register and the locked checker but predates the checker's registered slicer bits, the one-word-later repeat of a window, and the model's differential crossing delays, characterised output capacitance and current step, so its driver moved edges by half the single-ended skew and counted the pad twice. Every pattern trained to code 8 at every corner. No slicer error was counted in 1,000,099 bits of any pattern at any corner, which bounds each rate below 3.0e-6 at 95 % confidence. The Gaussian-tail estimates, at the best phase of each corner's noiseless eye, are these.

| Corner | PRBS7 eye (mV) | PRBS7 estimate | PRBS15 eye (mV) | PRBS15 estimate | PRBS31 eye (mV) | PRBS31 estimate |
|---|---|---|---|---|---|---|
| tt | 86.0 | 3.2e-31 | 75.3 | 2.0e-21 | 72.6 | 2.1e-19 |
| slow | 87.2 | 2.6e-32 | 75.7 | 5.9e-22 | 73.0 | 1.4e-19 |
| fast | 82.6 | 4.5e-28 | 72.3 | 1.9e-19 | 70.7 | 2.2e-18 |
| sf | 83.6 | 2.6e-29 | 72.7 | 3.0e-20 | 70.6 | 7.7e-19 |
| fs | 85.3 | 2.7e-29 | 74.6 | 4.6e-20 | 71.9 | 3.8e-18 |

Every estimate lies below a 1e-12 target. The longer patterns close the eye by 10 mV to 14 mV, because their longer runs of equal bits need more equalisation than one post tap at code 8 gives, and PRBS31 at the fast and fs corners is the weakest case.

![Bathtub at the slow corner, model, PRBS15, code 8](bathtub_slow.png)

The bathtub is the slow corner's PRBS15 run at code 8. Where at least 10 errors were counted at a phase the rate is the count, and elsewhere it is extrapolated from the Gaussian noise and jitter. The extrapolated opening at 1e-12 is 0.281 UI.

![Loss sweep, model](loss_sweep.png)

The loss sweep of the same run trains the code on lines from 12 dB to 24 dB at 1 GHz for each pattern, with the training noise of the lane bench (3 mV rms and 1 ps rms), and measures the noiseless eye at that code. The largest loss that leaves a 40 mV eye is 19 dB at every corner for every pattern, except 18.5 dB for PRBS7 at fast, and training fails from 19.5 dB. An earlier sweep on revision 916ff5b reached 20 dB to 21 dB, but it trained with 0.5 mV rms of noise. The logic from before the locked checker (revision 6bb8642) also fails to train at 19.5 dB on the slow corner's parameters with 3 mV rms, so the shorter reach comes from the training noise, not from the checker. At the slow corner's 19 dB the transistor lane (delay array and txout extracted) trained to code 11 and carried 150 PRBS7 bits with no error and a 54.0 mV eye, against 53.9 mV from the model on the same bits.

### PRBS15 on the transistor lane

`make lane-prbs15` (doc/lane_prbs15.md, revision 741b228) runs the transistor lane at the slow corner on PRBS15, trained on PRBS15, with the delay array and txout extracted. It trained to code 8 and compared 664 bits with no error, with a far-end eye of 79.1 mV and 0.828 UI. Its deterministic jitter of 0.172 UI misses the stretch limit of 0.15 UI, which PRBS7 meets at the same corner. PRBS15's longer runs of equal bits (up to 14 in the bits sent, against 7 in PRBS7) leave more jitter at the code that one post tap allows. The model reads 75.1 mV and 0.786 UI on the same bits, within 5.1 % of the lane.

## Layout

Two blocks are drawn and extracted: the delay array, with the retiming latch, and txout. Every bench that holds either simulates its extraction.

The delay array is drawn by layout/delay_array.py. The retiming latch and L1 to L4 sit in one column, with the ckb inverter and the ckt transmission gate side by side beside L2, equal branches of each local clock, and m, mb, p and pb leaving towards txout on Metal4 tracks of the same length. L1 and L3, which launch m, mb, p and pb, are etspc_launch latches: each output pulls down through two stacks in parallel (2 x 1.75 µm on the q core, 2 x 2 µm on the qb core) behind a 2/1 µm inverter, so that the falling launch edge at ss reaches the resync latches on the plateau of their window (doc/attempts/resync_window_3.md). Every latch of the column is drawn 12.7 µm wide. The block passes the kit's DRC with no violation and LVS against circuits/delay_array.sp (`signoff run signoff/delay_array.toml --only drc,lvs` on 9d554e6), measures 31.1 µm by 47.0 µm (1,460 µm²), and its extraction finds 123.9 fF of wiring. The current density of its supply, ground and output wiring is computed by the bench `wiring` of signoff/delay_array.toml from the layout script's recorded shapes and the currents measured on the extraction at each corner (0.496, 0.460 and 0.527 of the kit's limit at tt, slow and fast under `signoff sim` on 9d554e6).

![Delay array layout](delay_array_layout.png)

txout is drawn by a klayout.db script (layout/txout.py) on the kit's PCells and measures 395.5 µm by 65.7 µm (25,984 µm²). The four resync latches sit in a column on a balanced H-tree of ck and on their own supply pin, vddlat. Each latch output reaches its predriver over a route of the same length. The 32 output slices follow on an 8 µm pitch in two halves, with the two 50 Ω loads and the bias reference in a gap at the middle and the post-capable slices interleaved about it in mirror pairs. The kit's DRC deck finds no violation in it, and it matches circuits/txout.sp in LVS. The deck's M1.e, M1.f, Mn.e and Mn.f checks are each written as a shielded separation of the metal against its own wide part, which does not report a pair whose facing shapes are both wide (seen for M1.e in txout, doc/failures/txout_layout_rules.md), and no check of the project covers those four rules. A one-off KLayout query with shielding off, run on 9c0529f and not committed, found none of them broken in txout or the delay array. Its closest Metal1 pair beside wide metal, the vdd plates of txout's two predrivers, stands 0.24 µm apart against the 0.22 µm of M1.e. Its extraction finds 232 fF and 227 fF of wiring on txp and txn and 4.23 fF to 4.25 fF on each latch output.

The supply, ground and output wiring is sized for the kit's average DC current-density limits with 1.5 times margin. The layout script records every strap, via stack and device terminal of those paths, and the bench `wiring` of signoff/txout.toml solves them with the kit's sheet and via resistances at each corner's own currents, measured on the extraction, for static levels. The figures below, like the extraction figures above, come from `signoff run signoff/txout.toml` in the clean-clone run of 51d37fa.

| Figure | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Worst current density, fraction of the kit's limit | wiring bench, drawn shapes | at most 0.67 | 0.589 | 0.588 | 0.606 |
| Largest vss difference, reference source to any tail source (mV) | wiring bench, drawn shapes | at most 0.5 | 0.283 | 0.282 | 0.287 |
| Largest metal-only vdd drop, pin to any load or predriver load (mV) | wiring bench, drawn shapes | at most 10 | 5.41 | 5.41 | 5.42 |

The predrivers' tails return through their own TopMetal1 path and sit about 2.6 mV above the reference's source at the slow corner (the same wiring solved with that run's slow-corner currents), which lowers each predriver's current by about 2.6 %. Their swing comes from their 200 Ω loads and sets no row. The README describes the layout in more detail.

![txout layout](txout_layout.png)

The logic's placed and routed area from the flow is given in doc/logic.md. The serializer, clock buffers and pads are not drawn.

## IBIS-AMI model

The model is in ibis/: raistep.ibs with component raistep (pins txp and txn as a differential pair) and model raistep_tx, the AMI parameter file raistep_tx.ami, and the library raistep_tx.so, which `make ami` builds and places next to the .ibs file. In a channel simulator you load raistep.ibs, select model raistep_tx on txp and txn, and set two parameters.

| Parameter | Values | Default | Meaning |
|---|---|---|---|
| post_code | 0 to 12 | 8 | Pre-emphasis code, the code that training picks on the 14 dB line |
| corner | tt, slow, fast | tt | Driver data of the corner, to match the .ibs column (typ, min, max) |

The AMI transmitter calls the driver of the C++ model, linked into the library. It weights the main and post streams with the tap currents of the code, shapes each edge with the driver's output current step (which starts one UI ahead of its zero crossing, so it holds the small kick that the resync latches put on the output before the edge, and the reported output lag grows by that UI), and places each edge by the pad crossing delay of its own stream and data direction, so the jitter that unequal crossings make under pre-emphasis shows in your simulation. The output capacitance of each leg (C_comp, about 1.0 pF with the pad) is the same number that the model's near end uses. The bit time comes from your simulator. The corners were characterised at 2.0 Gb/s, and the lane was run at 1.0, 2.0 and 2.5 Gb/s (below). The [Model] tables come from ngspice runs of the extracted delay array and txout with their pads at code 0. The library needs glibc 2.17 or later and links nothing but libc and libm. ibis/README.md describes what the model carries and leaves out, the output scaling, the timing, the tables and their runs, and how to load the model in pyibis-ami. The channel of this datasheet is in ibis/raistep_channel_14db.s4p as a Touchstone four-port (ports 1 and 2 at the near end, 3 and 4 at the far end).

In the tests, the AMI output convolved with the channel agrees with the C++ model's far-end eye within 1 % in height and 0.01 UI in width at tt, slow and fast at 2.0 Gb/s, at fast at 1.0 Gb/s and at tt at 2.5 Gb/s. The .ibs file has been read with the parser of pyibis-ami only, and the library has been loaded on glibc 2.41 only.

## What is not covered

- No compliance with any standard is claimed. The channel is the project's own RLGC model of a stripline pair, not a measured board.
- The transistor lane runs compare about 150 bits at each corner. They show error-free operation over those bits and prove no low error rate. Error rates come from the C++ model and are estimates under the noise and jitter stated with them.
- ngspice's devices are silent in a transient, so the transistor runs contain no device noise. Random jitter and noise enter only through the model.
- Mismatch is simulated with ten fixed-seed samples of the resync bench at every corner (its skew, differential figures, window, holds and errors), of the delay array alone at fast, and of the pre-emphasis step at tt, slow and fs. No Monte Carlo yield is given. The resync window at 2.5 Gb/s and the window scan run nominal only.
- The Q/QB skew at the resync outputs meets the specification's 20 ps but not the project's own 5 ps row (worst of ten samples 7.97 ps at fs in the clean-clone CI run of e3011f2), which stands in signoff/pending after five recorded attempts (doc/attempts/resync_skew_1.md to resync_skew_5.md). The differential duty-cycle distortion at the resync outputs misses the project's 1 ps row under mismatch (worst of ten samples 1.25, 1.64, 0.98, 1.63 and 1.50 ps at tt, slow, fast, sf and fs in the same run), which stands in signoff/pending after three recorded attempts aimed at it (doc/attempts/resync_dcd_1.md to resync_dcd_3.md). The third met 1 ps at every corner with a clock buffer in txout but took the window's hold side over 2 ps at fast.
- The duty cycle of the 2 GHz clock is held at the bench sources' 50 %. No scan of the window against the clock's duty has been run.
- Only the delay array and txout are drawn and extracted. The serializer, clock buffers and pads are simulated from their schematics with estimated wire loads, as is the route from the delay array to txout (5 fF on each of m, mb, p and pb). The extractions are capacitance only, so wire resistance enters no simulation. txout's supply and ground drops are computed statically by its wiring bench, and in the lane every supply is ideal at its pin.
- The package, supply noise and simultaneous switching are not modelled in the lane or in the IBIS-AMI model.
- The model gives every edge one step shape and adds the streams linearly, so the edge on which both streams switch comes about 4.5 ps early in the model at code 12. Its far-end jitter is checked against the lane only at 2 Gb/s (row model_dj). In the rate sweep it reads 0.047 UI against the lane's 0.057 UI to 0.059 UI at 1.0 Gb/s, up to 19 % short.
- At 1.0 Gb/s the leakage margin of the TSPC multiplexers' dynamic nodes is shown only by error-free lane runs (143 bits at the fast corner at 125 °C, and the five corners of the rate sweep), not by a scan of how long the nodes hold.
- The IBIS-AMI library has been loaded on glibc 2.41 only, and its corners were characterised at 2.0 Gb/s.
- The logic is placed and routed by the stock OpenROAD flow, but its layout is not merged with the drawn blocks, and the flow's LVS step is not run.
