# Raistep IBIS-AMI model

The Raistep output is delivered as an IBIS file with an algorithmic transmitter. The .ibs file describes one leg of the CML output at pre-emphasis code 0, as a board or package simulator needs it for the analog channel. The AMI transmitter is the driver part of the project's C++ model (model/README.md, Driver): it splits the stimulus into the main and post-cursor streams, weights them by the tap currents of the chosen code, shapes every edge with the driver's measured step and moves it by the measured Q/QB crossing skew of its own direction. A stock IBIS driver is static and symmetric and a stock AMI transmitter is an ideal FIR filter, so neither shows the jitter that pre-emphasis makes from that skew. This model carries it.

Every number comes from ngspice runs of txout (the resync latches and the combiner, from its extracted layout) with its pads, at the tt, slow and fast corners. In the IBIS columns typ is tt, min is slow and max is fast.

## Files

| File | Contents |
|---|---|
| raistep.ibs | Component raistep with pins txp and txn as a differential pair, and model raistep_tx |
| raistep_tx.ami | AMI parameters of raistep_tx |
| raistep_tx.so | The AMI library, built by `make ami` and not kept in git |
| driver_tt.params, driver_slow.params, driver_fast.params | Driver parameters of the model at each corner, in the format of model/README.md |
| raistep_tx_corners.cpp | The same driver parameters as C++ data, compiled into the library |
| raistep_channel_14db.s4p | The board channel at 14 dB as a Touchstone four-port |
| raistep_tx.hpp, raistep_tx.cpp | Source of the AMI library |
| generate.py, touchstone.py | Generators of the files above |

The generated files start with a line that names their generator and the runs they come from.

## Building the library

You build the library with `make ami`, which needs the model library (`make model`) and g++. It is written to build/ibis/raistep_tx.so and copied to ibis/raistep_tx.so, next to the .ibs file that names it. The per-corner data is compiled in, so the library reads no file at run time unless you name one in driver_file. `make test` builds it before the tests run.

## Parameters

| Parameter | Type | Values | Default | Meaning |
|---|---|---|---|---|
| post_code | Integer | 0 to 12 | 8 | Pre-emphasis code. The post-cursor tap takes 1/32 of the tail current a step. |
| corner | String | tt, slow, fast | tt | Driver data of the corner. Choose the corner of the .ibs column that you simulate. |
| driver_step | Boolean | True, False | True | Shape every edge with the driver's measured step. |
| driver_file | String | a path | empty | A driver parameter file written by raistep.characterise, used in place of the corner's data. A relative path is taken from the simulator's working folder. |

The reserved parameters are Init_Returns_Impulse True and GetWave_Exists True. AMI_Init fails with a message for a code outside 0 to 12, an unknown corner or parameter name, a repeated parameter, a garbled parameter string or a driver file that cannot be read.

## Output and timing

The output is normalised to the main current at code 0, so it swings ±0.5 at code 0 like a stock transmitter with its taps summing to one. At code c the main weight is I_m(c) / I_m(0) and the post weight is I_p(c) / I_m(0), and their sum stays close to 1 because the tail current is only moved between the taps. The channel impulse that you pass to AMI_Init must therefore be the far-end response to one unit of output, which is a step of 2 I_m(0) in differential drive current (about 8 mA) into the output's own 50 Ω loads and pads.

Each stimulus edge is taken at its 0 crossing, interpolated between samples, plus half a sample, so a stimulus that steps between two samples changes bit on the later one. The main stream steps there and the post stream one bit time later. Each stream's edge is then moved by half the skew of its own direction (t(Q) - t(QB) at vdd/2 of the resync output), as in the C++ model. The whole output lags the stimulus by the largest advance that a skew asks for, which AMI_Init reports in its message. AMI_Init returns the impulse with the tap filter, the step and each stream's mean skew, so only GetWave shows the difference between rising and falling edges.

When driver_step is True, every edge has the shape of the driver's step from the characterisation, so the channel impulse must come from an ideal step. If your simulator derives the channel impulse from the [Model] waveforms of the .ibs file, the edge is already in it, and you should set driver_step False to avoid counting it twice. The edges then keep their sub-sample timing as a ramp of one sample.

## Loading the model

In a simulator you load raistep.ibs, pick component raistep and model raistep_tx on pins txp and txn, and set post_code and corner. The library must sit next to the .ibs file (Linux, 64 bits).

In pyibis-ami the library loads through `AMIModel`, with the parameters taken from the .ami file:

