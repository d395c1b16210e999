# Serializer timing margins

The serializer bench places the ck500, ck1g and ck2g edges at fixed offsets after the ck250 load edge (off500, off1g and off2g) and changes each byte a fixed time after ck250 falls (tdata). Each offset is moved here on its own from the bench's nominal, with the others held, to find how far it can go before the 64 PRBS7 bits of the bench show an error (the `errors` figure, which also counts failed edge and crossing checks). The delay array, with the retiming latch, is simulated from its extracted layout, and the clock buffers, multiplexers and resync latches from their transistor schematics with estimated wire loads. No run carries mismatch. The bench's offsets sit in the middle of the windows that the slow and fast corners share.

## Error-free windows

| Corner | Phase | Nominal (ps) | Window (ps) | Early margin (ps) | Late margin (ps) |
|---|---|---|---|---|---|
| slow | ck500 offset (off500) | 590 | 243.125 to 843.125 | 346.875 | 253.125 |
| slow | ck1g offset (off1g) | 900 | 734.375 to 1046.88 | 165.625 | 146.875 |
| slow | ck2g offset (off2g) | 20 | -126.875 to 185.625 | 146.875 | 165.625 |
| slow | byte change after ck250 falls (tdata) | 1000 | 62.5 to 2792.97 | 937.5 | 1792.97 |
| fast | ck500 offset (off500) | 590 | 321.25 to 861.875 | 268.75 | 271.875 |
| fast | ck1g offset (off1g) | 900 | 753.125 to 1162.5 | 146.875 | 262.5 |
| fast | ck2g offset (off2g) | 20 | -242.5 to 163.75 | 262.5 | 143.75 |
| fast | byte change after ck250 falls (tdata) | 1000 | 50.7812 to 2839.84 | 949.219 | 1839.84 |

A window edge is the outermost value that stayed error-free. The next run outward had errors, and the two lie within 5 ps of each other. An edge marked "or more" or "or less" was not reached within the search range. The search assumes that the error-free values form one interval around nominal.

![Error-free windows](margin_scan.png)

## Running the scan

You run the scan with `make margins`, which calls `benches/margins.py`. It runs `signoff sim signoff/raistep.toml serializer --corner CORNER --samples 0 --at NAME=VALUE` four at a time, walks outward from nominal in steps of 100 ps (500 ps for tdata) until a run shows errors, and then bisects to 5 ps, so every edge costs a fixed number of runs. Each run is recorded in `build/margins/runs.csv` with its log under `build/margins/runs/`, and the script writes this page and its plot. The scan is not part of CI.

## Runs

| Corner | Nominal run | setup_min_ps | hold_min_ps |
|---|---|---|---|
| slow | error-free | 325.085 | 70.8261 |
| fast | error-free | 348.914 | 37.0994 |

Each search below lists its runs in order as a shift from nominal in ps, and the checks that failed in the failing run nearest the edge (errors in each resync or delay-array stream, and failed crossing counts at the retiming input ser, the L1 input xdelay.ret, the L2 input m and the L3 input xdelay.l2q).

| Corner | Phase | Side | Runs | Failing checks next to the edge |
|---|---|---|---|---|
| slow | off500 | early | -100 pass, -200 pass, -300 pass, -400 errors, -350 errors, -325 pass, -337.5 pass, -343.75 pass, -346.875 pass | ser after ck1g 1, ser crossings 3 |
| slow | off500 | late | +100 pass, +200 pass, +300 errors, +250 pass, +275 errors, +262.5 errors, +256.25 errors, +253.125 pass | ser crossings 4 |
| slow | off1g | early | -100 pass, -200 errors, -150 pass, -175 errors, -162.5 pass, -168.75 errors, -165.625 pass | ser crossings 15 |
| slow | off1g | late | +100 pass, +200 errors, +150 errors, +125 pass, +137.5 pass, +143.75 pass, +146.875 pass | dm stream 12 |
| slow | off2g | early | -100 pass, -200 errors, -150 errors, -125 pass, -137.5 pass, -143.75 pass, -146.875 pass | dm stream 6 |
| slow | off2g | late | +100 pass, +200 errors, +150 pass, +175 errors, +162.5 pass, +168.75 errors, +165.625 pass | ser crossings 4 |
| slow | tdata | early | -500 pass, -1000 errors, -750 pass, -875 pass, -937.5 pass, -968.75 errors, -953.125 errors, -945.312 errors, -941.406 errors | dm stream 30, dp stream 30, m stream 30, p stream 30, m crossings 10, ser after ck1g 6, ser crossings 10, xdelay.l2q crossings 10, xdelay.ret crossings 10 |
| slow | tdata | late | +500 pass, +1000 pass, +1500 pass, +2000 errors, +1750 pass, +1875 errors, +1812.5 errors, +1781.25 pass, +1796.88 errors, +1789.06 pass, +1792.97 pass | ser crossings 1 |
| fast | off500 | early | -100 pass, -200 pass, -300 errors, -250 pass, -275 errors, -262.5 pass, -268.75 pass, -271.875 errors | dm stream 18, dp stream 18, m stream 18, p stream 18, m crossings 6, ser after ck1g 1, ser crossings 6, xdelay.l2q crossings 6, xdelay.ret crossings 6 |
| fast | off500 | late | +100 pass, +200 pass, +300 errors, +250 pass, +275 errors, +262.5 pass, +268.75 pass, +271.875 pass | ser crossings 4 |
| fast | off1g | early | -100 pass, -200 errors, -150 errors, -125 pass, -137.5 pass, -143.75 pass, -146.875 pass | ser crossings 22 |
| fast | off1g | late | +100 pass, +200 pass, +300 errors, +250 pass, +275 errors, +262.5 pass, +268.75 errors, +265.625 errors | dm stream 24, dp stream 48, m stream 24, p stream 48, m crossings 16, xdelay.l2q crossings 16 |
| fast | off2g | early | -100 pass, -200 pass, -300 errors, -250 pass, -275 errors, -262.5 pass, -268.75 errors, -265.625 errors | dm stream 24, dp stream 48, m stream 24, p stream 48, m crossings 16, xdelay.l2q crossings 16 |
| fast | off2g | late | +100 pass, +200 errors, +150 errors, +125 pass, +137.5 pass, +143.75 pass, +146.875 errors | ser crossings 11 |
| fast | tdata | early | -500 pass, -1000 errors, -750 pass, -875 pass, -937.5 pass, -968.75 errors, -953.125 errors, -945.312 pass, -949.219 pass | dm stream 18, dp stream 18, m stream 18, p stream 18, m crossings 6, ser after ck1g 1, ser crossings 6, xdelay.l2q crossings 6, xdelay.ret crossings 6 |
| fast | tdata | late | +500 pass, +1000 pass, +1500 pass, +2000 errors, +1750 pass, +1875 errors, +1812.5 pass, +1843.75 errors, +1828.12 pass, +1835.94 pass, +1839.84 pass | ser crossings 1 |

## Failures

Every run printed its figures. The failing runs beyond each edge had stream or crossing errors, as listed under Runs.
