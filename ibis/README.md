# Raistep IBIS-AMI model

The Raistep output is delivered as an IBIS file with an algorithmic transmitter. The .ibs file describes one leg of the CML output at pre-emphasis code 0, as a board or package simulator needs it for the analog channel. The AMI transmitter is the driver of the project's C++ model (model/README.md, Driver), linked into the library and called bit by bit. It splits the stimulus into the main and post-cursor streams, weights them by the tap currents of the chosen code, shapes every edge with the driver's current step, and places every edge by the crossing delay of its own stream and data direction. A stock IBIS driver is static and symmetric and a stock AMI transmitter is an ideal FIR filter, so neither shows the jitter that pre-emphasis makes from unequal crossings. This model carries it.

Every number comes from ngspice runs of the delay array and txout, both from their extracted layouts, with a pad on each leg, at the tt, slow and fast corners. In the IBIS columns typ is tt, min is slow and max is fast.

## What the model carries

| Item | Where it is | Source |
|---|---|---|
| Main and post tap currents at codes 0 to 12 | AMI library (main_ma, post_ma) | Combiner level deck at each code |
| Current step of the driver | AMI library (step) | Step deck, with the load and the output capacitance taken out |
| Pad crossing delay of each stream (main, post) and data direction (rising, falling) | AMI library, as edge offsets | Timing deck at code 12 |
| Output capacitance of each leg, pad and lane wire included | C_comp, and the model's near end | AC run of txout at the output common mode in both data states, mean of both legs |
| Output I-V in the low and the high state | [Pulldown], [Pullup], [GND Clamp], [POWER Clamp] | DC sweeps of txp at code 0 |
| Output waveforms into 50 Ω to vdd | [Rising Waveform], [Falling Waveform], [Ramp] | Transient at code 0 |

An edge of a stream is placed at its bit boundary plus its offset, which is the pad delay of that stream and direction minus the mean of the main stream's two pad delays. A delay common to every edge only moves the whole waveform, so the AMI model keeps the spread of the delays and drops their mean. The post stream's direction is that of its own data, so a post edge whose data rises takes the post rising delay although it lowers the output. The resync delays of the parameter file are carried for reference and place no edge.

## What the model leaves out

- Supply noise, simultaneous switching noise and the package ([Package] is zero).
- Random jitter and device noise of the driver. Add them in your simulator.
- Crosstalk between lanes.
- A second post-cursor tap, which the design does not have.
- Mismatch. Each crossing delay is the mean over the characterisation pattern of one nominal run.
- The cross corners sf and fs. A parameter file from any characterisation can be loaded with driver_file.
- The common mode of the pair in the AMI part.
- Pre-emphasis in the .ibs tables, which describe code 0 only.

## Files

| File | Contents |
|---|---|
| raistep.ibs | Component raistep with pins txp and txn as a differential pair, and model raistep_tx |
| raistep_tx.ami | AMI parameters of raistep_tx |
| raistep_tx.so | The AMI library, built by `make ami` and not kept in git |
| driver_tt.params, driver_slow.params, driver_fast.params | Driver parameters of the model at each corner, in the format of model/README.md |
| raistep_tx_corners.cpp | The same driver parameters as C++ data, with the default code and the checked rates |
| raistep_channel_14db.s4p | The board channel at 14 dB as a Touchstone four-port |
| raistep_tx.hpp, raistep_tx.cpp | Source of the AMI library |
| glibc_compat.cpp, raistep_tx.map | Older glibc symbols and the export list of the library |
| generate.py, touchstone.py | Generators of the files above |

The generated files start with a line that names their generator and the runs they come from.

## Building the library

You build the library with `make ami`, which needs the model library (`make model`) and g++. It is written to build/ibis/raistep_tx.so and copied to ibis/raistep_tx.so, next to the .ibs file that names it. The per-corner data is compiled in, so the library reads no file at run time unless you name one in driver_file.