```python
from ctypes import c_double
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

`ibis/generate.py` runs ngspice on txout with a txpad on each leg, using circuits/txout.sp and circuits/txpad.sp with the extracted txout (build/extracted/txout_merged.spice) when it exists and the schematic otherwise. It writes its own corner headers with raistep.corners and runs at most two ngspice decks at once. The driver parameters come from the three decks of raistep.characterise (rppd and pads, combiner levels at every code, and the step and resync skew transient), read as that module reads them. The IBIS tables come from two decks of its own.

| Table | Run |
|---|---|
| [Pulldown], [Pullup] | DC sweep of txp from -1.5 V to 2.7 V at code 0 in the low and the high state, with the clamps taken off |
| [POWER Clamp] | The 50 Ω rppd load and the supply-side ESD diode, swept alone, because a CML leg has no high-impedance state |
| [GND Clamp] | The ground-side ESD diode, swept alone |
| C_comp | AC current into txp at 100 MHz, biased at vdd - 0.2 V in the high state |
| [Rising Waveform], [Falling Waveform] | Transient at code 0 through the retiming latch and delay array, both legs into 50 Ω to vdd, from the clock edge that launches the bit |
| [Ramp] | 20 % to 80 % of the same waveforms, into the same 50 Ω load |

The other leg sits in the 50 Ω fixture during the sweeps. The I-V tables run from -1.3 V to 2.6 V in 50 mV steps, and the waveforms run for 1 ns in 2 ps steps.

These are the figures of the committed run. The tap currents are those of the model (i_d = (i_p - i_n) / 2), and the skews are rise and fall.

| Figure | tt | slow | fast |
|---|---|---|---|
| I_m at code 0 | 4.004 mA | 3.992 mA | 4.019 mA |
| I_m and I_p at code 8 | 3.020 mA, 0.985 mA | 3.010 mA, 0.983 mA | 3.031 mA, 0.988 mA |
| I_m and I_p at code 12 | 2.527 mA, 1.477 mA | 2.518 mA, 1.474 mA | 2.537 mA, 1.482 mA |
| Skew of the main stream | +4.68 ps, -4.21 ps | +4.44 ps, -2.88 ps | +1.64 ps, -1.51 ps |
| Skew of the post stream | +4.71 ps, -4.41 ps | +4.71 ps, -3.88 ps | +1.74 ps, -1.55 ps |
| Step, 20 % to 80 % | 81.1 ps | 92.4 ps | 77.1 ps |
| C_comp | 799.1 fF | 826.6 fF | 776.3 fF |
| [Pulldown] at 1.0 V | 8.015 mA | 8.005 mA | 8.039 mA |
| [Ramp] rising | 0.1225 V in 78.5 ps | 0.1270 V in 85.9 ps | 0.1169 V in 77.3 ps |
| [Ramp] falling | 0.1217 V in 73.4 ps | 0.1263 V in 86.0 ps | 0.1160 V in 67.4 ps |

You rerun the generator with `make ibis`. Its fifteen decks took 750 s on two cores beside other runs when the files were last written, from the rewired txout with the far-end legs sized to 50 Ω, and it is not part of CI. `ibis/touchstone.py` writes the channel file from raistep.channel's StriplinePair at 14 dB, with ports 1 and 2 at the near end and 3 and 4 at the far end.

## Tests

tests/test_ibis_ami.py parses both files with the parsers of pyibis-ami, checks the channel file's Sdd21 at 1 GHz, loads the library through `AMIModel` and runs 318 bits of PRBS7 through GetWave. The output is convolved with the model's own channel impulse at 64 samples a bit and compared with `raistep_model eye` on the same bits, code and corner, with noise and jitter off. The eye height must agree within 1 % and the width within 0.01 UI, which leaves room for the discrete convolution but not for a wrong weight, skew or step. The tests also check that the skew moves the crossings of its own direction by half its value, and that bad parameters make AMI_Init fail. tests/test_ibis_generate.py checks the table readers on synthetic sweeps and waveforms.

The committed data gave these eyes over 257 bits of the 14 dB channel.

| Corner, code | AMI and channel | raistep_model eye |
|---|---|---|
| tt, 7 | 78.371 mV, 0.8057 UI | 78.386 mV, 0.8056 UI |
| slow, 7 | 83.137 mV, 0.8042 UI | 83.128 mV, 0.8042 UI |
| fast, 7 | 72.207 mV, 0.8118 UI | 72.219 mV, 0.8118 UI |
| tt, 0 | 24.833 mV, 0.3676 UI | 24.833 mV, 0.3676 UI |
| tt, 12 | 80.447 mV, 0.8185 UI | 80.411 mV, 0.8185 UI |

## What the model does not cover

- The package is not modelled ([Package] is zero), and neither are supply noise and simultaneous switching.
- Random jitter is not part of the model. Add it in the simulator.
- Each stream has one skew for each direction, the mean over the characterisation pattern, and mismatch samples are not carried.
- The cross corners sf and fs are not carried. A driver file from any run can be loaded with driver_file.
- The step and skews were characterised at 2 Gb/s. Another bit time only moves the post tap.
- The .ibs tables describe code 0 only, and the common mode of the pair is not modelled by the AMI part.
- The .ibs file has been read with the parser of pyibis-ami only, and no compliance with a standard is claimed.
