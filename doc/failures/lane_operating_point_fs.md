# Lane operating point at the fs corner

The first lane run at fs compared 152 bits without error but gave a 0.56 UI eye width, a 25 mV differential offset at the near-end pads and 5.4 pJ/bit against 8.0 pJ/bit at sf. The operating point had not converged: the dynamic nodes of the TSPC and E-TSPC latches float at DC, gmin and source stepping both failed at -40 °C, and ngspice fell back to a transient start. That start left the near end at 0.93 V and the far end at 1.1 V, which no DC solution of the channel allows, and the far end's state came back through the channel's T lines one flight time (14 ns) later and drifted for the rest of the run. The lane deck now ties every node to ground through 1 Tohm (option rshunt), with which the operating point converges by gmin stepping, and the lane bench fails any run whose log shows a transient start.
