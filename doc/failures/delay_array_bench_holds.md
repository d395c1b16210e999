# Delay array testbench read the hold from edges that came early

The first version of the delay_array testbench found the closing edges of bit 0 and took every later one as that edge plus whole periods. After the `uic` start the first clock edges come about 0.4 ps early, so every hold read that much long. In `signoff sim` of the testbench at tt on the schematic, then with hold inverters in front of L1 and L3, L3's hold read 43.00 ps where the waveform, written out and measured in Python, gave 42.46 ps. The testbench now finds each closing edge again near its bit, and the two agree to 0.01 ps.

The same version built its completeness flag with `(vecmin(hold_found) > 0)`. In the control language `>` on a `let` line is an output redirection, so ngspice wrote a file named `0)` and left the flag undefined, and no hold was printed. The flag now uses `gt`. A hold is printed only when every expected crossing and closing edge was found, so a missing figure fails its row instead of reading as the window's initial value.
