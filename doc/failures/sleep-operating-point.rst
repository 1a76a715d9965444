Operating point of the sleep state lost at ss_cold
==================================================

After refsw was redrawn with a MIM capacitor on each of its two pMOS stack nodes, the stress bench at ss_cold and 1.3 V lost the operating point of its starting state (PD high, VDD up), with every node at NaN, and so did its 1 ns retry. The retry from zero initial conditions then ran, but it starts with VDD already at 1.3 V over a discharged circuit, and the first 10 ps showed 0.76 V of junction forward bias that the circuit never sees. The same bench had found that operating point on the previous layout, and tt and ss_bcs still found it.

An operating point of refsw alone showed gmin and source stepping failing with the capacitor on hold_m, the stack node of the lift request, which floats in sleep between two off pMOS, and passing without it. That capacitor is gone. The whole macro still failed at ss_cold with it removed, with KLU, with a smaller gmin, and with nodesets on the comparator's SR latch, so no single node was found. Gmin and source stepping with 100 steps each did not find it either. The stress bench now ramps VDD from 0 to its value in 1 us with PD high, as the datasheet requires at power-up and as the powerdown bench already does, so it starts from a discharged circuit that needs no operating point. The ramp itself is not judged. Until M2 conducts, the boosted well charges through the p+ junctions of M1 and M2, and with a 50 ns ramp at ss_cold the well was still 0.5 V under VDD 50 ns later, with those junctions forward-biased by 0.83 V. The bench judges the run from the moment the well is within 1% of VDD, which must come before PD falls, so the sleep state at full VDD is still covered as it was from the operating point. The datasheet states the power-up forward bias.
