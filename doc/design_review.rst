Design review
=============

The plan of the Raistep lane was read against the specification before any circuit was drawn, and a second reading of the plan added three cases (S1 to S3). Each finding below is phrased with its failing case, the change made to the plan, and the test or run that now covers it. Every part is now built. The rows, benches and faults named in the last column ran in the clean-clone CI run of revision 51497bb, whose figures are in the datasheet (doc/datasheet.md), and the tests named there ran in its pytest stage. The figures that rows below credit to the earlier runs of 51d37fa and ee56f18 read the same to the printed digits in that run. Where the last column cites a run outside CI (``signoff sim``, ``make margins``, ``make crossed`` or ``make ibis``), that run was not repeated by CI, and its revision is given where it was recorded.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A trainer that looks only for zero errors finds every code from about 5 to 12 clean on the 14 dB line, so the middle of that run (6 to 9) leaves as little as 39 mV at the slow corner against the 40 mV row.
     - The model's receiver slices each bit at +20 mV and -20 mV and counts a bit as an error unless both agree, so a clean code keeps at least 40 mV and the trainer centres on margin.
     - Logic bench case 1 (``benches/logic_tb.sv``) checks that the trained code is the centre of the longest clean run of a noiseless model sweep. The model and lane benches train with the logic at every corner, and the lane runs the transistors at that code (rows ``prbs_every_corner``, ``eye_height``, ``model_eye_trained``). Training adds 3 mV rms of slicer noise and 1 ps rms of jitter, so a clean code also keeps about three sigma beyond the slicers, and every corner trains to code 8 (design failure "Trained code short of the jitter stretch row").
   * - R2
     - high
     - A 30 dB "too lossy" line still leaves a 3 to 13 mV noiseless eye at code 12, so the trainer would report a code instead of a failure.
     - The lossy line is the same RLGC line at 40 dB, and the margin slicers close anything under 40 mV.
     - ``raistep.budget_eye`` exits non-zero if the 40 dB line leaves the noiseless eye open at any code from 0 to 12, and its test checks this. Logic bench case 2 opens the model on the 40 dB line and expects fail with code 0.
   * - R3
     - medium
     - With one switch pair a tap, code 12 puts 5 mA and 3 mA through the two pairs, their tail nodes sit 35 to 75 mV apart, and the unequal units push the 11 to 12 step to 2.00 to 2.02 dB.
     - The output stage is 32 slices, each with a cascoded tail and a unit pair for each tap, so every active pair carries one unit at every code. The twelve slices that can take the post tap have tails 2 % narrower than the twenty main-only ones, which keeps the top step clear of 2 dB on the extracted layout.
     - The preemphasis rows of the combiner bench hold every step on the extracted txout at every corner, and the characterisation of each lane and model run writes the main and post tap currents at every code into the driver parameters. The extracted netlist has no device names to probe, so the bench no longer prints the unit current ratio.
   * - R4
     - medium
     - The lane's latency (about 7 UI) is shorter than one 8 UI word, so the first crossing after a load edge belongs to the previous word, and half of the word boundaries have no transition.
     - The whole UI comes from aligning the bits sliced at the near-end pads with the sent words, and the fraction from a load edge whose word starts with a transition. No such crossing within 0 to 12 UI is a failure.
     - Tests of ``raistep.measure.latency_ui`` on a known shifted pattern and on a word with no transition; the lane bench's latency figure.
   * - R5
     - medium
     - The model's eye with Gaussian noise is 2 to 4 sigma smaller than the noiseless ngspice eye, so the 20 % agreement rows fail even with a perfect model.
     - The agreement figures use the model with noise and jitter off.
     - ``tests/test_model.py`` checks that the noiseless eye does not depend on the seed and that noise makes it smaller. The lane bench runs the model with noise and jitter off on the lane's bits (rows ``model_eye_height`` and ``model_eye_width`` at every corner).
   * - R6
     - low
     - Untagged back-channel replies let a late count for code k be taken as the answer for code k+1.
     - Requests carry the code and a sequence bit, and a reply that does not match is dropped.
     - Logic bench case 4 delays one reply past the time-out and checks that it is dropped and that training still gives the right code.
   * - R7
     - medium
     - The logic bench has no corner of its own, so it has no source for other corners' model parameters.
     - The logic bench characterises at the typical corner in its own run, and each corner trains in the lane bench at that corner.
     - ``benches/logic.py`` characterises the driver at tt in its own run before the logic bench, and ``benches/lane.py`` characterises and trains at its own corner for the model and lane benches. No bench reads another's results.
   * - R8
     - medium
     - A 1.3 to 2.5 m line has a flight of 19 to 34 UI, so a fixed 200-bit run can compare as few as 126 bits.
     - The run length is start-up, latency, flight, 32 discarded and 127 compared bits, with the flight measured on the channel subcircuit.
     - ``raistep.budget_eye.run_bits`` and its test; the lane bench sizes each run from it, and the prbs_bits row.
   * - R9
     - low
     - A 5-bit code accepts 13 to 31, which gives steps of 2.5 to 6 dB, a zero level at 16 and an inverted output above it.
     - The combiner takes a 12-line thermometer code, and the logic clamps codes at 12.
     - The combiner has twelve post lines only. Logic bench case 7 writes 15 and 31 and checks that 12 reads back and post[11:0] is all ones.
   * - R10
     - medium
     - With txout only an included level, the wiring between the resync latches and the combiner and the resync clock net would never be extracted, and 10 fF on one latch output gives about 10 ps of skew.
     - txout becomes one listed leaf once it is drawn, and the skew row runs on its extraction.
     - txout is drawn by ``layout/txout.py``: the four latches on one balanced H-tree of ck, and four latch-to-predriver routes of equal length (4.23 fF to 4.25 fF each in the extraction). The resync bench (``benches/resync.sp``) holds the skew row with ten mismatch samples at every corner on that extraction, and the fault ``latch_clock_off_tree`` of ``signoff/txout.toml`` leaves one latch off the H-tree and must fail LVS.
   * - R11
     - medium
     - A self-synchronising PRBS7 checker reads an all-zero stream as error-free, so a dead forward path would pass.
     - An all-zero checker state is loss of lock, and every bit then counts as an error.
     - Logic bench case 5 holds the received stream at zero with both slicers agreeing and expects fail, and ``tests/test_logic.py`` counts 1016 errors over a window of a stuck-at-zero line.
   * - S1
     - medium
     - The first mux rank passes d[3:0] while ck250 is high and latches d[7:4] when it falls, so the byte must be stable for the whole high half. A logic designer who takes the rising edge as an ordinary capture edge may let d change 1.8 ns after it, and the line then carries a mixed byte.
     - The logic launches d[7:0] on the falling edge of clk250, and d must be stable while ck250 is high. The lane bench moves each byte at the early and the late end of the low half of ck250 in turn, so both limits of the window are simulated in every run.
     - ``rtl/ser16to8.sv`` launches d[7:0] on the falling edge of clk250, and the lane bench drives both limits of the window. The flow times d_o against ck250 at both ends (bench ``flow``): hold slack 0.035 ns at fast, setup slack 0.165 ns at slow, in the CI run of ee56f18.
   * - S2
     - medium
     - The step from code 11 to 12 has 0.06 dB of margin to the 2 dB limit, and one slice 3.2 % strong breaks it. The preemphasis rows run nominal devices only.
     - The combiner bench also runs ten fixed-seed mismatch samples at the typical corner, and the worst step must stay within 2 dB.
     - Row ``preemphasis_step_mismatch`` of ``signoff/raistep.toml``. On the extracted txout the step rose towards 2 dB (design failure "Pre-emphasis step close to 2 dB on the extracted txout"), so the post-capable slices now have tails 2 % narrower, and the ten samples at tt range from 1.832 dB to 1.893 dB (``signoff sim signoff/raistep.toml combiner --corner tt --samples 10``).
   * - S3
     - medium
     - The swing row reads the combiner bench, which simulates the schematic combiner even after txout is drawn and extracted, so a layout loss of a few percent would go unseen.
     - Once txout is drawn, the swing is measured on its extracted netlist at code 0, with clocked long runs at its inputs and the same pads and load.
     - The combiner bench instantiates txout, clocks long runs through its resync latches and reads the swing on its extracted netlist, both for the locked swing row and for the row ``swing_code0`` of ``signoff/txout.toml`` (421.7 mVppd at slow, with the far end at 50 ohm).

