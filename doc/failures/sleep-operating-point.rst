Operating points lost after the self-timed sequence
===================================================

After refsw was redrawn with a MIM capacitor on each of its two pMOS stack nodes and bpswitch gained the trim-plate select gates, operating points that had converged began to fail, with every node at NaN: the stress bench's sleep state at ss_cold and 1.3 V, the convert bench's track state at ss_bcs, and the offset_parts deck at ss_bcs. The trim deck, which differs from offset_parts only in its trim and clock sources, still converged at ss_bcs. The 1 ns retry of stress failed the same way, and its retry from zero initial conditions started with VDD already up over a discharged circuit, which showed 0.76 V of junction forward bias in the first 10 ps that the circuit never sees.

An operating point of refsw alone showed gmin and source stepping failing with the capacitor on hold_m, the stack node of the lift request, which floats in the track and sleep states between two off pMOS, and passing without it. That capacitor is gone. The whole macro still failed at ss_cold without it, and also with KLU, with a smaller gmin, with 100 gmin and source steps, and with nodesets on the comparator's SR latch. The new stack nodes (hold_m, and the NAND stacks of the trim select in sleep) join those of doc/failures/operating-point-pivots.rst, which only off devices reach, and with them the matrix was close enough to singular that the outcome depended on the order of the netlist.

The lift request is now a transmission gate that passes the sensed M2 state while M1 is off, with a pull-down while M1 is on, so hold_m is gone and no node of that gate floats. Every run also sets rshunt, a conductance from every node to ground. At 1e15 (1 fA/V) the failing decks converged at once (the stress operating point in 6 s of CPU), but the crossing runs still lost the leak bench's loads deck at ff_cold_low and one offset sample at ss_hot_low, and after the gate was changed one offset sample at ss_cold still failed. An operating point of that sample with every node printed showed the nodes that only a device at its threshold reaches in the tracking state: the drivers' predriver stacks, the comparator's tail and SR latch stack, and the stacks of bpswitch's new idle and trim-select gates, each between 0.18 and 0.91 V. At 1e14 (10 fA/V) that sample converged. At 1e12 the shunt reached TOP through the internal node of every unit capacitor and drooped TOP by 0.4 LSB (doc/failures/shunt-on-top.rst). At 1e14 those 340 nodes pass about 6 pA, 0.006 LSB over a search, and the shunts add some 30 pA to the sleep current.

A stress probe that ramped VDD from 0 in 50 ns with PD high, tried before the shunt, showed that until M2 conducts the boosted well charges through the p+ junctions of M1 and M2: at ss_cold the well was still 0.5 V under VDD 50 ns after the ramp, with those junctions forward-biased by 0.83 V. The datasheet states it for power-up.
