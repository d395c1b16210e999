# Combiner tails out of saturation at the slow corner

The first output slices used a 10 um tail (L 0.5 um), a 10 um cascode and 4 um switches. At the slow corner the tails sat at 0.19 V against a saturation voltage of 0.27 V and the cascodes were in triode too, so every slice carried 235 uA instead of 250 uA. The switch gate cannot rise above vdd, and a narrow switch needs about 0.8 V of gate-source voltage at 125 C, which left only 0.35 V at the pair's source for the cascode and the tail. The switches are now 10 um, the tails 60 um (weak inversion, about 0.2 V to saturate at 125 C) and the cascodes 30 um, and the bias resistor was raised to 4 kohm to split the remaining margin between tail and cascode. At the slow corner every slice device is now saturated with 40 mV or more to spare.
