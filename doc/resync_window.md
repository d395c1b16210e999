# Resync window

The resync latches open on the rising edge of the 2 GHz clock, and the delay array launches m, mb, p and pb on its falling edge. This page gives the window in which the data at the resync inputs may move while every differential crossing at the resync outputs (dm - dmb and dp - dpb) stays within 2 ps of its value on the window's plateau.

Each run of the resync bench (benches/resync.sp, fed from ser8 on the lane's phases) sends one byte three times: at the lane's phase, with the resync clock moved earlier by the step (the data later, the setup side) and with it moved later by the step (the data earlier, the hold side). The offsets below are the data's, positive where it comes later than in the lane. The plateau is the offset at which the crossings change least between its neighbours, and an edge is the first offset outward from it at which a crossing moves by 2 ps or more, or is lost. The project rows hold the movement at +30 ps and -30 ps (+20 ps and -20 ps at 2.5 Gb/s) to 2 ps.

Made by `make window` (benches/window_scan.py) at revision c257820, nominal runs on the extracted delay array and txout, steps of 10, 20, 30, 45, 60, 80, 100, 130 ps.

| Corner | Rate (Gb/s) | Plateau (ps) | Setup edge (ps) | Hold edge (ps) | Lane's phase from the plateau (ps) |
|---|---|---|---|---|---|
| tt | 2 | +10 | +130 | -100 | 0.24 |
| slow | 2 | +10 | +80 | -130 | 0.22 |
| fast | 2 | -10 | beyond +130 | -80 | 0.14 |
| sf | 2 | +10 | +130 | -100 | 0.11 |
| fs | 2 | +10 | +130 | -100 | 0.10 |
| slow | 2.5 | -60 | +20 | -130 | 0.74 |

An edge is known to the step of the scan only. A lane's phase more than 2 ps from the plateau lies off it.
