# Combiner bench parsed txout again at every code

One run of the combiner testbench took 4.6 to 5.5 minutes at tt, slow and fast, and a good part of it went to work that no figure needed. The deck set each code with `alterparam` and `reset`, and every reset parsed the extracted txout again (2.9 s at tt). Every operating point also began with 100 direct Newton iterations, which diverge to NaN on txout with or without the nodeset, before dynamic gmin stepping found the solution in about 115 more. The deck now parses the circuit once more after sizing the far end and no more after that. It raises one post line with `alter` before each code, goes straight to gmin stepping with `option noopiter`, and stops each transient 0.1 ns after the last sample (at code 0, after the latest one that its crossing check allows) rather than at 9 ns. The time grid up to the last sample is the same as before, so the pre-emphasis of every code agrees within 0.00001 dB at tt, slow and fast, the printed figures are the same (at tt 11.9828 dB at code 12, 1.86289 dB and 0.541924 dB for the largest and smallest step, 402.327 mVppd), and one run takes 3.4 to 4.3 minutes.

| Corner | Wall time before (s) | Wall time after (s) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| tt | 308.9 | 235.1 | 299.3 | 234.7 |
| slow | 276.2 | 202.7 | 266.8 | 202.4 |
| fast | 332.8 | 258.6 | 323.2 | 258.1 |

Each time is one `signoff sim signoff/raistep.toml combiner --corner X --samples 0` on the extracted txout, three at a time on a shared machine, before and after commit 841604f.
