# Serializer timing margins

The serializer bench places the ck500, ck1g and ck2g edges at fixed offsets after the ck250 load edge (off500, off1g and off2g) and changes each byte a fixed time after ck250 falls (tdata). Each offset is moved here on its own from the bench's nominal, with the others held, to find how far it can go before the 64 PRBS7 bits of the bench show an error (the `errors` figure, which also counts failed edge and crossing checks). The figures are from the transistor schematic with estimated wire loads and no mismatch.

## Error-free windows

| Corner | Phase | Nominal (ps) | Window (ps) | Early margin (ps) | Late margin (ps) |
|---|---|---|---|---|---|
| slow | ck500 offset (off500) | 590 | 277.5 to 840 | 312.5 | 250 |
| slow | ck1g offset (off1g) | 930 | 698.75 to 998.75 | 231.25 | 68.75 |
| slow | ck2g offset (off2g) | 20 | -48.75 to 251.25 | 68.75 | 231.25 |
| slow | byte change after ck250 falls (tdata) | 1000 | 62.5 to 2820.31 | 937.5 | 1820.31 |
| fast | ck500 offset (off500) | 590 | 352.5 to 896.25 | 237.5 | 306.25 |
| fast | ck1g offset (off1g) | 930 | 736.25 to 1133.12 | 193.75 | 203.125 |
| fast | ck2g offset (off2g) | 20 | -183.125 to 213.75 | 203.125 | 193.75 |
| fast | byte change after ck250 falls (tdata) | 1000 | 50.7812 to 2871.09 | 949.219 | 1871.09 |

A window edge is the outermost value that stayed error-free. The next run outward had errors, and the two lie within 5 ps of each other. An edge marked "or more" or "or less" was not reached within the search range. The search assumes that the error-free values form one interval around nominal.

![Error-free windows](margin_scan.png)

## Running the scan

You run the scan with `make margins`, which calls `benches/margins.py`. It runs `signoff sim signoff/raistep.toml serializer --corner CORNER --samples 0 --at NAME=VALUE` two at a time, walks outward from nominal in steps of 100 ps (500 ps for tdata) until a run shows errors, and then bisects to 5 ps, so every edge costs a fixed number of runs. Each run is recorded in `build/margins/runs.csv` with its log under `build/margins/runs/`, and the script writes this page and its plot. The scan is not part of CI.

## Runs

| Corner | Nominal run | setup_min_ps | hold_min_ps |
|---|---|---|---|
| slow | error-free | 258.239 | 31.5639 |
| fast | error-free | 298.901 | 15.8537 |

Each search below lists its runs in order as a shift from nominal in ps, and the checks that failed in the failing run nearest the edge (errors in each resync or delay-array stream, and failed crossing counts at the retiming input ser, the L1 input ret and the L3 input xdelay.l2q).

| Corner | Phase | Side | Runs | Failing checks next to the edge |
|---|---|---|---|---|
| slow | off500 | early | -100 pass, -200 pass, -300 pass, -400 errors, -350 errors, -325 errors, -312.5 pass, -318.75 errors, -315.625 errors | ser crossings 2 |
| slow | off500 | late | +100 pass, +200 pass, +300 errors, +250 pass, +275 errors, +262.5 errors, +256.25 errors, +253.125 errors | dm stream 3, dp stream 6, p stream 6, xdelay.l2q crossings 2 |
| slow | off1g | early | -100 pass, -200 pass, -300 errors, -250 errors, -225 pass, -237.5 errors, -231.25 pass, -234.375 errors | ser crossings 18 |
| slow | off1g | late | +100 errors, +50 pass, +75 errors, +62.5 pass, +68.75 pass, +71.875 errors | dm stream 12, dp stream 48, p stream 48, xdelay.l2q crossings 8 |
| slow | off2g | early | -100 errors, -50 pass, -75 errors, -62.5 pass, -68.75 pass, -71.875 errors | dm stream 24, dp stream 48, p stream 48, xdelay.l2q crossings 16 |
| slow | off2g | late | +100 pass, +200 pass, +300 errors, +250 errors, +225 pass, +237.5 errors, +231.25 pass, +234.375 errors | ser crossings 17 |
| slow | tdata | early | -500 pass, -1000 errors, -750 pass, -875 pass, -937.5 pass, -968.75 errors, -953.125 errors, -945.312 errors, -941.406 errors | dm stream 30, dp stream 30, m stream 30, p stream 30, ret crossings 10, ser after ck1g 6, ser crossings 10, xdelay.l2q crossings 10 |
| slow | tdata | late | +500 pass, +1000 pass, +1500 pass, +2000 errors, +1750 pass, +1875 errors, +1812.5 pass, +1843.75 errors, +1828.12 errors, +1820.31 pass, +1824.22 errors | ser crossings 1 |
| fast | off500 | early | -100 pass, -200 pass, -300 errors, -250 errors, -225 pass, -237.5 pass, -243.75 errors, -240.625 errors | ser after ck1g 1, ser crossings 3 |
| fast | off500 | late | +100 pass, +200 pass, +300 pass, +400 errors, +350 errors, +325 errors, +312.5 errors, +306.25 pass, +309.375 errors | ser crossings 4 |
| fast | off1g | early | -100 pass, -200 errors, -150 pass, -175 pass, -187.5 pass, -193.75 pass, -196.875 errors | ser crossings 11 |
| fast | off1g | late | +100 pass, +200 pass, +300 errors, +250 errors, +225 errors, +212.5 errors, +206.25 errors, +203.125 pass | dm stream 24, dp stream 48, m stream 24, p stream 48, xdelay.l2q crossings 16 |
| fast | off2g | early | -100 pass, -200 pass, -300 errors, -250 errors, -225 errors, -212.5 errors, -206.25 errors, -203.125 pass | dm stream 24, dp stream 48, m stream 14, p stream 48, xdelay.l2q crossings 16 |
| fast | off2g | late | +100 pass, +200 errors, +150 pass, +175 pass, +187.5 pass, +193.75 pass, +196.875 errors | ser crossings 11 |
| fast | tdata | early | -500 pass, -1000 errors, -750 pass, -875 pass, -937.5 pass, -968.75 errors, -953.125 errors, -945.312 pass, -949.219 pass | dm stream 18, dp stream 18, m stream 18, p stream 18, ret crossings 6, ser after ck1g 1, ser crossings 6, xdelay.l2q crossings 6 |
| fast | tdata | late | +500 pass, +1000 pass, +1500 pass, +2000 errors, +1750 pass, +1875 errors, +1812.5 pass, +1843.75 pass, +1859.38 pass, +1867.19 pass, +1871.09 pass | ser crossings 1 |

## Failures

Every run printed its figures. The failing runs beyond each edge had stream or crossing errors, as listed under Runs.
