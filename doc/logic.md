# Raistep logic

The logic feeds the transistor serializer and trains the post-cursor tap. A PRBS generator makes 16 bits each clk125 cycle, first bit in bit 0, and ser16to8 sends the low byte and then the high byte on d[7:0] at 250 MHz. The pattern register selects PRBS7 (x^7 + x^6 + 1), PRBS15 (x^15 + x^14 + 1) or PRBS31 (x^31 + x^28 + 1). Each new bit is the xor of the two tapped state bits (b6 and b5, b14 and b13, or b30 and b27) and shifts into b0, and a pattern starts from the all-ones state after reset and after every change of the register. The byte is launched on the falling edge of clk250, so it is stable while ck250 is high, which the first mux rank of ser8 needs. clk125 is clk250 divided by two inside the logic. In synthesis (SYNTHESIS defined) the clk125 registers are clocked through the kit buffer u_clk125_root after the divider, and in simulation through a plain assignment. ser16to8 picks the low or high byte with a falling-edge toggle of its own, which equals clk125 at every falling edge, so the divider drives clocks only. rst_ni is asserted asynchronously and released through a two-flop synchroniser in each clock domain, and every flop has an asynchronous reset.

The trainer sweeps the post code from 0 to 12 and asks the far-end checker for an error count at each code over the back channel. It then applies the middle of the longest run of error-free codes. The code reaches the combiner as the thermometer post[11:0], where post[i] is set when the code is greater than i.

The sources are under rtl/, one module a file: raistep_logic (top), prbs_gen, ser16to8, prbs_chk, regs, trainer, post_decoder and rst_sync.

The ports of raistep_logic and its registers are listed in the datasheet (doc/datasheet.md).

## Training

You start training by writing 1 to control[0] with manual clear. For each code from 0 to 12 the trainer applies the code, waits for the settle count, and sends a request carrying the code and a new sequence bit. The far-end checker counts errors over the next window of bits and replies with the count, the code and the sequence bit.

A reply whose code or sequence bit differs from the outstanding request is dropped. If no matching reply arrives within the time-out, the trainer sends the request again with the other sequence bit. After three requests without a reply it stops, sets done and timeout, and applies code 0.

After code 12 the trainer applies (first + last) / 2, rounded down, of the longest run of error-free codes, taking the lowest run on a tie, and sets done. If no code is error-free it sets done and fail and applies code 0.

Writing manual mode while the trainer is busy aborts the sweep. busy clears, done, fail and aborted are set, and the code register returns to the code that was applied before start (0 after reset), so no code of a partial sweep is ever left with done set. post[11:0] then carries the manual code. A start or a pattern written while the trainer is busy is refused and sets refused (status[4]), because a new pattern mid-sweep would put a burst of bad bits into one window and split a clean run. A start written together with manual, or while manual is set, is refused as well. The next start that is taken clears refused and aborted.

## Checker

prbs_chk compares each received bit, taken from two slicers at +20 mV and -20 mV, with the bit it expects. A bit is an error unless both slicers agree with it, so an error-free code leaves at least 40 mV of eye. The counter saturates at 65535.

The checker hunts for lock by predicting each bit from the bits received before it. It locks after 64 correct predictions in a row, each on a bit where both slicers agree, and its reference then runs free, so each wrong bit counts exactly once. It never locks on an all-zero state, which a dead line would otherwise predict for ever. While it is unlocked, every bit counts as an error.

Lock is lost after 16 errors in a row, or when a quarter of a block is wrong. The blocks have the window's length (at least 64 bits) and restart with each request. A wrong phase of the reference disagrees on about half the bits, so a quarter catches it within about half a block, where a threshold of a half would fire only about half of the time. A window during which lock is gained or lost starts again from zero, at most three times for one request, so the count of a clean code is not spoilt by the checker relocking at its start. The longest request then takes four windows, 4 x 1016 bits or 254 clk125 cycles, well inside the time-out of 512 cycles.

## Verification

| Bench | Command | Figures |
|---|---|---|
| Verilator testbench closed on the C++ model through DPI | `make logic`, then `python3 benches/logic.py` | failures, cases |
| Icarus reset test with reset asserted from power-up, with the trainer busy at code 5 and with clk125_o high, every output bit at both clk250 edges from the first assertion to 2000 cycles after the last release, then rtl/ synthesised in Yosys | `python3 benches/logic_reset.py` | unknown_outputs, outputs_off_reset, flops_without_reset |
| Stock OpenROAD flow from synthesis to routing, timed at the slow and fast corners | `make flow`, or `python3 benches/flow.py` under signoff | setup_slack_ns, hold_slack_ns, route_violations |

