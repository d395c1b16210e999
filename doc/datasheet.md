# Raistep 2 Gb/s NRZ transmitter lane

Raistep is a 2 Gb/s NRZ transmitter lane in IHP SG13G2 1.2 V CMOS for 1.14 V to 1.26 V and -40 °C to 125 °C. It drives a long board stripline pair through a CML output stage with one tap of post-cursor pre-emphasis, and it trains that tap itself over a back channel. Synthesised logic sends bytes at 250 MHz. An 8:1 tree of TSPC multiplexers serialises them, an E-TSPC retiming latch and a delay array make the main stream and the one-UI-late post stream as Q and QB, and four E-TSPC latches beside the combiner resynchronise all four streams on one edge of the 2 GHz clock. Because the Q/QB skew of single-phase latches is removed just before the output stage, pre-emphasis does not turn that skew into jitter. The lane ships with an IBIS-AMI model that carries the measured crossing skew.

## Block diagram

```
            vdddig                     vddck                         vddtx
              │                          │                             │
 d[7:0] ──► ser8 ──► retime ──► delay_array ──► txout ─────────────────┼──► txp ─┐
 @250 MHz   7 x tspc_mux2  etspc_latch  L1..L4   4 resync latches     │         ├─► board
            ▲       ▲        ▲           ▲        2 CML predrivers     50 Ω     │   line
 ck250 ─► clkbuf    │        │           │        32 slices x 250 uA  loads ──► txn ─┘
 ck500 ─► clkbuf ───┘        │           │        bias reference       pads 200 fF each
 ck1g  ─► clkbuf ────────────┘           │
 ck2g  ─► clkbuf ────────────────────────┴─ (one ck2g edge for the four resync latches)
 post[11:0] (thermometer code from the logic) ──► txout         ibias (100 uA) ──► txout
```

The logic (rtl/) generates PRBS7, serialises 16 bits to the byte d[7:0], runs the far-end PRBS7 checker with its two margin slicers, and trains the post code over a back channel. It is placed and routed by the kit's stock OpenROAD flow.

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
| vdddig | supply | Serializer, retiming latch and delay array |
| vddtx | supply | txout (resync latches, predrivers, output stage, bias) and the pads' ESD diodes |
| vss | ground | Common ground |

The three supplies are 1.2 V ±5 %. They are separate pins so that the clock and latch supply noise stays off the output stage's rail.

### Clock and data timing

All offsets are at the clock sources' mid-swing and scale with the unit interval (UI, 500 ps at 2 Gb/s). The testbenches drive every clock and data pin through 50 Ω.

| Signal | Timing at 2 Gb/s | Edge, 20 % to 80 % |
|---|---|---|
| ck250 | Rising edge loads the byte (reference) | 80 ps |
| ck500 | Rising edge 590 ps after ck250 rises | 80 ps |
| ck1g | Rising edge 930 ps after ck250 rises | 40 ps |
| ck2g | Rising edge 20 ps after ck250 rises | 40 ps |
| d0 to d7 | Change only from 0.2 ns to 1.6 ns after ck250 falls | 80 ps |

The logic launches d[7:0] on the falling edge of clk250. The flow's constraints assume that ck250 at the serializer is aligned with clk250 at the logic's clock port within 100 ps either way.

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

The registers are 32 bits wide at word addresses on APB. Unused bits read as zero, and an unmapped address reads as zero and ignores writes.

| Address | Name | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | control | [0] start | W | 0 | Write 1 to start training. Reads as 0. Ignored while manual is set. |
| 0x00 | control | [1] manual | RW | 0 | Drive post[11:0] from the manual code instead of the trainer. |
| 0x04 | manual_code | [3:0] | RW | 0 | Manual post code. A write above 12 is stored and read back as 12. |
| 0x08 | window | [15:0] | RW | 1016 | Bits counted for each code. |
| 0x0c | settle | [15:0] | RW | 64 | clk125 cycles between applying a code and requesting its count. |
| 0x10 | timeout | [15:0] | RW | 512 | clk125 cycles to wait for a reply. |
| 0x14 | status | [0] busy, [1] done, [2] fail, [3] timeout | R | 0 | Training state. done is set when training ends by any path. |
| 0x18 | code | [3:0] | R | 0 | Code under test while busy, then the trained code. |
| 0x1c | errors | [15:0] | R | 0 | Error count of the last accepted reply. |

