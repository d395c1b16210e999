# Hold race from a slow local clock

L1 and L3 run on a complement of ck made by one inverter in the delay array, so they close one inverter delay after the retiming latch and L2 open. With the first clock buffer (12/6 um output) and a 4/2 um local inverter the ck2g edges were 55 ps at tt and ckb fell about 50 ps after ck rose, which left 7 ps between ckb falling and the retiming latch output changing. The clock buffer output stage is now 32/18 um and the local inverter 16/8 um, which gives 42 ps ck2g edges at tt and 16 ps or more of that margin at every corner. A separate characterisation of the latch showed that its data can change up to 15 ps before the closing edge without disturbing q, so the remaining margin is real.
