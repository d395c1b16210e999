# Serializer output too weak for the retiming latch

At the slow corner the serializer delivered wrong bits from bit 14 on, although every stage passed at tt. The rank 3 tspc_mux2 drove the retiming latch input (about 20 fF with wire) through a 1 um NMOS stack and a 2 um PMOS stack, so its edges took about 280 ps and the retiming latch closed on a half-swung input and stored 0.5 V. The output stage of the mux is now twice as wide (4 um PMOS, 2 um NMOS), its gate drivers grew to match, and the input inverter of the latch was halved. Rank 3 ck-to-q is now 112 ps at ss into the real latch, inside the 150 ps budget.