The Verilator testbench runs sixteen cases, each printed with its verdict as it runs. The model is opened without noise, so the trainer and a plain sweep of the model agree.

| Case | What it checks |
|---|---|
| 1 | Training on the 14 dB line ends done on the centre of the longest clean run of a noiseless model sweep |
| 2 | The 40 dB line ends in fail with code 0 |
| 3 | A silent back channel ends in timeout with code 0 |
| 4 | A reply held back until the trainer has asked again is dropped, and training ends on the sweep centre |
| 5 | A dead forward path ends in fail with code 0, and the checker never locks |
| 6 | Reset value and read-back of every register, a refused pattern 3, pslverr low on mapped addresses |
| 7 | Manual codes 13, 16, 0x105, 0xFFFFFFFF, 15 and 31 read back as 12 with all post lines set, 12 and 7 as written |
| 8 to 11 | A scripted far end with fixed clean masks: two clean runs of equal length (the lower is taken), a clean run broken by one code, a clean code only at 0 and only at 12 |
| 12 | A scripted reply that carries a wrong code with a clean count is dropped |
| 13 | Manual mode written at code 6 of a sweep, after a training and from reset: done, fail and aborted, the code before start restored, the manual code on post, no further request |
| 14 | Start and pattern written while busy are refused, the sweep ends on the same code with refused set, and the next start clears it; a start with manual set is refused |
| 15 | A PRBS31 sweep on the 14 dB line whose checker starts from a wrong reference phase, slipped again inside the window of the trained code: two losses of lock and the same code as without slips |
| 16 | Writes and reads of unmapped addresses raise pslverr, read 0 and change no register |

With `+mode=train` the testbench runs only the training, on the pattern given by `+pattern` (0 PRBS7, 1 PRBS15, 2 PRBS31) with the noise and jitter given by `+noise_mv`, `+rj_ps` and `+seed` (3 mV, 1 ps and 1 by default), and prints `trained_code` and `training`.

An output of the reset test that is X or Z at any checked edge counts in unknown_outputs. One that is known but differs from its reset value while reset is held counts in outputs_off_reset. Every output resets to 0 except pready_o, which resets to 1. The script then synthesises rtl/ in Yosys with SYNTHESIS defined, the kit cells as Liberty black boxes and FSM recoding off, and counts the flops without an asynchronous reset or set. It stops without figures if Yosys fails, if no flop is left, or if it meets a storage cell that it does not classify, such as a latch or a kit flop. The synthesis count is needed because Icarus cannot show such a flop: an unknown state falls to the default branch of its case statement.

`tests/test_logic.py` checks the generator's three patterns against their polynomials and against bits stepped by hand from the all-ones state, and the checker's counts, lock, slips and dead line for each pattern in Icarus. It also builds the testbench on copies of rtl/ with four mutants applied (ties broken upward, a clean run never closed, the reply's code ignored, the manual code clamped on its low nibble) and checks that each fails the case aimed at it.

## OpenROAD flow

The logic is placed and routed by the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2). Its design files are under flow/: config.mk, the constraints raistep_logic.sdc, the routing tracks, three hooks and the corner report corner_report.tcl. `benches/flow.py` runs the flow from synthesis to its final report in the run folder and prints the three figures. You run it once by hand with `make flow`.

The flow loads the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners in one session and repairs both. The constraints derate every cell and net delay by 5 % (set_timing_derate, early 0.95 and late 1.05), and the final timing is on the RC extracted after routing.

With both corners in one session, OpenSTA takes a generated clock's source latency from the fast corner on early paths and from the slow corner on late ones. Every path between clk125 and clk125_o then reads about 0.5 ns worse, in setup and in hold, than it does with either corner alone. The final report hook therefore times each corner in an openroad session of its own, on the routed database with its extracted parasitics and the flow's final constraints, and writes the worst path of each path group and the session's worst setup and hold slack. The script takes the worst setup and hold slack over both corners. It stops with an error if a report is missing, a line can't be parsed, a worst path differs from its session's worst slack, or the derates differ. The flow's own timing metrics come from the two-corner session and are not read.

The repair still runs in the two-corner session. Its hold repair stops 0.4 ns short of zero (HOLD_SLACK_MARGIN = -0.4), because at a margin of 0.1 it filled the APB inputs with delay cells against hold misses that neither corner has, and those cells broke setup on the APB paths at the slow corner. Every hold check is still judged at zero in the corner reports. The setup repair runs without buffer moves, which left a long chain of buffers in series on a slicer path, and global routing runs without its own repair, whose incremental reroute stopped with GRT-0183 (heap underflow in 3D maze routing).

### Clock tree

