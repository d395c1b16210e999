# Resync bench: the dummy clock load put the delay array's clock late

The resync testbench steps the resync clock between repeats of its window pattern, so the delay array and txout take their 2 GHz clocks from two buffers. Each buffer must carry the whole of the lane's ck2g net, so it drives its own block, a dummy of the other block's clock load and 10 fF of wire. The first dummy of txout's clock was four schematic resync latches with the 17.5 fF that the extraction puts between txout's ck and its neighbours. The resync clock then matched a single ck2g net driving both blocks (the lane's own arrangement, run once on a copy of the deck) within 0.13 ps at tt and 0.21 ps at slow, while the delay array's clock came 1.95 ps and 3.13 ps late. The data therefore reached the resync inputs up to 3 ps later than in the lane, which counts against the setup side of the window.

Most of the extracted 17.5 fF lies between ck and the latches' own nodes, which the schematic devices already carry. A short deck that drives the extracted txout and the dummy from equal buffers, with 0, 4, 8, 12 and 17.5 fF beside the dummy, gave equal delays at 2.25 fF (tt) and 2.8 fF (slow). The dummy now carries 2.5 fF, which leaves it within 0.1 ps of the extracted txout at both corners, and the bench prints the offset between the two clocks at the lane's phase (clock_offset_lane_ps).
