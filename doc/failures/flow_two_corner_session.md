# Flow timing of clk125_o mixed the slow and fast corners

## Cause

With clk125_o a generated clock at its port and both Liberty corners loaded in one OpenSTA session, the source latency of the generated clock was taken from the fast corner on early paths and from the slow corner on late ones. Every path between clk125 and clk125_o then read about 0.5 ns worse in setup and hold than with either corner alone. The hold repair, set to a margin of 0.1 ns, filled the APB inputs with delay cells against hold misses that neither corner has, and those cells broke setup on the APB paths by up to 0.94 ns at the slow corner. Setup repair with buffer moves built a chain of 33 buffers in series on a slicer path, and the repair after global routing stopped with GRT-0183 (heap underflow in 3D maze routing).

## Fix

The final report hook times each corner in an openroad session of its own, and benches/flow.py reads the two reports. The hold repair in the two-corner session stops 0.4 ns short of zero, while every hold check is still judged at zero in the corner reports. Setup repair runs without buffer moves, and global routing runs without its own repair.
