# Metal3 carried most of each output bus beside the loads

With the loads moved to the middle of the slice array and outp and outn drawn on Metal3 and Metal4, the first wiring figures put the worst current density at 0.74 of the kit's limit, on Metal3 between a load and the first slice (slow corner, all 32 slices steered to one side). Each load reaches its bus through one via stack, so its current enters Metal3 before Metal4, and each drain also takes its current from Metal3 first. A via cut is 20 ohm, so the Via3 cuts between the two metals (48 under the load head, 4 in each drain stack) were as resistive as several micrometres of bus. Metal3 carried about 2.9 mA of the 4.1 mA on each side and Metal4 the rest.

The loads now sit in the centre of an 18 um gap, so that both halves draw the same current. Over the gap both buses are 3.3 um wide on both metals, with three 48-cut Metal3 to Metal4 farms along them, and every slice ties the two metals together between its four drains with three 12-cut farms. The worst density is now 0.61 of the limit, on Metal3 where the bus leaves the gap, which still carries 2.4 mA against 1.7 mA on Metal4.
