# IBIS falling waveform cut before it settled

The waveform tables ran for 1 ns from the launching clock edge. The rising edge of txp settles to 0.5 % of its swing about 500 ps after the clock edge, but the falling one undershoots by about 10 mV and recovers over more than 1 ns. The generator checked only that the last 100 ps of each table lay within 1 % of the table's own last point, which a slow recovery passes.

The check now compares the mean over the table's last clock period with the mean over a clock period of the same level later in the transient (before the next edge, or at its end), and refuses a difference above 0.5 % of the swing. On the runs of `make ibis` on revision 9869004, 1 ns tables would fail it by 0.80 % (tt), 0.91 % (slow) and 0.65 % (fast). The tables now run for 2 ns in 2.5 ps steps (801 points, within the 1000 that IBIS allows), and their falling edges end 0.19 %, 0.11 % and 0.14 % of the swing from their settled level.

The settled low level of the transient still lies about 2 mV below the low level of the DC I-V tables (1.1 % of the swing at tt), and it rises towards it by about 0.1 mV a nanosecond. The tables come from sweeps with the clock held, and the waveforms from a clocked run, and this difference is left in the files and stated in the IBIS README.
