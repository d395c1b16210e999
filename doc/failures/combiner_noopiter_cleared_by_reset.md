# Combiner bench's noopiter cleared by reset

The combiner testbench set `option noopiter` so that each operating point would go straight to gmin stepping, because direct Newton iteration diverges on txout. The option was set before the sizing operating point, and the `reset` that applies the sized far-end length reloads the circuit with its default options, so the operating point of every code's transient still began with 100 wasted Newton iterations. The deck now sets noopiter again after the reset (rshunt stays off for the transients, as before). At tt the run fell from 105.7 to 95.6 CPU-s, and every code's levels and the four printed figures are the same to the last digit.
