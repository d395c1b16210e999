# Channel T lines stalled and then ran slowly

The first method-of-characteristics channel used one matched T line for each mode and direction, four in all, at the default settings. Its 130 ns PRBS transient stalled at 42 ns. With rel=10 on the T lines it finished, but in 31 s, and shortening the delays showed that a T line's run time grows with its delay. The model now sends both directions of a mode through one T line, whose ends are matched, keeps rel=10 and fits the common mode with fewer poles, which brought the run to 14 s.