clk125 is clk250 divided by two, and in the run below its leaves sit about 1.1 ns behind the clk250 leaves at the slow corner, behind the divider, its root buffer and a tree of their own. ser16to8 therefore takes the word on the rising edge of clk250 at which clk125 falls, a whole clk250 cycle after clk125 launched it, and sends its low and high bytes on the next two falling edges. The clock tree hook places one sg13g2_dlygate4sd2_1 ahead of each of ser16to8's clock pins. It moves d_o later, which the early end of its window needs at the fast corner, at the cost of its late end.

### Constraints

clk250 is the clock port (4 ns). clk125 is a generated clock at u_clk125_root, the root of its tree. The APB master, the back channel and the far-end slicers are registers clocked by clk125_o, so clk125_o is a generated clock at its own port and their port delays count from it. Once the tree is built, the propagated latency from clk250_i through the divider to that port is counted.

ck250 at ser8 is a virtual clock with the period of clk250_i. It is assumed edge-aligned with clk250_i at the logic's clock port within 100 ps either way, which is given as a source latency of -0.1 ns early and +0.1 ns late on ck250. d_o may change only from 0.2 ns to 1.6 ns after the falling edge of ck250, the window that the lane bench drives, so both ends are timed against that edge.

| Margin | Value | Checks | Reason |
|---|---|---|---|
| Setup uncertainty | 100 ps | Every setup check | Period jitter of the 250 MHz clock, and the routing that follows the last repair |
| Hold uncertainty | 50 ps | Every hold check | The routing that follows the last repair, since launch and capture share one edge |
| Duty-cycle allowance | 200 ps on top | Setup and hold between opposite edges of clk250, clk125 and clk125_o, and the setup of d_o | The 250 MHz clock's duty cycle may lie anywhere from 45 % to 55 %, which moves its falling edge by 5 % of the period |

The half-cycle paths that the duty-cycle allowance covers are those inside ser16to8, from its word register (rising edge) to its byte register (falling edge) and from its byte toggle to the word register's enable. d_o is launched on the falling edge of clk250, and the late end of its window belongs to ser8's clocks after the rising edge of ck250, so its setup check carries the allowance. Its early end is a falling edge against a falling edge of the same 250 MHz clock, so its hold check carries none. clk125 and clk125_o follow the rising edges of clk250, so their own duty cycle never enters.

| Ports | Clock | Max delay | Min delay | Reason |
|---|---|---|---|---|
| d_o[7:0] | ck250, falling | 2.4 ns | -0.2 ns | Stable from 1.6 ns after the fall to 0.2 ns after the next fall |
| APB inputs, rsp_*, far_req_* | clk125_o | 4.0 ns | 0.1 ns | Half the cycle for wiring across the chip, one clock-to-output at least |
| far_hi_i, far_lo_i | clk125_o | 2.0 ns | 0.1 ns | The deserialiser sits beside the checker, whose error count needs most of the cycle |
| prdata_o, pready_o, pslverr_o, post_o, req_*, far_rsp_* | clk125_o | 4.0 ns | -0.1 ns | Half the cycle outside, 0.1 ns receiver hold |
| rst_ni | none | 4.0 ns | none | Released through the synchronisers, so it gets a bound instead of a clocked check |

Inputs are driven by sg13g2_buf_4 and every output carries 10 fF.

### Results

These figures are from the bench `flow` run by `signoff sim signoff/raistep.toml flow --corner tt --out build/work/flow2` on revision e500876. They come from the routed layout with the RC extracted after routing, timed with one corner loaded at a time.

| Figure | Slow corner | Fast corner | Worst path |
|---|---|---|---|
| Setup slack | 0.165 ns | 0.752 ns | d_o[1] at both corners, next the checker's lock register at slow (0.172 ns) |
| Hold slack | 0.236 ns | 0.035 ns | The rst125 synchroniser at slow, d_o[5] at fast |

| Figure | Value | Note |
|---|---|---|
| setup_slack_ns | 0.165 | d_o[1] at the slow corner |
| hold_slack_ns | 0.035 | d_o[5] at the fast corner |
| route_violations | 0 | |
| Standard cells | 3053 | 377 registers, 172 clock buffers and inverters, 563 repair buffers |
| Cell area | 49,814 µm² | 49 % of a 101,352 µm² core |
| Run time | 399 s | NUM_CORES=2, of which detailed routing took 273 s, and 658 s of CPU for the whole bench |

A run of the same flow files on revision f3b15a7, before the checker registered its slicer bits and before ser16to8 took the word a whole cycle after its launch, missed setup by 0.721 ns at the slow corner, on 70 endpoints in prbs_chk reached from the slicer inputs. A run on revision 00d0557, with the slicer bits registered, met setup by 0.002 ns on the half-cycle path from prbs_gen's word into ser16to8, which e500876 removed.
