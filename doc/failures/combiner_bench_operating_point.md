# Combiner bench spent minutes in its operating point

The first full run of the combiner testbench took 295 s at tt, and one code alone took 171 s. Every operating point fell back from direct Newton iteration to dynamic gmin stepping, which is usually quick but at that code crawled. Replacing the bias reference with ideal vbn and cascode gate sources made direct Newton converge at once, so the cause is the ideal 100 uA pushed into ibias while the reference devices are still off at the initial guess. A .nodeset on the ports ibias, outp and outn (inner nets would not survive extraction) removed the fallback at tt, and the whole deck now runs in 100 to 120 s at every corner.
