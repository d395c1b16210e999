# Raistep driver and channel model

The model gives the far-end differential voltage of the lane for a stream of bits at one pre-emphasis code. It superposes one far-end edge response for every change of a tap current, so crossing delays and random jitter only move edges in time and never need a new FFT. The driver figures come from a parameter file written at one corner, and the channel is the coupled RLGC stripline of `raistep.channel`, solved in the frequency domain with the pads and terminations.

## Driver

During bit n at code c, with s[n] = 2 b[n] - 1, the differential drive current i_d = (i_p - i_n) / 2 is

```
i_d = I_m(c) s[n] - I_p(c) s[n-1]
```

so a settled run gives R_dc (I_m - I_p) at the near end and the first bit after a transition gives R_dc (I_m + I_p). At boundary n each stream steps from its old level to its new one:

```
main:  dI = I_m(c[n]) s[n]   - I_m(c[n-1]) s[n-1]     at  t = n T + offset(main, dir)
post:  dI = -I_p(c[n]) s[n-1] + I_p(c[n-1]) s[n-2]    at  t = n T + offset(post, dir)
offset(stream, dir) = pad_delay(stream, dir) - (pad_delay(main, rise) + pad_delay(main, fall)) / 2
```

The direction is that of the stream's own data, so a post edge whose data rises takes the post rising delay although it lowers the output. `DriverParameters::edge_offset` gives the offset, and `Driver::send` places every edge by it. Only the spread of the four pad delays matters, because a delay common to every edge moves the whole waveform. A change of code alone moves no data and gets no offset. With random jitter on, each edge time also gets its own Gaussian draw of sigma rj.

Every step has the shape g(t) of the parameter file, whose time 0 is the step's zero crossing, placed at the edge time. g starts one UI earlier, so it holds what the driver puts out ahead of the edge: half a UI before the launch the delay array hands the data to the resync latches, and at the launch the latch outputs kick the output switches through their gate-drain capacitance before the current steers, which moves the output against the edge by 2 % to 4 % of its swing in the last 150 ps. The model therefore starts each edge's response one lead ahead of its edge time, and the DPI link holds back one more bit for it. g is the driver's output current, not its output voltage. The characterisation takes it from the differential voltage step v(t) at the pads of a lumped load as

```
i(t) ~ v(t) + tau dv/dt        tau = R_dc output_ff / 2
```

normalised to end at 1, with R_dc the differential DC load of that deck. The output capacitance is then applied once, by the transimpedance below.

## Channel

The far-end voltage per ampere of i_d is

```
Z_T = exp(-gamma l) / (Y_near (A + B Y_far) + C + D Y_far)
Y_near = 1 / (2 load) + j w output_ff / 2
Y_far  = 1 / (2 termination) + j w far_pad_ff / 2
```

where A to D form the chain matrix of (v_d, i_d) through the line, each scaled by exp(gamma l) so that long lines do not overflow. The differential (odd) mode of the symmetric pair gives

```
z = Rdc sqrt(1 + 2 j f / f_skin) + j w (L - M)        y = j w (eps(f) / eps_ref) (C + Cm)
gamma = sqrt(z y)                                      Z = sqrt(z / y)
A = D = cosh(gamma l)      B = 2 Z sinh(gamma l)       C = sinh(gamma l) / (2 Z)
```

with the Djordjevic-Sarkar permittivity eps(f) fixed by er 4.0 and tan d 0.02 at 1 GHz. The line length is the one that gives the requested Sdd21 loss at 1 GHz between 100 ohm differential ports (2.0885 m for 14 dB).

The edge response e(t) is computed once per parameter set and loss by FFTW on a grid of T/512, as the running sum of the filtered increments of g. It is kept from the flight plus 60 UI up to the flight plus 400 UI, until it stays within 0.1 % of its settled value, and is taken as settled after that. The FFT record is twice the longest window, so the tail that wraps around is negligible. The far-end waveform is then

```
v(t) = v_0 + sum over edges of dI e(t - t_edge)
```

with v_0 the settled level of the first bit.

## Receiver and eye

