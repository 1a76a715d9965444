Operating point lost on small pivots
====================================

At ss_cold some mismatch samples failed their operating point ('Transient op failed, timestep too small', 'trouble with node vin', every node at NaN) and only a retry from zero initial conditions went through. Comparing operating points found with and without a shunt to ground showed the nodes that only off devices reach: the stack nodes of the NOR and NAND gates in bpswitch, the comparator's NAND latch and its tail node, and, once the array was extracted, its substrate. At -20 C their only DC path is a few fA of leakage, so their rows in the matrix are nearly empty. A shunt of 1 TOhm on every node (rshunt, 1 pA/V) gives them a defined level but leaves pivots of about 1e-12, under Sparse 1.3's default pivot threshold of 1e-13 once other rows are eliminated, and the failing sample still failed. With pivtol at 1e-20 (or the KLU solver) the same deck converged at once. pivtol is set for every run in signoff/leaps.toml. rshunt was set beside it at first and then dropped, because it loaded TOP far more than one node's worth (doc/failures/shunt-on-top.rst); without it all 40 offset samples found their operating points.

The decision runs now also start from nodesets taken from one operating point of the settled track phase, which cut each run's operating point from some 1,400 Newton iterations to about 10.
