# Channel as an RLGC ladder was too slow

The channel was first built as an RLGC ladder of short sections with skin and dielectric branches. A 400-section ladder of one line, far fewer sections than 5 GHz accuracy over 2 m needs, took 139 s for a 130 ns transient at a 1 ps maximum step, because ngspice solves every section node at every one of the 130 000 time points. The channel was rebuilt as a method-of-characteristics model of each mode: a fitted network for the characteristic impedance at each end, a rational fit of the propagation with its delay taken out, and a lossless T line for the delay. The same 130 ns run then took 14 s with about 200 equations, and the model stays within 0.01 dB of the analytic Sdd21 to 3 GHz.
