# Combiner bench read a stale tail current

The combiner bench reads each slice's tail current by its device name. When a name was absent, ngspice rejected the assignment, kept the previous vector and went on, so a missing slice 0 made the bench compare slice 31 with itself and print a unit ratio of 0 %, and a missing slice 17 left the output stage current one unit short, both with exit 0. The cause was found by the bench's own tests with an ideal stand-in combiner whose tail devices were renamed. The bench now clears each vector before it is read, checks its length, and stops with an error when one is missing.
