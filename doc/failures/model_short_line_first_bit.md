# Driver levels on the shortest line missed by 3 %

The known-answer test of the model first checked the first bit after a transition at code 0 on the 0.5 dB line (7.5 cm), against R I_m. It read 192.9 mV against 198.8 mV. The cause is the line, not the driver: the skin-effect part of the 0.5 dB loss gives a step that reaches only 97 % of its final value 250 ps after it arrives and creeps up over nanoseconds. The settled level on the 0.5 dB line is still checked against the resistive divider of loads, line and termination (within 0.2 %), and the first-bit levels at codes 0 and 12 are checked on a 1 cm line, whose tail is small enough for the 2 % limit.
