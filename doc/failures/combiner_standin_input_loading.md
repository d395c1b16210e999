# Stand-in pull-down resistors loaded the bench inverters

The first ideal combiner for the bench tests held each idle control node at 0 V with a 1 MΩ resistor. Twelve slices put those resistors on the rail-to-rail inputs, and the few millivolts that the bench's kit inverters lost to them scaled the voltage-controlled unit currents. The bench then read a unit mismatch of 0.5 % at code 1 and 0.6 % at code 12 with equal units, which is the size of the limit. A second switch to vss now holds each idle control node, so the inputs see only the open switches, and the equal-unit run reads 0 %.
