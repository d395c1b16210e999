# Far-end termination followed the transmitter's corner

The far-end legs of the lane, combiner, resync and characterisation decks were the near-end load's rppd (w=12u l=2.04u), so they read 54.9 ohm at the slow corner and 45.6 ohm at the fast one. A receiver on another die does not follow the transmitter's corner. The slow swing was flattered by about 5 % (445 mVppd on the schematic), and the fast corner, with 45.6 ohm at both ends, had the smallest swing (366 mVppd) while the swing row was held at slow alone.

Each far-end leg is still the kit's rppd, with its length set at each corner from an operating point of a copy of the leg (secant steps to within 0.01 ohm), so it reads 50 ohm at every corner. The slow swing fell to 425 mVppd and the fast one rose to 383 mVppd on the schematic. The benches print the leg as `far_leg_ohms`, and the reason of the swing row of signoff/txout.toml names the fast corner as the smallest.