Two questions were left open for simulation by the same reading. The rise and fall skew of the E-TSPC latches at the cross corners is held by the skew row, whose resync bench runs at sf and fs as well as tt, slow and fast with ten mismatch samples each (worst 5.76 ps at sf and 8.62 ps at fs at the resync outputs, against 32.3 ps and 14.6 ps at the delay-array outputs before them). The hold margin between alternate latch phases at the fast corner is the row ``serializer_hold`` of the serializer bench, which read 15.8 ps at fast on the schematic of db36b6f and 37.1 ps on the extracted delay array in the run above. Review case L3 below answers it.

Review of the built lane
------------------------

The built lane, with every row of the specification met and txout drawn, was read again for what the sign-off cannot see. The findings answered so far are below. Each row names the test or run that now covers it, and the figures come from the same clean-clone CI run as above.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - txout's slice array took its 8 mA of vdd through one 2 by 2 Via4 array (1.6 mA allowed) and a 2 um Metal4 strap, and outp and outn were 2 um of Metal3 carrying up to 8 mA at a static level, 2 to 5 times the kit's average current-density limits. The capacitance-only extraction cannot see it.
     - The loads sit in a gap at the middle of the slice array, vdd reaches them and both predrivers on TopMetal1 through via farms, the output buses run on Metal3 and Metal4, and every supply, ground and output path is sized for 1.5 times margin. ``layout/txout.py`` records each strap, via stack and device terminal of those paths as it draws them, and ``layout/wiring.py`` solves them with the kit's sheet and via resistances and limits.
     - Row ``wiring_density`` of ``signoff/txout.toml`` (bench ``wiring``, ``benches/txout_wiring.py``) holds the worst fraction of the limit at 0.67 at tt, slow and fast, with the corner's own currents measured on the extraction, in four static states and two with a DC-coupled far end: 0.589, 0.588 and 0.606 at tt, slow and fast, and 0.836 to 0.839 with the fault. The fault ``load_head_cuts_halved`` halves the cuts between each load and its bus and must fail it. ``tests/test_wiring.py`` checks the computation on straps and stacks of known size.
   * - L2
     - medium
     - The far-end rppd followed the transmitter's corner (54.9 ohm legs at slow, 45.6 ohm at fast), which flattered the slow swing by about 5 % and hid that the fast corner has the smallest swing.
     - Each far-end leg keeps the kit's rppd, with its length set at each corner from an operating point of a copy of the leg, so it reads 50 ohm within 1 %.
     - The lane, combiner, resync and characterisation decks size their legs and print ``far_leg_ohms``, and ``tests/test_termination.py`` reads the sized leg at tt, slow and fast. The combiner bench prints the swing at all five corners: 402, 422, 383, 403 and 396 mVppd at tt, slow, fast, sf and fs. The reason of ``swing_code0`` names the fast corner as the smallest.
   * - L3
     - medium
     - L1 and L3 of the delay array closed on a locally inverted clock while their inputs came from latches that open on ck, so their hold margin was a clock-to-output delay minus the inverter delay, 15.8 ps at the fast corner on the schematic, and no mismatch run covered it.
     - The retiming latch is the first latch of the delay array, which is drawn (``layout/delay_array.py``) and extracted. The latches that open on ck (the retiming latch, L2 and L4) now close on ckt, ck through an always-on transmission gate whose delay matches that of the ckb inverter, so every hold in the array is one clock-to-output delay. A data-path delay in front of L1 and L3 was tried first and dropped, because it made them late at the slow corner (design failure "Hold inverters that made the latch late at ss"). The clock plan moved ck1g to 900 ps, the middle of the window that the slow and fast corners share.
     - Row ``hold_drawn`` of ``signoff/delay_array.toml`` holds the drawn block's smallest hold at the fast corner at 30 ps with ten mismatch samples on the extraction: 35.7 ps to 38.2 ps in the clean-clone CI run of 51d37fa. Row ``delay_array_hold`` of ``signoff/raistep.toml`` holds the same figure with ten samples at every corner, ``serializer_hold`` keeps its 10 ps limit at every corner, and ``serializer_hold_mismatch`` runs ten samples of the serializer bench at fast and tt, the two corners where its hold is smallest. In the same run ``delay_array_hold`` read at worst 50.4, 68.2, 35.7, 51.7 and 59.7 ps at tt, slow, fast, sf and fs, and ``serializer_hold_mismatch`` 35.4 ps at fast and 49.6 ps at tt. The fault ``delay_array_l3_clock_uninverted`` clocks L3 from ck in the layout and fails LVS. The clock plan's windows, from ``make margins`` on the extraction, are in the datasheet's timing table and doc/margins.md.
   * - L4
     - medium
     - The resync latches and both predrivers shared vddtx with the 50 ohm loads, while the datasheet said that the separate pins keep latch noise off the output rail.
     - txout has a supply pin of its own for the four resync latches, vddlat, which tx_lane ties to vdddig, so vddtx carries only the CML currents.
     - LVS of txout against ``circuits/txout.sp`` with its 23 ports. Every bench that holds txout drives vddlat, and the lane bench counts the latches' energy under vdddig.
   * - L5
     - low
     - The resync bench ran code 10 while every corner trains to 8, and the model's skew comes from code 0 alone.
     - The resync bench runs code 8 and says so. The model's characterisation still takes its skew at code 0.
     - Bench ``resync`` of ``signoff/raistep.toml``, whose rows hold the worst Q/QB skew over ten mismatch samples at every corner: the worst of ten samples read 5.68, 6.38, 3.37, 5.76 and 8.62 ps at tt, slow, fast, sf and fs in the clean-clone CI run of 51d37fa, against the locked 20 ps. The project row ``resync_skew`` holds the same figure to 5 ps. It is not met and stands in ``signoff/pending``. Its ``out_of_reach`` names the records of five attempts (doc/attempts/), each with the change, the tree that it ran on, the corners and samples that ran and its best figure, and the design failure "Resync skew from the two edges of an E-TSPC latch" gives their causes. Only attempt 2 met 5 ps at every corner, and it ran before the delay array was drawn. Attempt 1 ran nominal trials at three corners, and attempts 3 to 5 are partial. The skew at the codes that the model uses belongs with the model's crossing delays and is not yet characterised.
   * - L6
     - low
     - The step from code 11 to 12 rests on a 2 % tail trim, and its mismatch samples ran at tt alone, although the tails are weakest at slow and the cross corner skews the pair at fs.
     - The mismatch row runs its ten fixed-seed samples at tt, slow and fs. To keep the twenty runs more affordable, the combiner deck parses txout once, goes straight to gmin stepping and stops each transient 0.1 ns after its last sample. Its time grid is unchanged, so every figure at tt, slow and fast is the same to the printed digits, and one run takes 3.4 to 4.3 minutes against 4.6 to 5.5 minutes (design failure "Combiner bench parsed txout again at every code"). The far end and its sizing copies take no mismatch draws of their own (design failure "Far-end leg missed 50 ohm in a mismatch sample").
     - Row ``preemphasis_step_mismatch`` of ``signoff/raistep.toml``. The worst sample is 1.893 dB at tt, 1.863 dB at slow and 1.893 dB at fs in the CI run. ``tests/test_combiner_bench.py`` holds the stop time at both ends of the crossing window and the far end at 50 ohm in slow mismatch samples. The crossed corners were rerun on the extracted delay array and txout (doc/crossed_corners.md, runs of revision 7b8786d), where the largest step is at most 1.862 dB.
   * - B1
     - high
     - A vss return sized only for current density still lifts the far tails' sources by several millivolts. Each tail copies the reference through its gate voltage, so the main units run weak and the step from code 11 to 12 passes 2 dB, while a check of vdd alone would pass.
     - vss enters the slice array at its centre on a TopMetal1 band over the tails, the bias reference sits beside that tap with a source path of 2/5 of a tail's cuts (the ratio of its width), the post-capable slices are interleaved about the centre in mirror pairs, and the predrivers' and latches' vss returns apart from the band.
     - Row ``vss_difference`` of ``signoff/txout.toml`` holds the largest static difference between the reference's source and any tail's source at 0.5 mV: 0.283, 0.282 and 0.287 mV at tt, slow and fast. Row ``vdd_drop`` holds the metal-only drop from the pin to any load or predriver load at 10 mV: 5.41, 5.41 and 5.42 mV. The step rows of both configurations run on the rewired extraction.
   * - B3
     - medium
     - Ideal far-end resistors would break the rule that resistors are the kit's where it has one, and a fixed rppd moves the slow swing by about 5 %.
     - The kit's rppd is kept, with its length sized at each corner.
     - As for L2.
   * - G1
     - medium
     - With a clean run of codes 4 to 12, manual mode written while the sweep was at code 6 let it finish done with code 4, the middle of the run it had seen before the switch, instead of 8. A start written while busy was dropped silently.
     - Manual mode written while the trainer is busy aborts the sweep: busy clears, done, fail and aborted are set, the code applied before start is restored (0 after reset), and post[11:0] then carries the manual code. A start, or a pattern, written while busy is refused and sets status[4] (refused), as is a start written with manual set.
     - In the CI run of ee56f18 the logic bench ran its sixteen cases with no failed check (rows ``logic_bench`` and ``logic_cases``). Case 13 writes manual mode at code 6 of a sweep on the 14 dB line, once after a training and once from reset, and checks the status, the restored code, the manual post lines and that no request follows. Case 14 writes start and pattern while busy and checks that the sweep goes on to the same code with refused set, and that the next start clears it.
   * - G2
     - medium
     - clk125_o had no generated clock, so every APB, back-channel and slicer port was timed against an internal pin whose skew to the port is unbounded, and the worst hold slack (0.099 ns) sat on those ports. No clock uncertainty or duty-cycle allowance was set.
     - clk125_o is a generated clock at its port, and the APB, back-channel, post and slicer ports are timed against it with the propagated latency to the port. Every clock carries 100 ps of setup and 50 ps of hold uncertainty, and paths between opposite edges of the 250 MHz clock 200 ps more for a duty cycle of 45 % to 55 %. Each corner is timed in an openroad session of its own, because a session with both corners loaded takes a generated clock's source latency from different corners on early and late paths. The new margins and the checker's added logic first missed setup, so the checker registers its slicer bits, ser16to8 takes the word a whole clk250 cycle after its launch, and one delay cell ahead of each ser16to8 clock pin holds the early end of d_o at the fast corner.
     - Rows ``flow_setup``, ``flow_hold`` and ``flow_routing`` (bench ``flow``), which ``benches/flow.py`` reads from the two corner reports, refusing a report whose worst path differs from its session's worst slack. ``tests/test_flow.py`` parses excerpts of both reports with known answers and garbled lines. In the CI run of ee56f18, as in the run of e500876 in doc/logic.md, setup reads 0.165 ns at slow and hold 0.035 ns at fast, both on d_o, with no routing violation.
   * - G3
     - medium
     - Trainer mutants that break ties upward or never close a run passed every logic bench case, as did a trainer that ignores the reply's code, and a clamp of the manual code's low nibble alone passed case 7.
     - The logic bench trains against a scripted far end with fixed clean masks (two runs of equal length, a run broken by one code, a clean code only at 0 and only at 12), sends one reply with a wrong code, and writes 13, 16, 0x105 and 0xFFFFFFFF to the manual code. Unmapped addresses read 0, ignore writes and raise pslverr.
     - Logic bench cases 7 to 12 and 16. ``tests/test_logic.py`` applies each of the four mutants to a copy of rtl/ (patches in tests/cases/), builds the bench and checks that it fails on the case aimed at it, and builds the unchanged logic the same way as a control that passes.
   * - G4
     - medium
     - A trainer state register with no reset passed the reset test, because Icarus sends X to the default branch of its case statement. In silicon such a register can power up mid-sweep.
     - Every flop of the synthesised logic has an asynchronous reset, and the reset test also resets in the middle of a sweep and while clk125_o is high.
     - The bench ``logic_reset`` checks every output while reset is held and after each release (rows ``logic_reset`` and ``logic_reset_held``) and counts the flops of the Yosys netlist without an asynchronous reset (row ``logic_async_reset``). ``tests/test_logic_reset.py`` applies a state register without reset to a copy and checks that exactly its two bits are counted.
   * - G5
     - low
     - The self-synchronising checker counted one wrong bit as up to three errors, which the documents called bit errors.
     - The checker locks, then compares the received bits with a reference that runs free, so each wrong bit counts once.
     - ``tests/test_logic.py`` flips one bit at either slicer, and one bit at both, in a window of each pattern and reads 1, 1 and 2 errors.
   * - B2
     - medium
     - A free-running checker that declares loss of lock at half a window wrong almost never leaves a wrong lock, because a wrong phase disagrees on about half the bits. Trained with PRBS31 on the 14 dB line, it would mis-centre the code in about a quarter of sweeps and fail a good line in about one in 32.
     - The checker locks after 64 correct predictions in a row on bits where both slicers agree, and never on an all-zero state. A quarter of a window wrong (in blocks of the window's length, at least 64 bits), or 16 errors in a row, is loss of lock. Every bit counts as an error while unlocked, and a window that sees a lock change starts again, at most three times for one request.
     - Logic bench case 15 locks the checker on PRBS31, slips the received stream by 5 bits before the sweep and again inside the window of the code that the same sweep trains to without slips, and checks that it loses lock twice and trains to that code. On a copy with loss of lock at half a window, or without the repeat, case 15 fails. ``tests/test_logic.py`` checks the slip, the repeat count and the dead line for each pattern. The fault ``checker_locks_on_zeros`` drops the all-zero test from the lock condition and failed the logic bench with 3 checks in the CI run of ee56f18, all in case 5.
   * - B5
     - low
     - Manual mode written mid-sweep would leave post[11:0] at the partial sweep's code while the registers read the manual code, and a pattern written mid-sweep would put up to 72 bad bits into one window and split a clean run.
     - As for G1: the abort restores the code applied before start and then applies the manual code, and a pattern written while busy is refused.
     - Logic bench cases 13 and 14.
   * - A1
     - medium
     - The AMI library ran code 7 when post_code was missing, while the .ami file and the README said 8.
     - One constant of ``ibis/generate.py`` writes the .ami file's Default and the library's default code into the generated corner data, so a missing post_code runs the .ami file's default.
     - ``tests/test_ibis_ami.py`` initialises the library without post_code and checks that its output matches post_code 8 and differs from 7 and 9.
   * - A2
     - medium
     - The model shifted rising and falling edges by plus and minus half the single-ended Q/QB skew, a 4.6 ps duty-cycle distortion at tt, while matched Q and QB cores put the differential crossing near the same point in both directions. The AMI library copied the model's edge logic instead of calling it.
     - The characterisation times the differential crossing of each stream and data direction from the resync clock's rising edge, at the resync outputs and at the pads, at code 12 on at least 16 edges of each kind, and the model places every edge by the pad delays (``DriverParameters::edge_offset``). Rising and falling data of one stream differ by 0.6 ps at most, and the post stream reaches the pads 5.6 ps to 7.7 ps before the main one at every corner, although the two leave the resync latches within 0.6 ps of each other. The AMI library links the model and drives its ``Driver`` bit by bit.
     - Row ``model_dj`` holds the model's far-end deterministic jitter within 20 % of the transistor lane's at every corner: 13.6, 13.1, 11.8, 9.0 and 9.5 % at tt, slow, fast, sf and fs. Row ``model_timing`` on the model bench holds the model's near-end edge times against the characterisation's own code-12 transient at 8 ps: 4.9, 5.1, 5.7, 4.9 and 5.4 ps, most of it on the edges where both streams switch, which the transistors make about 4.5 ps slower than the sum of their parts. The fault ``pad_delays_swapped`` writes the main and post pad delays in each other's place and is caught by ``model_timing`` (11.4 ps to 14.8 ps). ``tests/test_crossing.py`` feeds the delay measurement known delays, a known distortion and offset, swapped directions and a missing crossing, ``model/test/test_model.cpp`` checks that an offset moves only the edges of its stream and direction, and ``tests/test_ibis_ami.py`` places the four edges of a single pulse against a parameter file's offsets within 0.2 ps.
   * - A3
     - medium
     - C_comp was 727 fF in the .ibs file while the model's near end used 260 fF, and the step was measured at the padded output before the pad was applied again.
     - output_ff, the capacitance of each output leg of the extracted txout with its pad and lane wire (differential-mode AC at the output common mode, mean of both legs in both data states, about 1.0 pF), is the model's near-end capacitance and the .ibs file's C_comp. The step of the parameter file is the driver's output current, taken from the padded voltage step with the deck's load and output_ff removed, so output_ff is applied once.
     - ``tests/test_ibis_generate.py`` holds C_comp equal to output_ff at tt, slow and fast (1000.7, 1033.2 and 978.5 fF in the committed files), ``tests/test_characterise.py`` recovers a known current step from its voltage through a known RC and fails with twice the capacitance, and ``model/test/test_model.cpp`` checks that output_ff enters the transimpedance once.
   * - A4
     - low
     - The pull-up and pull-down tables reached several amperes beyond the rails with a junction in both, and three points were not monotonic. A NaN impulse was accepted, the library needed glibc 2.38 and it exported internal symbols.
     - The clamp tables hold the whole high state, junctions included, the pull-down holds what the low state adds from 0.4 V and the pull-up is zero, with the DC sweeps at reltol 1e-6. The falling waveform table runs 2 ns and must end within 0.5 % of its settled level. AMI_Init refuses a non-finite impulse, sample interval or bit time. The library links libstdc++ and libgcc statically, exports only the three AMI functions, and sends the few references that need a newer glibc to GLIBC_2.2.5 symbols that behave the same.
     - ``tests/test_ibis_generate.py`` checks every column of the written pull-down and pull-up for monotonicity and range, and synthetic tables that must fail. ``tests/test_ibis_ami.py`` reads ``objdump -T`` and ``-p`` of the library (no version newer than GLIBC_2.17, only AMI_ exports, only libc and libm needed) and refuses a NaN impulse. The library has been loaded on glibc 2.41 only. Design failures "IBIS pull-down table not monotonic" and "IBIS falling waveform cut before it settled".
   * - B4
     - medium
     - With the same Q/QB skew in both streams, a differential crossing measure shifts nothing while the model shifted the post edges, and no row checked the parameters that the AMI model ships with.
     - One parameter file, written by the characterisation, holds the differential crossing delays that the model and the AMI library read, and the library calls the model's driver. The .ibs and .ami data of tt, slow and fast are generated from those files by ``make ibis``.
     - As for A2. ``tests/test_ibis_ami.py`` compares the AMI output through the channel with the model's eye on the same bits at tt, slow and fast at 2.0 Gb/s, at fast at 1.0 Gb/s and at tt at 2.5 Gb/s, within 1 % in height and 0.01 UI in width.

Review of the drawn delay array and txout
-----------------------------------------

The lane with both blocks drawn was read again by an analog reader, who also post-processed the resync waveforms of a clean-clone CI run, by a reader of the results against the project's rules and by a reader of what each CI run simulates. The plan's sections on resync timing, benches on the lane's phases and run time answer these cases, and a reading of that plan added P1 to P5 below. The figures in the last column come from the clean-clone CI run of revision e3011f2 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - No row gated the resync latches' setup. At slow the delay array's outputs settled about 118 ps before the opening edge, where the latch's output still followed a later arrival, and at 2.5 Gb/s the half period loses 50 ps.
     - The resync bench measures the window by stepping the resync clock between three repeats of one byte, and the launch latches L1 and L3 of the delay array pull their outputs down through two stacks, so the falling launch edge at ss comes early enough without shortening L2's hold at ff.
     - Rows ``resync_window_setup`` and ``resync_window_hold`` (2 ps at a 30 ps step, every corner, ten samples) and ``resync_window_setup_2g5`` and ``resync_window_hold_2g5`` (20 ps at 2.5 Gb/s at slow): worst of ten samples 0.19 to 0.55 ps on the setup side and 0.38 to 0.75 ps on the hold side at the five corners, and 1.48 ps and 0.50 ps at 2.5 Gb/s at slow. The window at every corner is in doc/resync_window.md (``make window``). The attempts are recorded in doc/attempts/resync_window_1.md to resync_window_3.md, and the design failure "Resync window lost to the launch edges at ss" gives their cause.
   * - D2
     - high
     - The skew row compared the vdd/2 crossings of Q and QB, which a matched predriver sees as a shift of its crossing level, while the differential crossings that pre-emphasis turns into jitter and the offset between main and post were gated by nothing.
     - The resync bench times the differential crossings (dm - dmb, dp - dpb, and m - mb, p - pb before resync) against the resync clock and prints the duty-cycle distortion, the spread over the pattern, the main-to-post offset at shared edges and the zero-crossing error of the differential eye. The model places its edges by the differential crossing delays.
     - Rows ``resync_dcd`` (1 ps), ``resync_spread`` (2 ps) and ``resync_offset`` (3 ps) at every corner with ten samples: the spread reads 0.75 to 1.04 ps and the offset 1.27 to 2.28 ps at worst, and the distortion 0.98 ps at fast but 1.25 to 1.64 ps at tt, slow, sf and fs, so ``resync_dcd`` stands in ``signoff/pending`` (design failure "Resync duty-cycle distortion under mismatch"). ``tests/test_resync_timing.py`` feeds the measurement waveforms with equal delays, a known distortion, a known offset and missing or extra crossings. At tt two samples run at a 5 ps largest step moved the distortion by 0.09 ps at most against the 10 ps step, so the 1 ps row is not set by the step (``signoff sim ... resync --corner tt --samples 2 --at max_step=5p`` on e090cd7). The single-ended rows ``skew`` and ``resync_skew`` stay.
   * - D3
     - medium
     - The delay-array and resync benches placed each bit 80 ps after its clock edge, about 95 ps from where ser8 puts it, so L1's hold as the lane clocks it was checked only at tt and fast against 10 ps.
     - The resync bench drives ser8, the delay array and txout with the lane's clock buffers, clock phases and data launch, and it measures the holds of the retiming latch and L1 to L3. The delay array's own bench keeps an ideal source with its offset stated.
     - Row ``delay_array_hold`` (30 ps, every corner, ten samples) now reads the resync bench: worst of ten samples 44.3, 63.1, 32.5, 52.2 and 48.9 ps at tt, slow, fast, sf and fs. ``serializer_hold_mismatch`` reads the same runs at fast and tt.
   * - D4
     - medium
     - The serializer bench started every hold at one UI and printed it whatever it counted, and nothing judged the errors of sampled runs.
     - Every figure that the serializer, delay-array and resync benches read from crossings is printed only when each crossing in its window was found where expected. Each sampled bench's error count has a row at the same samples.
     - Rows ``resync_errors`` (every corner, ten samples) and ``errors_drawn`` of ``signoff/delay_array.toml`` (fast, ten samples). Scratch copies of the serializer and delay-array decks with a stuck node printed errors and no timing figure (design failure "Bench figures that kept their starting value").
   * - D5
     - low
     - The resync bench's far-end legs drew their own mismatch.
     - The far end and its sizing copies take ``mm_ok=0`` in the resync bench, as in the combiner bench.
     - The resync bench prints the sized leg (``far_leg_ohms``), which must read 50 ohm within 0.5 ohm or the run fails.
   * - D6
     - medium
     - resync_skew's out_of_reach listed five attempts without saying which were partial or on which tree they ran.
     - One record a file for each attempt, with its change, tree, corners and samples, and best figure. The row stays pending.
     - doc/attempts/resync_skew_1.md to resync_skew_5.md, named by the row's ``out_of_reach``.
   * - D7
     - medium
     - The IBIS-AMI data predated the drawn delay array, and its banner named txout alone.
     - Regenerated with the model's crossing delays, the banner written by the generator.
     - ``make ibis`` on 9869004; ``tests/test_ibis_generate.py`` and ``tests/test_ibis_ami.py``.
   * - D8
     - low
     - The documents said more than was run: template tokens in row L5, "every row met", the resync latches' skew said not to reach the combiner, every bench said to run at the crossed corners, and the delay array's density figure from typed-in currents.
     - The documents say what was run. The delay array's density uses currents measured on its extraction, as txout's does, and the comment of ``benches/txout_wiring.py`` that stated the steered load's share upside down is corrected.
     - Row ``wiring_density`` of ``signoff/delay_array.toml`` (bench ``benches/delay_array_wiring.py``): 0.496, 0.460 and 0.527 of the kit's limit at tt, slow and fast under ``signoff sim`` on 9d554e6.
   * - C1
     - medium
     - CI took 72.7 minutes and 539 CPU-minutes, three signoff runs of eight jobs each ran beside pytest, and lane runs came within 10 minutes of their limit.
     - Each configuration runs with its own share of the cores, the lane bench's characterisation runs its decks one at a time under signoff, and trims that keep every printed digit are made and shown in doc/run_time.md.
     - The clean-clone CI run of e3011f2: it took 59.6 minutes and 332 CPU-minutes (19,749 s user and 160 s system), with signoff/raistep.toml on six cores beside pytest and the other two configurations on one core each. It ended red, because the planted fault post_pairs_uncrossed was voided at fast by the characterisation's settle check instead of failing its row (design failure "Planted fault post_pairs_uncrossed voided by the step's settle check"). The driver step now starts one UI ahead of its zero crossing, and the clean-clone CI run of aeab62e ended green in 58.3 minutes and 312 CPU-minutes (18,579 s user and 160 s system), with every planted fault caught (post_pairs_uncrossed at 22.4 mV to 25.0 mV of model eye against 40 mV).

Review of the plan for resync timing and the drawn serializer
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - The resync window's two sides sum to a fixed amount set by the half period and the latch's needs, so moving txout's clock only trades one side for the other.
     - The launch edge at ss comes earlier through the launch latches' second output stack txout's clock is not moved.
     - The window rows of D1, and ``delay_array_hold`` and ``latency`` still met.
   * - P2
     - high
     - Sliding the data bit by bit in PRBS7 would measure movement from a crossing that is itself off its plateau, and a slide past an edge loses crossings.
     - A short pattern holding both directions of every stream is repeated at the lane's phase and at each step, with the same four bits of history before each repeat. A missing or extra crossing fails the row, and the repeats at the steps are left out of the error row.
     - ``tests/test_resync_timing.py`` (window movement in both orders and with a lost crossing) and ``tests/test_window_scan.py``; doc/resync_window.md.
   * - P3
     - high
     - The new sampled figures in decks of their own would not fit CI's time.
     - One deck a sample measures the skew, the differential figures, the window, the holds and the errors. The combiner bench keeps its ideal data.
     - The cost of each new row and the CI time are in doc/run_time.md and the closing figures of the CI run.
   * - P4
     - medium
     - A duty-cycle scan at 2 Gb/s alone cannot support a datasheet range of 45 % to 55 %.
     - The duty-cycle scan runs at 2.5 Gb/s at slow as well, and CI runs both duty ends.
     - Not built yet. It belongs with the drawn serializer and clock buffers.
   * - P5
     - medium
     - A rule that every bench holding the delay array or txout is fed from ser8 would reach the combiner and the block-alone benches.
     - The rule names the resync bench alone. The block-alone benches keep an ideal source with a stated offset.
     - ``benches/delay_array.sp`` states its data offset and its reason. The combiner bench's data offset against the window is given in doc/resync_window.md.
