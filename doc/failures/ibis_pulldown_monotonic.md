# IBIS pull-down table not monotonic

The first .ibs file took the pull-down as the low-state sweep of txp minus the clamp sweeps (the ESD diodes and the load resistor alone). The drain junctions of the switch pair stayed in it, and in the pull-up too, so both reached 2.6 A to 3.5 A 1.2 V to 1.3 V beyond the rails, and the pull-down was not monotonic.

The clamp tables now hold the whole high state, in which a leg's own switch is off, and the pull-down holds the low state minus the high state, so the junctions cancel out of it. Two faults remained in that difference. At the default reltol of 1e-3 the two sweeps, each up to 0.1 A, left errors of 5 µA to 15 µA that turned the difference back at two points between 1.8 V and 2.4 V at every corner. With reltol 1e-6, abstol 1e-13 and vntol 1e-9 on the DC sweeps these went. Between about 0.15 V and 0.35 V the difference bends back by 0.2 mA (tt) and 0.5 mA (fast, none at slow), because the pin sits below the switch pair's common source and the off switch conducts backwards from the other leg in both states. That region is physical and lies far below the lowest output in use (about 0.8 V), so the pull-down table starts at 0.4 V.

`make ibis` on revision 9869004 wrote a pull-down from 7.39 mA (tt), 7.60 mA (slow) and 6.62 mA (fast) at 0.4 V to about 8.06 mA at 2.6 V with no step down, and the generator now refuses a pull-down that turns back or reaches 50 mA.
