# Resync latches on the output stage's rail

tx_lane's three supply pins were meant to keep the clock and latch supply noise off the CML output stage, and the datasheet said so, but inside txout the four resync latches shared vdd with the predrivers and the 50 ohm loads. Their switching current at 2 GHz (about 0.4 mA on average, in sharp pulses on each clock edge) returned through the same rail as the output stage.

txout has a fifth supply pin, vddlat, for the four latches alone, drawn on its own Metal1 and Metal2 strap. tx_lane ties it to vdddig, so vddtx carries only the CML currents, and the lane bench counts the latches' energy under vdddig.
