Time step stall on the input node
=================================

Transients stopped with 'timestep too small, trouble with node vin' when a TG opened, when VDDL came up, and during the search with the kit-cell logic, because VIN's pin carried only 20 fF behind the 1 kOhm source. A run with the source resistance cut to 1 mOhm went through, which placed the stall on that node. A 1 pF pad capacitance cured the decision runs but not the 12 us energy run. The benches now drive VIN through 1 kOhm into 10 pF of pad and board capacitance, which ran cleanly (energy deck at tt, to 6.2 us). The energy deck limits the step to 2 ns, and a deck that still stalls is run once more with the step limited to 1 ns (leaps/spice.py). The 10 ns source time constant is still ten times M1's 1 ns settling with the array, so the VIN-step cases of the stress bench keep their meaning.
