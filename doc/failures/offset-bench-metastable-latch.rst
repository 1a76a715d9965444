Offset bench started with the SR latch metastable
=================================================

The first comparator_offset deck began every bisection pass from a fresh operating point with CKC low. With both latch nodes at VDD the NAND SR latch has no preferred state, so the operating point left dec and decb at 0.58 V, exactly balanced, and the comparator decided while the SR latch sat at its point of highest gain. The kit flip-flop on dec then loaded only one side of that latch, and its pull on the regenerating nodes read as an offset: 0.08 mV on the schematic and 0.96 mV on the extracted comparator at tt, 1.5 mV even with every extracted capacitance pair made symmetric by hand. In a search the SR latch always holds the last decision through reset.

The deck now sets dec to the last decision with an initial condition, bisects the threshold once after a low and once after a high decision, and reports their mean as the offset and their distance as the hysteresis. On the schematic (`signoff sim signoff/comparator.toml comparator_offset --schematic`) it then gives 0 mV at tt, ss_cold and ss_bcs and -0.016 mV at ff_hot, within one step of the bisection (0.016 mV).

The same runs showed how much dec couples back into the latch. With dec's track beside the track of lat_n over the length of the half cell, 2.2 fF joined them. The ckc track, which is steady through a decision, now runs between the latch and NAND tracks, which cut that to 0.7 fF and the extracted offset from 0.96 to 0.76 mV at tt (both with the first deck).