The library links libstdc++ and libgcc statically and exports AMI_Init, AMI_GetWave and AMI_Close only. It needs libc, libm and the loader, and no symbol version newer than GLIBC_2.17, so it loads in simulators on older Linux distributions. The static archives on the build machine were built against glibc 2.41, so glibc_compat.cpp sends the few references that need a newer glibc (fstat64, pthread_once, __pthread_key_create, _dl_find_object, __libc_single_threaded and log) to GLIBC_2.2.5 symbols that behave the same, each with its reason beside it. The library was loaded and run on glibc 2.41 only.

## Parameters

| Parameter | Type | Values | Default | Meaning |
|---|---|---|---|---|
| post_code | Integer | 0 to 12 | 8 | Pre-emphasis code. The post-cursor tap takes 1/32 of the tail current a step. |
| corner | String | tt, slow, fast | tt | Driver data of the corner. Choose the corner of the .ibs column that you simulate. |
| driver_step | Boolean | True, False | True | Shape every edge with the driver's current step. |
| driver_file | String | a path | empty | A driver parameter file written by raistep.characterise, used in place of the corner's data. A relative path is taken from the simulator's working folder. |

The default code is written into the .ami file and the library by the same constant of generate.py, and a missing post_code runs it. The reserved parameters are Init_Returns_Impulse True and GetWave_Exists True. AMI_Init fails with a message for a code outside 0 to 12, an unknown corner or parameter name, a repeated parameter, a garbled parameter string, a driver file that cannot be read, an impulse response that holds a value that is not finite, and a sample interval or bit time that is not finite and above 0. Every AMI_Init message starts with the sample interval and the bit time in ps.

## Output and timing

The output is normalised to the main current at code 0, so it swings ±0.5 at code 0 like a stock transmitter with its taps summing to one. At code c the main weight is I_m(c) / I_m(0) and the post weight is I_p(c) / I_m(0), and their difference sets the settled level. The channel impulse that you pass to AMI_Init must therefore be the far-end response to one unit of output, which is a step of 2 I_m(0) in differential drive current (about 8 mA) into the output's own 50 Ω loads and pads.

The bit time is taken from the simulator. The corners were characterised at 2.0 Gb/s, and at another bit time the driver's step and crossing delays are used as characterised. The Init message states the characterised rate and the rates at which the lane was checked (1.0, 2.0 and 2.5 Gb/s), and notes when the simulator's bit time differs from the characterised one.

GetWave drives the model's driver with one bit per bit time. Each stimulus crossing of 0, interpolated between samples, plus half a sample is a bit boundary, so a stimulus that steps between two samples changes bit on the later one. Every bit time after a crossing is a boundary too, and such a boundary is taken as a repeated bit once half a bit time has passed without a crossing. Each edge that the driver returns is placed at the time of its boundary plus its offset. The driver's step starts one characterised UI ahead of its zero crossing, because it holds what the driver puts out before an edge (the resync latches kick the output switches before the current steers). The whole output therefore lags the stimulus by half a bit time, plus the step's lead where edges take the step's shape, and the largest advance that an offset asks for, and AMI_Init reports that lag in its message.

AMI_Init returns the impulse with the mean of the driver's rising and falling steps, so each direction's offset counts half there. Only GetWave shows the difference between rising and falling edges and between the streams.

When driver_step is True, every edge has the shape of the driver's current step, so the channel impulse must come from an ideal step and hold the output capacitance (C_comp) and the loads. If your simulator derives the channel impulse from the [Model] waveforms of the .ibs file, the edge is already in it, and you should set driver_step False to avoid counting it twice. The edges then keep their sub-sample timing as a ramp of one sample.

## Loading the model

In a simulator you load raistep.ibs, pick component raistep and model raistep_tx on pins txp and txn, and set post_code and corner. The library must sit next to the .ibs file (Linux, 64 bits).

In pyibis-ami the library loads through `AMIModel`, with the parameters taken from the .ami file:

```python
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel

configurator = AMIParamConfigurator(open("ibis/raistep_tx.ami").read())
params = dict(configurator.input_ami_params, post_code=7, corner="slow")
initializer = configurator.get_init(500e-12, 500e-12 / 64, impulse, ami_params=params)
model = AMIModel("ibis/raistep_tx.so")
model.initialize(initializer)
print(model.msg.decode())
output, _, _ = model.getWave(stimulus, bits_per_call=64)
```