The cursor is the peak of the far-end pulse of one UI of main current, and the eye window of bit n is the UI centred on n T + cursor. Within it the eye is measured as in `raistep.measure.eye`: 64 phases, the height at each phase is the lowest one minus the highest zero (labelled from the sent bits), the best phase is the middle of the longest run of phases at the top height, and the width is one UI minus the peak-to-peak spread of the folded 0 V crossings. Two slicers at +20 mV and -20 mV sample each bit at the best phase of its code. A bit is an error unless both agree with the sent bit. Gaussian noise of sigma noise_mv is added to every sample when it is asked for, but not to the waveform whose crossings set the width. With noise and jitter both at 0 the model is deterministic.

## Long runs

A run of 10^6 bits would hold its waveform (64 points a UI) and the samples of every phase in memory at once, about 1 GB. The `long` command measures it a piece at a time instead. Each piece covers whole UI of the eye window (65536 bits by default) with the waveform samples that they need, and every edge whose window ends before a piece is folded into that piece's starting level. The eye, its best phase and the crossings are therefore those of the whole record, and the memory stays near 120 MB.

Two passes go over the same bits. The first, with noise and jitter off, gives the eye and, at every phase, the expected count of errors under the noise and jitter asked for:

```
expected = sum over bits of Q(margin / sigma)       Q(x) = erfc(x / sqrt 2) / 2
margin = v - 20 mV (a one)   or   -20 mV - v (a zero)
sigma^2 = noise^2 + rj^2 sum over edges of (dI e'(t - t_edge))^2
```

with v the noiseless sample, so the random jitter enters to first order through the slope of each edge's own far-end response. The second pass, with noise and jitter on, counts the slicer errors at every phase. Both are printed at the best phase of the noiseless eye, which is where the slicers sample.

## Parameter file

Each line is `name = value [value ...]`. Blank lines and text after `#` are ignored. Every key is required exactly once, and the reader refuses an unknown, repeated or missing key, a wrong count of values and a non-numeric value with the file, line and key.

| Key | Values | Meaning |
|---|---|---|
| corner | 1 word | corner name |
| vdd_v, temp_c | 1 each | supply (V) and temperature (°C) |
| unit_interval_ps | 1 | T |
| load_ohms, termination_ohms | 1 each | each near-end load and each far-end leg |
| output_ff | 1 | capacitance of each output leg at the pad, differential mode, mean of both data states |
| far_pad_ff | 1 | each far-end pad |
| main_ma, post_ma | 13 each | I_m and I_p at codes 0 to 12 (post_ma 0 at code 0, any sign) |
| step_ps | N | uniform axis, at most 2 ps apart, from the lead (0 or less) through 0, the step's zero crossing, to 300 ps or more |
| step | N | g, the output current step, from 0 to 1 |
| pad_delay_main_rise_ps, pad_delay_main_fall_ps, pad_delay_post_rise_ps, pad_delay_post_fall_ps | 1 each | differential crossing delay at the pads from the rising edge of the resync clock, by the stream's data direction |
| resync_delay_main_rise_ps, resync_delay_main_fall_ps, resync_delay_post_rise_ps, resync_delay_post_fall_ps | 1 each | the same at the resync outputs (dm - dmb, dp - dpb) |

A file with near_pad_ff or a skew_* key is of the older format, which took the pad alone and single-ended Q/QB skews, and the reader refuses it by name. The model uses the pad delays only. The resync delays are kept beside them so that the two stages can be compared.

### How the characterisation measures them

`raistep.characterise` runs five decks at one corner, three at a time, in about two minutes at tt.

| Deck | Gives |
|---|---|
| passive | rppd near-end and far-end legs at 4 mA, the far-end pad by AC at vdd - 0.2 V |
| output | output_ff: AC at 100 MHz into txp and txn driven in opposite phase at vdd - 0.2 V, txout extracted and biased with its pads and 20 fF of lane wire on each leg, data static in each state |
| levels | main_ma and post_ma from the DC levels of every code and input case |
| step | g at code 0: main runs of 5 bits with the post stream held, each edge cut from one UI before its crossing to 800 ps after it, and the post feedthrough |
| timing | the eight delays at code 12, through one delay array as in the lane, the post stream one UI behind the main one |

The two data states give different leg capacitances (878 fF and 1125 fF at tt), and output_ff is their mean over both legs. A pad and the lane wire are counted once, inside output_ff, because the extraction of txout holds the output bus.

