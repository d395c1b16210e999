# Characterisation level sweep in gmin stepping at every point

The characterisation's DC sweep of the combiner levels stepped the input case at every point and the code every fourth point. At tt Newton iteration from the last point failed after every change of the inputs, with 50 or 400 iterations, with rshunt or with KLU, so all 52 points fell back to dynamic gmin stepping at tt (40 s), and 25 of them at fast and 125 °C at 1.0 Gb/s (258 s). A step of the code alone converges by Newton iteration, so the sweep now steps the code inside each input case, and gmin stepping is left to the first point, to the points where the input case changes and to a few more (4 of 52 at tt and fs, 7 at slow, 1 at fast, 15 at fast and 125 °C at 1.0 Gb/s, where the sweep now takes 38 s).

Newton iteration from the last point stops within ngspice's default reltol of 1e-3, and the first such sweep left some levels 1.1 uV from the solution that gmin stepping reached, which moved the sixth digit of main_ma at codes 9 and 10 at tt. The sweep now converges every point to a reltol of 1e-6 and a vntol of 1 nV. Its levels then agree with the old sweep within 1 nV at tt, and its parameter files are identical at tt, slow and fs. At fast the old sweep itself had stopped 0.4 uV from the converged solution, so main_ma and post_ma at code 3 move in their sixth digit, while every figure of the lane at fast stays the same. At fast and 125 °C at 1.0 Gb/s it had stopped 0.15 uV off, and post_ma moves in its sixth digit at five codes.
