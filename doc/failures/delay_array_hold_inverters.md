# Hold inverters that made the latch late at ss

To raise the hold margin of L1 and L3 above 30 ps at the fast corner, an inverter was first placed in front of each of them, and then a pair of matched inverters that gave each latch its input and its complement. The fast corner gained 25 to 55 ps of hold, but the slow corner lost the same time and more from the half period in which L1 and L3 must settle before they open. The qb core of an E-TSPC latch sees d through the latch's own small inverter to db, so at ss a late d leaves xb to rise after the latch has opened: with one inverter of 2/1 um, m fell 160 to 200 ps after ckb rose (against 91 ps before), and with 1/0.5 um the lane bench's serializer check saw wrong bits. The matched pair took its complement from the retiming latch's qb, which comes late for the same reason whenever the serializer's bit arrives late in the retiming window, so the ck1g offset could move only about 60 ps later before errors, against 69 ps before the change and the 120 ps that the clock plan needs.

The fix moves the correction to the clock. The latches that feed L1 and L3 now close on ckt, ck through an always-on transmission gate (4 and 8 um) whose delay matches that of the ckb inverter (22 against 26 ps at ff), so every hold in the array is one clock-to-output delay, 42 to 44 ps at the fast corner on the schematic (schematic run of `signoff sim signoff/raistep.toml serializer --corner fast`), and the worst of ten mismatch samples is 40.7 ps. The data path is as short as before, and a serializer bit that arrives late still passes the retiming latch while it is transparent, so the slow corner keeps its margin.