Note that a window of 0 counts no bits, so every code reads as error-free. Use a multiple of 127 bits (1016 is eight PRBS7 periods) so that every pattern is counted equally.

## Training

You train the post code with the logic's registers, over a back channel that carries each code's error count from the far-end checker to the trainer:

1. Release rst_ni with clk250_i running, and wait a few clk125 cycles for both reset synchronisers.
2. Keep control[1] (manual) clear, and leave window, settle and timeout at their reset values (1016 bits, 64 and 512 clk125 cycles) unless your back channel is slower.
3. Write 1 to control[0] (start).
4. Poll status until done is set. The trainer then holds the trained code on post[11:0], and the code register reads it.
5. Check fail and timeout. With fail set no code was error-free, and with timeout the back channel went silent. In both cases the code stays at 0.

For each code from 0 to 12 the far-end checker counts a bit as an error unless both margin slicers (+20 mV and -20 mV) agree with it, so an error-free code leaves at least 40 mV of eye. The trainer applies the middle of the longest run of error-free codes. doc/logic.md describes the request and reply protocol, the retries and the checker.

You can set the code by hand instead: set control[1] and write manual_code. A code above 12 is held at 12.

The lane bench trains on the C++ model in Verilator before it runs the transistors. The model adds 3 mV rms of noise at the slicers and 1 ps rms of clock jitter during training, so a code needs about three sigma of margin beyond the slicers to count as error-free. At every corner the clean run is then codes 5 to 12 and the trained code is 8.

FILL trace

## Electrical characteristics

FILL

## Energy per bit

FILL

## Timing margins

FILL

## Eyes and error rate

FILL

## Layout

FILL

## IBIS-AMI model

The model is in ibis/: raistep.ibs with component raistep (pins txp and txn as a differential pair) and model raistep_tx, the AMI parameter file raistep_tx.ami, and the library raistep_tx.so, which `make ami` builds and places next to the .ibs file. In a channel simulator you load raistep.ibs, select model raistep_tx on txp and txn, and set two parameters.

| Parameter | Values | Default | Meaning |
|---|---|---|---|
| post_code | 0 to 12 | 8 | Pre-emphasis code, the code that training picks on the 14 dB line |
| corner | tt, slow, fast | tt | Driver data of the corner, to match the .ibs column (typ, min, max) |

The AMI transmitter is the driver part of the C++ model. It weights the main and post streams with the tap currents of the code, shapes each edge with the driver's measured step, and moves each stream's edges by the measured Q/QB crossing skew of their own direction, so the jitter that skew makes under pre-emphasis shows in your simulation. The [Model] tables are from ngspice runs of txout (extracted) with its pads at code 0. ibis/README.md describes the output scaling, the timing, the tables and their runs, and how to load the model in pyibis-ami. The channel of this datasheet is in ibis/raistep_channel_14db.s4p as a Touchstone four-port (ports 1 and 2 at the near end, 3 and 4 at the far end).

In the tests, the AMI output convolved with the channel agrees with the C++ model's far-end eye within 1 % in height and 0.01 UI in width at tt, slow and fast. The .ibs file has been read with the parser of pyibis-ami only.

## What is not covered

- No compliance with any standard is claimed. The channel is the project's own RLGC model of a stripline pair, not a measured board.
- The transistor lane runs compare about 150 bits at each corner. They show error-free operation over those bits and prove no low error rate. Error rates come from the C++ model and are estimates under the noise and jitter stated with them.
- ngspice's devices are silent in a transient, so the transistor runs contain no device noise. Random jitter and noise enter only through the model.
- Mismatch is simulated with ten fixed-seed samples for the resync skew at every corner and for the pre-emphasis step at tt. No Monte Carlo yield is given.
- Only txout is drawn and extracted. The serializer, retiming latch, delay array, clock buffers and pads are simulated from their schematics with estimated wire loads, and the supply and ground networks are ideal.
- The package, supply noise and simultaneous switching are not modelled in the lane or in the IBIS-AMI model.
- The logic is placed and routed by the stock OpenROAD flow, but its layout is not merged with txout, and the flow's LVS step is not run.