Here impulse is the channel impulse in V/s at the sample interval, and stimulus is the bit stream at ±0.5, 64 samples a bit. Note that `AMIModel.initialize` does not look at the return value of AMI_Init, so check the message.

## Where the data comes from

`make ibis` runs `ibis/generate.py`, which runs ngspice on the delay array and txout with a txpad on each leg, from their extractions (build/extracted/*_merged.spice) when they exist and their schematics otherwise. It writes its own corner headers with raistep.corners, sizes the far-end legs to 50 Ω at each corner, and runs at most two ngspice decks at once. The driver parameters come from every deck of raistep.characterise, read as that module reads them. The IBIS tables come from two decks of its own.

| Table | Run |
|---|---|
| [Pulldown] | Low-state sweep minus high-state sweep of txp, from 0.4 V to 2.6 V |
| [Pullup] | Zero, because the leg adds no current in its high state |
| [POWER Clamp] | The 50 Ω rppd load and the supply-side ESD diode, swept alone, because a CML leg has no high-impedance state |
| [GND Clamp] | High-state sweep minus the power clamp: the ground-side ESD diode and the junctions of the switch pair |
| C_comp | output_ff of the corner's parameter file |
| [Rising Waveform], [Falling Waveform] | Transient at code 0 through the retiming latch and delay array, both legs into 50 Ω to vdd, from the clock edge that launches the bit |
| [Ramp] | 20 % to 80 % of the same waveforms, into the same 50 Ω load |

The DC sweeps run from -1.5 V to 2.7 V in 10 mV steps with reltol 1e-6, because the pull-down is the difference of two currents of up to 0.1 A. The clamp tables run from -1.3 V to 2.6 V in 50 mV steps and hold the junctions, which reach 3.5 A to 3.8 A at -1.3 V. The pull-down table starts at 0.4 V. Below about 0.35 V the pin sits under the switch pair's common source, the off switch conducts backwards in both states, and the difference between the states bends back by up to 0.5 mA. The output stays above about 0.8 V in use. The generator refuses a pull-down that is not monotonic or that reaches 50 mA, and the tests check every column of the written tables.

The waveform tables run for 2 ns in 2.5 ps steps (801 points), because the falling edge takes more than 1 ns to settle. The generator refuses a table whose last clock period lies more than 0.5 % of the swing from the same edge's settled level, taken over a clock period before the next edge or at the end of the transient. Cut at 1 ns, as they were before, the falling tables of the runs of revision 9869004 would have missed this by 0.80 % (tt), 0.91 % (slow) and 0.65 % (fast).

These are the figures of the committed files, written by `make ibis` on revision f5bb4a6, whose generator took 295 s on two cores beside other runs. The currents are those of the model (i_d = (i_p - i_n) / 2), and the delays are for rising and falling data. Every step starts 500 ps (one UI) ahead of its zero crossing.

| Figure | tt | slow | fast |
|---|---|---|---|
| I_m at code 0 | 4.004 mA | 3.992 mA | 4.019 mA |
| I_m and I_p at code 8 | 3.020 mA, 0.985 mA | 3.010 mA, 0.983 mA | 3.031 mA, 0.988 mA |
| I_m and I_p at code 12 | 2.527 mA, 1.477 mA | 2.518 mA, 1.474 mA | 2.537 mA, 1.482 mA |
| Pad delay of the main stream | 138.74 ps, 138.58 ps | 170.00 ps, 170.02 ps | 119.68 ps, 119.49 ps |
| Pad delay of the post stream | 131.25 ps, 131.33 ps | 161.66 ps, 162.22 ps | 113.76 ps, 113.54 ps |
| Edge offsets, main | +0.08 ps, -0.08 ps | -0.01 ps, +0.01 ps | +0.09 ps, -0.09 ps |
| Edge offsets, post | -7.41 ps, -7.33 ps | -8.35 ps, -7.79 ps | -5.82 ps, -6.04 ps |
| Current step, 20 % to 80 % | 70.4 ps | 80.6 ps | 69.4 ps |
| C_comp (output_ff) | 1000.7 fF | 1033.2 fF | 978.5 fF |
| [Pulldown] at 1.0 V | 8.013 mA | 7.997 mA | 8.038 mA |
| [Ramp] rising | 0.1227 V in 79.8 ps | 0.1273 V in 86.7 ps | 0.1170 V in 78.5 ps |
| [Ramp] falling | 0.1212 V in 72.9 ps | 0.1264 V in 85.9 ps | 0.1155 V in 67.1 ps |
| Falling table's end from its settled level | +0.19 % | +0.11 % | +0.14 % |
| Falling table's end from the I-V tables' low level | -2.19 mV | -2.27 mV | -1.31 mV |

C_comp is the mean of four AC runs: each leg with its switch on and off. At tt a leg reads about 1126 fF with its switch on and 876 fF with it off. The rising table ends within 0.2 mV of the high level that the I-V tables give into the same fixture, but the falling table ends about 2 mV (1.1 % of the swing at tt) below their low level. The waveform comes from a clocked transient and the tables from DC sweeps with the clock held, and in the transient the low level is still rising towards the DC level by about 0.1 mV a nanosecond (tt, 3 ns to 5.4 ns of the run).

`ibis/touchstone.py` writes the channel file from raistep.channel's StriplinePair at 14 dB, with ports 1 and 2 at the near end and 3 and 4 at the far end.

## Tests

tests/test_ibis_ami.py parses both files with the parsers of pyibis-ami, checks the channel file's Sdd21 at 1 GHz, reads the library's symbols with objdump, loads the library through `AMIModel` and runs 318 bits of PRBS7 through GetWave. The output is convolved with the model's own channel impulse at 64 samples a bit and compared with `raistep_model eye` on the same bits, code and corner, with noise and jitter off. The eye height must agree within 1 % and the width within 0.01 UI, which leaves room for the discrete convolution but not for a wrong weight, delay or step. Further tests place the four edges of a single pulse against the offsets of a parameter file within 0.2 ps, check that a step led by zeros moves the output by its lead and no more, check that Init returns the mean of the rising and falling steps, that a missing post_code runs the .ami's default, and that bad parameters, a non-finite impulse and bad timing make AMI_Init fail. tests/test_ibis_generate.py checks the table readers and the settling check on synthetic sweeps and transients, every column of the written pull-down and pull-up tables, and that C_comp equals output_ff at each corner.

At 1.0 and 2.5 Gb/s the AMI model runs the embedded corner at the simulator's bit time, and the model runs a copy of the same parameter file with that unit interval. These eyes over the 14 dB channel come from `python3 -m pytest -q -s tests/test_ibis_ami.py` on revision 92fbd78, after `make model ami`. They compare the AMI model with the C++ model and are not transistor results.

| Rate, corner, code | Bits | AMI and channel | raistep_model eye |
|---|---|---|---|
| 2.0 Gb/s, tt, 7 | 257 | 77.682 mV, 0.8055 UI | 77.690 mV, 0.8054 UI |
| 2.0 Gb/s, slow, 7 | 257 | 78.817 mV, 0.8009 UI | 78.772 mV, 0.8009 UI |
| 2.0 Gb/s, fast, 7 | 257 | 74.949 mV, 0.8076 UI | 74.958 mV, 0.8077 UI |
| 2.0 Gb/s, tt, 0 | 257 | 24.620 mV, 0.3741 UI | 24.623 mV, 0.3742 UI |
| 2.0 Gb/s, tt, 12 | 257 | 80.487 mV, 0.8310 UI | 80.577 mV, 0.8309 UI |
| 1.0 Gb/s, fast, 7 | 271 | 161.562 mV, 0.9431 UI | 161.556 mV, 0.9430 UI |
| 2.5 Gb/s, tt, 11 | 250 | 69.423 mV, 0.8911 UI | 69.416 mV, 0.8911 UI |

The .ibs file has been read with the parser of pyibis-ami only, and no compliance with a standard is claimed.
