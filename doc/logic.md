# Raistep logic

The logic feeds the transistor serializer and trains the post-cursor tap. A PRBS7 generator (x^7 + x^6 + 1, seed 0x7F, first bit in bit 0) makes 16 bits each clk125 cycle, and ser16to8 sends the low byte and then the high byte on d[7:0] at 250 MHz. The byte is launched on the falling edge of clk250, so it is stable while ck250 is high, which the first mux rank of ser8 needs. clk125 is clk250 divided by two inside the logic. In synthesis (SYNTHESIS defined) the clk125 registers are clocked through the kit buffer u_clk125_root after the divider, and in simulation through a plain assignment. ser16to8 picks the low or high byte with a falling-edge toggle of its own, which equals clk125 at every falling edge, so the divider drives clocks only. rst_ni is asserted asynchronously and released through a two-flop synchroniser in each clock domain.

The trainer sweeps the post code from 0 to 12 and asks the far-end checker for an error count at each code over the back channel. It then applies the middle of the longest run of error-free codes. The code reaches the combiner as the thermometer post[11:0], where post[i] is set when the code is greater than i.

The sources are under rtl/, one module a file: raistep_logic (top), prbs_gen, ser16to8, prbs_chk, regs, trainer, post_decoder and rst_sync.

The ports of raistep_logic and its registers are listed in the datasheet (doc/datasheet.md).

## Training

You start training by writing 1 to control[0] with manual clear. For each code from 0 to 12 the trainer applies the code, waits for the settle count, and sends a request carrying the code and a new sequence bit. The far-end checker counts errors over the next window of bits and replies with the count, the code and the sequence bit. A received bit is an error unless both slicers agree with the bit predicted from the seven bits before it, so an error-free code leaves at least 40 mV of eye. The counter saturates at 65535.

A reply whose code or sequence bit differs from the outstanding request is dropped. If no matching reply arrives within the time-out, the trainer sends the request again with the other sequence bit. After three requests without a reply it stops, sets done and timeout, and keeps code 0.

After code 12 the trainer applies (first + last) / 2, rounded down, of the longest run of error-free codes, taking the lowest run on a tie, and sets done. If no code is error-free it sets done and fail and keeps code 0.

The checker treats an all-zero state as loss of lock and counts every bit as an error, so a dead forward path fails training instead of passing it.

## Verification

| Bench | Command | Figures |
|---|---|---|
| Verilator testbench closed on the C++ model through DPI | `make logic`, then `python3 benches/logic.py` | failures, cases |
| Icarus reset test, every output bit at both clk250 edges for 2000 cycles from 8 cycles after release | `python3 benches/logic_reset.py` | unknown_outputs |
| Stock OpenROAD flow from synthesis to routing, timed at the slow and fast corners | `make flow`, or `python3 benches/flow.py` under signoff | setup_slack_ns, hold_slack_ns, route_violations |

The Verilator testbench runs seven cases: training on the 14 dB line against a noiseless model_clean sweep, the 40 dB line (fail), a silent back channel (timeout), a late reply (dropped), a dead forward path (fail), register reset values and read-back, and manual codes 15 and 31 (read back as 12, post all ones). With `+mode=train` it runs only the training, with the noise and jitter given by `+noise_mv`, `+rj_ps` and `+seed` (3 mV, 1 ps and 1 by default), and prints `trained_code` and `training`.

## OpenROAD flow

The logic is placed and routed by the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2). Its design files are under flow/: config.mk, the constraints raistep_logic.sdc, the routing tracks and three hooks. `benches/flow.py` runs the flow from synthesis to its final report in the run folder and prints the three figures. You run it once by hand with `make flow`.

The flow loads the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners in one session and repairs both. The constraints derate every cell and net delay by 5 % (set_timing_derate, early 0.95 and late 1.05), and the final timing is on the RC extracted after routing. A hook writes the worst path of each path group at each corner, and the script takes the worst setup and hold slack over both corners. It stops with an error if a report or a corner is missing, a line can't be parsed, the derates differ, or the figures disagree with the flow's own worst-slack metrics.

### Constraints

ck250 at ser8 is a virtual clock with the period of clk250_i (4 ns). It is assumed edge-aligned with clk250_i at the logic's clock port within 100 ps either way, which is given as a source latency of -0.1 ns early and +0.1 ns late on ck250. The logic's own clock tree latency is counted by the propagated clocks after clock tree synthesis. d_o may change only from 0.2 ns to 1.6 ns after the falling edge of ck250, the window that the lane bench drives, so both ends are timed against that edge.

| Ports | Clock | Max delay | Min delay | Reason |
|---|---|---|---|---|
| d_o[7:0] | ck250, falling | 2.4 ns | -0.2 ns | Stable from 1.6 ns after the fall to 0.2 ns after the next fall |
| APB inputs, rsp_*, far_req_* | clk125 | 4.0 ns | 0.1 ns | Half the cycle for wiring across the chip, one clock-to-output at least |
| far_hi_i, far_lo_i | clk125 | 2.0 ns | 0.1 ns | The deserialiser sits beside the checker, whose error count needs most of the cycle |
| prdata_o, pready_o, pslverr_o, post_o, req_*, far_rsp_* | clk125 | 4.0 ns | -0.1 ns | Half the cycle outside, 0.1 ns receiver hold |
| rst_ni | none | 4.0 ns | none | Released through the synchronisers, so it gets a bound instead of a clocked check |

The clk125 delays count from clk125 at u_clk125_root, which like clk125_o is one buffer after the divider. Inputs are driven by sg13g2_buf_4 and every output carries 10 fF.

### Results

These figures are from the bench `flow` run by `signoff sim signoff/raistep.toml flow --corner tt` on commit b071236, and the clean-clone CI run of revision e99ce7e read the same three slack and violation figures.

| Figure | Value | Worst path |
|---|---|---|
| setup_slack_ns | 0.174 | d_o[4] at the slow corner |
| hold_slack_ns | 0.099 | far_req_valid_i to the checker's count at the fast corner |
| route_violations | 0 | |
| d_o hold slack | 0.191 ns | d_o[0] at the fast corner |
| Standard cells | 1836 | 227 registers, 55 clock buffers, 348 repair buffers |
| Cell area | 28,517 µm² | 48 % of a 58,990 µm² core |
| Run time | 198 s | NUM_CORES=2, of which detailed routing took 119 s (269 s on a busier machine) |
