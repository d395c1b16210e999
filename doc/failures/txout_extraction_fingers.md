# Extracted txout ran at less than half the speed of its schematic

Magic writes every finger of a multi-finger transistor as a transistor of its own, so the extraction of txout held 1118 MOS devices where the schematic has 480 (the 37-finger predriver tails alone are 74). The resync testbench took 147 s at tt on that netlist against 61 s on the schematic, and the combiner testbench about four times as long. With fifty mismatch runs of the resync testbench in CI, that alone would have taken over two core-hours.

`make extract` now runs `signoff extract` and then layout/merge_fingers.py, which joins fingers that share drain and source (in either order), gate, body, model and every other parameter into one device with ng fingers, summing the width and the junction areas and perimeters. Every capacitor and every other line is kept. Both configurations point the `extracted` key of txout at the merged netlist, and signoff matches it against the schematic as it does Magic's own. On the merged netlist the resync testbench takes about 61 s at tt again.

The coupling capacitors stay in the netlist (1733 of the 1997), and they still make the combiner testbench about twice as slow as on the schematic.

The first version of the merge wrote the joined devices without Magic's `pre_layout=0`, so they fell back to the kit's default of 1, which adds the overlap capacitance and length offset that a schematic needs and an extraction already holds. The pre-emphasis step hardly moved, but the resync skew at tt read 7.30 ps against 3.88 ps on Magic's own netlist. The merge now joins only fingers whose other parameters agree and writes those parameters on the joined device. With that fixed, the resync skew at tt reads 4.73 ps on the merged netlist against 3.88 ps on Magic's, a difference that stays because the kit's PSP model treats the ng fingers of one device slightly differently from as many separate transistors. The merged netlist describes each device as the schematic does, and the figures in the documents come from it.
