# Resync window lost to the launch edges at ss

With the resync bench on the lane's phases (f0177c9), the window rows failed at the slow corner. At 2 Gb/s window_setup_ps read 2.32 ps, and at 2.5 Gb/s with a 20 ps step the crossings at the resync outputs moved 6.91 ps on the setup side and 5.09 ps on the hold side, with spread_ps at 3.45 ps.

## Cause

L1 and L3 of the delay array launch m, mb, p and pb when ckb rises. A rising output is one 6 um PMOS, while a falling output is a clocked stack of two 2.1 um NMOS that also drives L2 or L4 and the route to txout. At ss the falling outputs therefore trailed the rising ones, by 20.5 ps at 2 Gb/s and 50.7 ps at 2.5 Gb/s (single-ended skew at the delay array's outputs). mb and pb came later still, because the qb core of L1 and L3 sees its input through the latch's own 1/0.5 um inverter, and at 2.5 Gb/s xb was still rising when the latch opened.

A resync latch whose input falls precharges x through its PMOS only once the input is below about 0.35 V. With the late falling inputs, x stood at 0.21 V at the opening edge in the lane's repeat at 2.5 Gb/s, so the falling resync output followed every later arrival. The hold side moved as well, because the lane's phase itself lay off the plateau.

Making the falling launch edge faster is limited at the fast corner, because L2 holds by m's falling clock-to-output delay. Trial stacks of 4 um brought that hold to 28.8 ps, below the 30 ps of delay_array_hold.

## Fix

L1 and L3 became etspc_launch, which has two output stacks in parallel on each side and a 2/1 um inverter. The q core, which also feeds L2 or L4, takes two stacks of 1.75 um, and the qb core, which feeds a resync latch alone, takes two of 2 um. The other latches of the delay array are unchanged but are drawn as wide as etspc_launch (12.7 um), so that the wells of the column line up.

Wider precharge devices in the resync latches (4.5 um) also helped the window, but their faster x edge put the driver characterisation's step 0.65 % off its settled level before the edge, against 0.5 %, so the resync latches keep 3 um. The records "Resync window attempt 1" to "Resync window attempt 3" give the trials and the figures of the drawn blocks.
