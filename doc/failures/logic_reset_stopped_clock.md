# Reset test read unknown flops in the clk125 domain

The first Icarus reset test held rst_n low from time zero and read 78 of the 83 output bits as unknown after release. clk125 is made by a flop in the clk250 domain and stays low while that flop is in reset, so the clk125 flops never see a clock edge during reset. Their asynchronous reset acts only on the falling edge of rst_n in simulation, and a signal that starts at zero has none, so the PRBS state, the trainer and the checker left reset unknown. The testbenches now start rst_n unknown and drive it low after 1 ns, which gives every flop its falling edge as a real power-up does. In silicon the asynchronous clear acts on the level, so the logic itself was not changed.
