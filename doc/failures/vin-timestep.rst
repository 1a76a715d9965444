Time step stall in the comparator latch
=======================================

Transients stopped with 'timestep too small, trouble with node vin', first when a TG opened and later during a decision at ss_cold with the kit-cell logic. The node named was misleading. A run stopped just before the failure showed the comparator's NAND SR latch half way through a flip, with its inner nodes carrying no capacitance but the devices' own. The comparator now carries estimated wire loads on the latch and SR nodes (3 fF each, 0.5 fF on the stack nodes), after which the failing power-down run at ss_cold went through the decision. The benches also drive VIN through 1 kOhm into 10 pF of pad and board capacitance, the energy deck limits the step to 2 ns, and a deck that still stalls is run once more with the step limited to 1 ns (leaps/spice.py). The 10 ns source time constant is still ten times M1's 1 ns settling with the array, so the VIN-step cases of the stress bench keep their meaning.
