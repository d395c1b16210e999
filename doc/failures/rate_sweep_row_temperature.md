# Rate sweep ran every 1.0 Gb/s corner at 125 °C

## Cause

The row prbs_1g holds the 1.0 Gb/s lane at the fast corner moved to 125 °C with `at = {temp = [125]}`. `signoff sim` takes the `at` of every row on the bench and applies it at each corner given by `--corner`, so `signoff sim signoff/raistep.toml lane_1g --corner tt` simulated tt at 125 °C, in a run folder named tt_temp_125. The first start of `make rates` ran the tt, slow and fast lanes at 1.0 Gb/s that way. Only the run folder names showed it, and the lane's own output does not print the temperature.

## Fix

benches/rates.py finds the conditions that rows on each bench set with `at`, and passes `--at` with the corner's own value for each of them (for example `--at temp=27` at tt). It also reads the `.temp` line of each run's corner header, prints it in the table of doc/rates.md, and fails a run whose temperature is not that of its corner. The runs of the first start were stopped and are not on the page.
