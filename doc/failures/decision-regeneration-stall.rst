Decision stalled at the latch's regeneration
============================================

In the clean-clone ``.ci/run`` of revision f392e3d, one of some 190 in-place decisions of the sndr bench (tt, mismatch sample 8, trim code 16, VIN = 0.609223 V) stopped with 'timestep too small' 6.7 ns after CKC rose. A deck cut from it with every node saved up to the stall showed the comparator's integration nodes (int_p, int_n) falling together through 0.93 V at 54 V/us, and both latch outputs (lat_p, lat_n) equal to four digits at 1.202 V, just as the cross-coupled pair began to regenerate. The step before the failure was 2 ns, grown over the slow integration, so the first attempt across the onset of regeneration diverged. The node that ngspice names (vin) is innocent, as in doc/failures/wake-stalls.rst, where a failed attempt leaves NaN iterates that every shorter retry starts from.

The input was 2.2 mV above this sample's flip level, with an integration lead of 8 ps, so the decision was not metastable, and the same deck with a 1 ns step limit resolved it to 1 in 11 ps of lead. The bench's logged retry with that limit (leaps/spice.py) is kept as the cure, because a fixed 1 ns limit on every decision costs two thirds more CPU time (one decision deck of the same run took 9.2 s with it against 5.5 s without), for one decision in some hundreds. The retry is written to retries.log in the run folder, and the README and the datasheet name the runs that needed one.
