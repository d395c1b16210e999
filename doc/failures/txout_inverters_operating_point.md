# Output inverters left the combiner's input at zero in the operating point

With an inverter after each resync latch (ed35747), the combiner testbench stopped at every corner with "no output crossing within one UI of the data edges at code 0". In the operating point the clock is low. A latch whose input is high holds q at vdd through its PMOS, while one whose input is low holds q near vdd by leakage alone (1.093 V against 1.140 V at slow). Before the inverters, that difference reached the predriver pair and put the outputs 51 mV apart with the data's sign. The inverters turned both q into a hard low, so the outputs sat at zero difference, and the first clock edge at 0.2 ns moved them through zero by under a millivolt. The testbench took that for the first data crossing (0.20 ns at tt, against a window from 0.55 ns to 1.05 ns).

Each q now has a minimum NMOS pull-down whose gate is the other latch's q (a955caf). In the operating point the latch that only leaks is pulled low, so dm and dmb start at the data's levels. In operation the other q falls before this one rises, so the pull-down barely slows the rising edge, but its gate loads the other q. A 0.5 um long device added 1.5 ps to the nominal skew at tt and the minimum one 0.6 ps, which a 6 um inverter PMOS (from 5.5 um) takes back.

With the pull-downs, the first crossing of the combiner testbench at code 0 falls at 0.95 ns at tt, 1.00 ns at slow, 0.92 ns at fast and 0.96 ns at sf and fs (trial runs of its code 0 on the extraction with the devices added to the netlist, and at slow on the extraction of a955caf).

The inverters and the pull-downs were dropped afterwards, for the reasons in doc/failures/resync_skew_latch_edges.md (attempt 4): the floating q of the latch slowed the driver's step, and the pull-downs made the resync bench's operating point fail in some samples.
