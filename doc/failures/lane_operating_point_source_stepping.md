# Lane operating point reached only by source stepping

In the clean-clone CI run of 51497bb the lane deck's operating point failed Newton iteration, dynamic gmin stepping and true gmin stepping at tt, slow, fast and sf, and ngspice reached it by source stepping, the last method before a transient operating point. At fs dynamic gmin stepping completed. True gmin stepping stopped on a singular matrix at a resync latch node or at the noise node of a txout device. The same deck with the channel replaced by one resistor a line solved by dynamic gmin stepping, so the cause is the channel's mode split and wave sources, whose controlled sources leave the Newton matrix of the whole lane badly conditioned far from the solution.

The lane bench now solves the lane at DC once with the channel as its DC resistance (16.42 ohm a line for a differential current, read from the written channel with one operating point), writes that solution as a .nodeset on every node outside the devices (441 at tt), and starts the lane transient from it. The lane's operating point then converges by Newton iteration, and the bench prints the method of both operating points and fails a run whose lane operating point came from source stepping or a transient start.

The new start moves the operating point within ngspice's tolerance where the old one came from source stepping (v(txn) 0.95054571 V before, 0.95054575 V after at tt), and the adaptive time step carries that into the waveforms. At tt the written far-end waveform differs by at most one step of its last printed digit (0.1 uV) after 40 ns, and at tt, slow, fast and sf the last of six printed digits moves in up to eight figures (the eye height at tt from 89.3345 mV to 89.3346 mV). At fs and at slow at -40 °C, where the old operating point came from dynamic gmin stepping, every figure is the same to its last digit.
