# First-bit overshoot from the predriver tail

With 250 ohm predriver loads (0.5 V swing) the first bit after every transition came out 5 % above the settled level, 0.43 dB of pre-emphasis at code 0. Each predriver output drives 32 switch gates, so its rising edge ends in a slow RC tail, and the source node of every active pair follows that gate and draws its charging current through the output. Loads of 200 ohm (0.4 V swing) shorten the tail and cut the overshoot to 3 %. After the switches grew to 10 um for headroom it is 4 %, 0.35 dB at code 0 at tt. The overshoot adds nearly the same amount to every code, so the steps stay within 1.93 dB, but the first bit of each run still carries it.