The delays are taken at code 12, where both streams carry current. Each edge is timed where the output passes the middle of its levels at the start and end of a window after its clock edge (-0.25 to 0.75 UI at the resync outputs, 0 to 1 UI at the pads). A pad edge counts for a stream only where that stream alone changes: a main-only edge follows a run of two or more bits, and a post-only edge is the bit after it. The pattern holds 17 or 18 such edges of each stream and direction. A delay fails, rather than reads, when fewer than 16 edges of its kind are found, when an edge crosses its mid level other than once in its window, or when the output moves by half the smallest edge where no edge is expected.

### Characterised values

These come from `signoff sim signoff/raistep.toml model --corner C` at each corner on revision 251a056, with txout and the delay array simulated from their extracted layouts and every other block from its schematic. The step's 20-80 % time is given for the voltage step at the pads, which the model took before, and for the current step that it takes now.

| Figure | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| output_ff (fF) | 1000.7 | 1033.2 | 978.5 | 1024.9 | 1001.7 |
| Leg capacitance, the two data states (fF) | 873 to 1127 | 903 to 1162 | 849 to 1106 | 892 to 1157 | 870 to 1133 |
| Pad delay, main rise and fall (ps) | 138.6, 138.0 | 169.9, 170.3 | 119.3, 119.0 | 149.2, 149.3 | 144.7, 144.8 |
| Pad delay, post rise and fall (ps) | 131.4, 131.1 | 162.4, 163.0 | 113.6, 113.4 | 141.8, 142.3 | 137.5, 138.0 |
| Resync delay, main rise and fall (ps) | 52.2, 52.5 | 73.3, 74.0 | 38.2, 38.4 | 60.1, 60.5 | 58.8, 59.2 |
| Resync delay, post rise and fall (ps) | 51.9, 52.2 | 73.4, 74.0 | 38.1, 38.4 | 59.7, 60.2 | 58.4, 58.9 |
| Step 20-80 %, voltage at the pads (ps) | 81.5 | 92.4 | 77.4 | 89.7 | 80.4 |
| Step 20-80 %, output current (ps) | 70.1 | 79.7 | 69.1 | 79.4 | 69.1 |

The post stream reaches the pads 5.6 ps to 7.4 ps before the main one at every corner, while the two leave the resync latches within 0.5 ps of each other. At tt its post-only edge at code 12 (3 mA) is steeper than the main-only one (5 mA) and leaves 20 % of its swing only 1.9 ps earlier, so the post predriver, which drives 12 pairs against 32, sets most of that offset. Rise and fall of one stream differ by 0.6 ps at most.

## Checking the edge placement

The model bench (`benches/lane.py --model-only`) checks where the model puts the driver's edges. The `near` command sends the bits of the characterisation's code-12 transient into the same lumped load, and every edge of both waveforms is timed at its own mid level in the windows of the pad delays. The common delay is taken from the main-only edges, which set the zero of the offsets, and the largest difference that remains is printed as model_timing_error_ps. The project row model_timing holds it at 8 ps at every corner.

The model gives every edge the same step g and moves each stream by one delay. A transistor edge where both streams switch (8 mA at code 12) is about 4.5 ps slower than its main and post parts added, which no linear model with one step shape can follow. With the parameters above the figure is therefore 4.9, 5.1, 5.7, 4.9 and 5.4 ps at tt, slow, fast, sf and fs, all of it on those 7 double edges, while the 70 single-stream edges agree within 1.6 ps. The planted fault pad_delays_swapped (tests/faults/), which unpacks the two streams' pad delays in the wrong order, raises the figure to 14.0, 14.8, 11.4, 14.0 and 13.9 ps. These figures were computed by `raistep.crossing.timing_error` at revision 0fd81ef from the run folders of the table above.

## Command-line tool

`build/model/raistep_model` prints each figure on a line of its own as `name = number`, and exits non-zero with a message on stderr on any error.

