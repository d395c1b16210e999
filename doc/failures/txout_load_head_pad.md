# Load head current crossed its Metal1 pad at the limit

The first vdd connection of each 50 ohm load was a 24 x 8 via farm from a Metal1 pad below the load's head straight up to TopMetal1. Every cut of the farm sits on the pad and not on the head, which is a 0.3 um strip, so all 8.3 mA (slow corner) crossed the 12 um edge between head and pad, 0.69 of the Metal1 limit.

Each outer head now spreads onto a Metal2 plate through rows of 24 Via1 cuts, the first on the head itself and the next ones 0.5 um apart away from the body (eight rows for the lower load, four for the upper, whose pad is shorter because of the gate buses above it). A row on the head takes its share before the current reaches the pad, so the edge carries 7/8 of the load current, 0.60 of the limit. The inner heads take two rows of cuts, one on the head. A single wide farm then lifts each plate to the vdd rail.
