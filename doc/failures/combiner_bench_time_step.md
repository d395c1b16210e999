# A longer time step moved the pre-emphasis figures

To shorten the combiner testbench, its transients were tried with a 50 ps maximum step in place of the 20 ps that `tran 20p` implies. The run was no faster. At code 12 it took 2567 Newton iterations against 2471, with 122 rejected steps against 21, because the 2 GHz clock through the resync latches holds the step near 13 ps on average anyway. The figures moved, though. At tt the pre-emphasis at code 12 fell from 11.983 dB to 11.952 dB and the largest step from 1.863 dB to 1.856 dB. With a 5 ps step, code 12 reads 11.966 dB, and each of its four bit levels is 0.10 mV to 0.13 mV larger than with 20 ps, so the figures carry about 0.02 dB of time-step error at code 12. That is small against the 0.14 dB of margin of the step rows, but larger than the 0.01 dB to which a shortened deck has to reproduce them. The deck keeps its 20 ps step, and its run time was cut elsewhere (design failure "Combiner bench parsed txout again at every code").

These figures come from single ngspice runs of the tt deck that signoff wrote for commit a3d74e4 on the extracted txout, with only the transient line changed.
