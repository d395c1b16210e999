# Checker and serialiser paths that missed setup at the slow corner

## Cause

The first locked checker decided lock, loss of lock and the restart of a window in the same cycle as the slicer bits arrived. The run lengths and error counts were chains of sixteen adders, and the slicer inputs come 2.0 ns into the clk125 cycle. The flow on revision f3b15a7 missed setup by 0.721 ns at the slow corner, on 70 endpoints in prbs_chk reached from far_hi_i and far_lo_i.

With that fixed, the flow on revision 00d0557 met setup by 0.002 ns on the path from prbs_gen's word into ser16to8. ser16to8 took the low byte on the first falling edge of clk250 after clk125 launched the word, half a cycle later, while the clk125 leaves sit about 1.1 ns behind the clk250 leaves.

## Fix

prbs_chk registers the slicer bits, counts run lengths and errors with priority encoders and an adder tree, and restarts the window and the quarter-window block one word after a lock change from registered signals. ser16to8 takes the word on the rising edge of clk250 at which clk125 falls, a whole cycle after its launch, and sends the low and high bytes on the next two falling edges. The flow on revision e500876 meets setup by 0.165 ns and hold by 0.035 ns, both on d_o. The logic bench and every checker test give the same results as before.
