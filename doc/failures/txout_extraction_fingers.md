# Extracted txout ran at less than half the speed of its schematic

Magic writes every finger of a multi-finger transistor as a transistor of its own, so the extraction of txout held 1118 MOS devices where the schematic has 480 (the 37-finger predriver tails alone are 74). The resync testbench took 147 s at tt on that netlist against 61 s on the schematic, and the combiner testbench about four times as long. With fifty mismatch runs of the resync testbench in CI, that alone would have taken over two core-hours.

`make extract` now runs `signoff extract` and then layout/merge_fingers.py, which joins fingers that share drain and source (in either order), gate, body, model and length into one device with ng fingers, summing the width and the junction areas and perimeters. Every capacitor and every other line is kept. Both configurations point the `extracted` key of txout at the merged netlist, and signoff matches it against the schematic as it does Magic's own. On the merged netlist the resync testbench takes 61 s at tt again, and the combiner testbench at tt gives 1.9725 dB for the largest pre-emphasis step against 1.9723 dB on Magic's netlist.

The coupling capacitors stay in the netlist (1733 of the 1997), and they still make the combiner testbench about twice as slow as on the schematic.
