# Far-end leg missed 50 ohm in a mismatch sample

When the step mismatch samples were extended to the slow corner, sample 6 stopped with "the far-end leg reads 50.5017 ohm after sizing", so the row had no figure for it. The far-end legs and the three copies that size and check them are kit rppd, and a mismatch sample gave each of them a draw of its own. The length found from two copies then did not give 50 ohm on the third. The nine other samples at slow read 49.72 ohm to 50.25 ohm, and the ten at tt 49.78 ohm to 50.37 ohm. These come from `signoff sim signoff/raistep.toml combiner --corner X --samples 10` on commit 841604f with the extracted txout.

The far end stands for a receiver on another die, whose resistors owe nothing to this die's draws. Every far-end rppd, the three copies and the far-end capacitor now take mm_ok=0. The kit then shifts all of these rppd by the same amount, which the sizing takes out, so every sample reads 50 ohm again and the 1 % check on the leg is unchanged. A test of the combiner bench runs three slow mismatch samples on an ideal txout and requires 50 ohm within 0.01 ohm. The resync deck sizes and checks its far end in the same way, with ten samples at every corner.
