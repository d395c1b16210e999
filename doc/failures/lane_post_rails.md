# Post lines left on a dead rail after the supply split

When tx_lane got its three supply pins, the lane deck's single `vdd` source was replaced by one source a domain, but the thermometer post lines were still tied to the node `vdd`, which then had no source. A slow-corner lane run at code 8 read a 29 mV eye and 0.59 UI of jitter against 91.9 mV on the model, because the post tap never switched on.

The post lines are now tied to vdddig, the logic's domain, and tests/test_lane_bench.py checks that every rail used by the post lines is driven by a source in the deck. The rerun read a 95.2 mV eye and 0.118 UI at slow.
