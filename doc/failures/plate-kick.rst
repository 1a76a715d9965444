Held plates kicked under ground by the MSB edge
===============================================

With refsw mended (doc/failures/well-let-down.rst), the least stress margin at tt and 1.3 V was 0.091 V: the TG pMOS of b7 saw 1.51 V from source to bulk at sleep entry, with TOP at 1.5 VDD. PD's clamp took D7 low, the b8 driver pulled its 128 units down in about 6 ns, and TOP fell by 0.6 V at the same rate. b7 and b6, held low by their drivers, were dragged 0.21 and 0.14 V under ground for a few ns, since the current that TOP's edge couples into a plate is set by its units and the driver's resistance is set by its width. A search that clears the MSB gives the same edge. The b8 driver now has half its former widths (0.5 um nMOS, 1.6 um pMOS, as b7), which halves TOP's slew. In the tt stress run b8 now falls to within 1% of VDD in 13 to 14 ns, far inside the half clock before the next decision, and the conversion figures did not move. The least margin is now 0.105 V (ss_cold) to 0.122 V (tt, ff_hot).
