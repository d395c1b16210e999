# txout supply and output wiring over the current-density limits

The first drawing of txout took the 8 mA of its slice array from vdd through one 2 by 2 Via4 array (1.6 mA allowed) and a 2 um Metal4 strap at the array's ends, and ran outp and outn on 2 um of Metal3 from loads at the far end, so a static level put up to 8 mA through 4 mA of Metal3. The paths were 2 to 5 times over the kit's average DC current-density limits. The extraction is capacitance only, so no bench or check could see it, and DRC, LVS and every simulated row passed.

The layout script now records every strap, via stack and device terminal of the supply, ground and output paths as it draws them, and `layout/wiring.py` solves those networks with the kit's sheet and via resistances and limits. The bench `wiring` of signoff/txout.toml measures the corner's own currents on the extraction and holds the worst density fraction at 0.67, the vss difference between the reference and the tails at 0.5 mV and the metal-only vdd drop at 10 mV. The loads moved to the middle of the array, vdd reaches them and the predrivers on TopMetal1 through via farms, and the output buses run on Metal3 and Metal4.