| Command | Prints |
|---|---|
| `eye --params FILE --loss-db DB --code K --bits FILE [--skip N] [--noise-mv X] [--rj-ps Y] [--seed S] [--wave OUT]` | eye_height_mv, eye_width_ui, dj_ui, bits_measured, slicer_errors |
| `long --params FILE --loss-db DB --code K --bits FILE [--skip N] [--noise-mv X] [--rj-ps Y] [--seed S] [--piece-bits N]` | a line `phase = P height_mv = H errors = E expected_errors = X` for each of the 64 phases, then eye_height_mv, eye_width_ui, dj_ui, best_phase, bits_measured, slicer_errors, expected_errors |
| `sweep --params FILE --loss-db DB [--bits N] [--pattern P]` | for each code a line `code = K eye_height_mv = H eye_width_ui = W errors = E bits = B`, then clean_centre |
| `pulse --params FILE --loss-db DB [--out FILE]` | length_m, flight_ps, pulse_peak_v_per_a, pulse_peak_ps, settled_v_per_a |
| `near --params FILE --code K --bits FILE --out FILE` | bits_sent, samples_per_ui, with the near-end waveform in FILE |
| `prbs --pattern P --bits N --out FILE` | bits_written, with the bits in FILE, 64 to a line |

The bits file holds 0 and 1 characters, and white space is ignored. The waveform starts from a settled run of the first bit, and the eye is measured over bits N onwards (32 by default) whose UI lies wholly within the time the bits are sent. `--wave` writes time_s and far-end volts, 64 points a UI. `sweep` runs N bits (1016 by default) of the pattern P (prbs7, prbs15 or prbs31, prbs7 by default) with noise and jitter off, and clean_centre is (first + last) / 2, rounded down, of the longest run of error-free codes (the lowest on a tie), or -1 when no code is error-free. `--out` of `pulse` writes time_s and volts per ampere for one UI of unit current. `near` writes the near-end differential waveform into the characterisation's lumped load (the two near loads and output_ff against the two far legs, with no line and no far pad), 512 points a UI, for the model timing check of the model bench. Every command prints the four edge offsets when it opens the parameter file.

## Patterns

Every pattern starts from the all-ones state. The new bit is the xor of two state bits, it is sent, and it shifts into b0.

| Pattern | Polynomial | New bit | Period (bits) |
|---|---|---|---|
| prbs7 | x^7 + x^6 + 1 | b6 xor b5 | 127 |
| prbs15 | x^15 + x^14 + 1 | b14 xor b13 | 32767 |
| prbs31 | x^31 + x^28 + 1 | b30 xor b27 | 2^31 - 1 |

## DPI functions

The library `build/model/libraistep_model.a` holds these with C linkage. Link it with `-lfftw3 -lm`.

| Function | Returns |
|---|---|
| `int model_open(string params, real loss_db, real noise_mv, real rj_ps, int seed)` | a handle, or -1 with a message on stderr |
| `int model_set_code(int handle, int code)` | 0, or -1 for a bad handle or a code outside 0 to 12 |
| `int model_send_byte(int handle, int byte_value)` | hi \| (lo << 8), bit i for received bit i, or -1 |
| `int model_clean(int handle, int code, int bits)` | 1 if the noiseless slicers agree with all of the first `bits` bits of PRBS7, else 0, or -1 |
| `int model_clean_pattern(int handle, int code, int bits, int pattern)` | the same on PRBS7, PRBS15 or PRBS31 (pattern 0, 1 or 2, as the logic's pattern register), or -1 for another pattern |
| `void model_close(int handle)` | |

Bit 0 of a byte goes first on the line. The received bits lag the sent ones by a whole number of bits, printed on stderr when the handle opens (29 bits on the 14 dB line with the nominal test file, and one more with a characterised step, whose lead is one UI). The link starts from a settled run of zeros at code 0, so the bits received before the line fills read as zeros. A new code takes effect from the next byte, and the sampling phase follows it. The phase of each code is the best phase of the noiseless PRBS7 eye, whatever the pattern sent, and `model_clean_pattern` samples there too. The check of `model_clean` and `model_clean_pattern` starts after 127 bits, because the waveform starts from a settled run.

## Building and testing

`make model` builds the library, the tool and the test program with `-O2 -std=c++17` (FFTW 3 from the Debian package libfftw3-dev). `make model-test` runs the C++ tests, and `tests/test_model.py` checks the tool against the Python eye budget.

| Run (14 dB, nominal test parameters) | Time |
|---|---|
| `eye` on 250 bits | 0.2 s to 0.3 s |
| `sweep` on 1016 bits | 1.3 s to 2.0 s |
| `model_send_byte` | 4 us to 8 us a byte |
| `long` on 10^6 bits with noise and jitter on (slow corner's parameters) | 175 s, 122 MB resident |

The times were taken on a shared machine, and most of each command's time goes to the FFT and the transimpedance at 2^19 points.
