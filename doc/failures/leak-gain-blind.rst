Leak bench blind to charge lost while TOP rose
==============================================

The leak bench took TOP's droop from rise 2 plus 0.6 period, once TOP was held, to the end of the hold, and divided it by the gain it measured on the same run. Charge that TOP lost while it rose was in neither: before the self-timed sampling, the drivers lifted TOP before refsw had boosted its well, and at ss_bcs and 1.1 V about 96 mV of TOP was lost, yet the bench printed 0.032 LSB with a gain of 0.756 against 0.88 to 0.93 at the other corners.

benches/leak.py now takes TOP's level from its charge. From the moment refsw senses M1 off (RELEASED) TOP is an island, so the level it should reach is TOP at the release plus the sum of each plate group's step times its capacitance, plus the charge that the boost couples onto TOP, over C_total. C_total is the array's groups and its parasitic (the cdac deck, leaps/cdac.py, at reltol 1e-6: at 1e-4 C_b8 came out 0.08% high, 0.4 mV of TOP) plus refsw with M1 off and the well boosted and the comparator's input, both from a small deck of the two blocks on a TOP that a source ramps from VDD to 1.5 VDD (about 20 and 11 fF). The same deck, with TOP held at VDD from the release to the boost, gives the boost's charge. The lift per half b8 step must be within 1% of 2 C_b8 / C_total (leaps/hold.py), or the run fails without a figure. error_lsb is TOP's distance from its expected level at the end of the hold, over that gain. well_margin_v is the least margin of the boosted well over TOP from the boost to SAMPLE's fall.

The check could not start from SAMPLE's rise, as was first intended. M1's turn-off leaves a pedestal of 4.7 to 7.6 mV, and the gate and the well rising by about VDD after the release couple 12 to 15 fC (7 to 9 mV) onto TOP. Both are an offset that the trim removes, but they put the lift 2.3 to 2.6% above 2 C_b8 / C_total on the sound macro at ff_hot, ss_bcs and tt at both supplies. With the boost's charge in the account, the lift matched within 0.005% and TOP's level within 0.03 mV at all six. With the drivers moved onto RELEASED instead of BOOSTED in a scratch copy, the old failure came back at ss_bcs and 1.1 V: TOP reached 1.57 V against a well at 1.07 V, ended 84 mV under its level, and the gain of 0.756 was 16.9% off, so the run failed. The well margin after the boost was 0.62 V there, so it is the gain check that catches this, not the margin.

Making the bench found a second fault. At ss_bcs (1.1 V) and tt (1.3 V) the tight run found its operating point only by ngspice's transient op, and TOP then drooped 1.6 mV over the hold, a fixed 0.24 nS to ground at both corners, as a shunt on every node gives (doc/failures/shunt-on-top.rst). The same deck, with nodesets from an operating point at the header's tolerances, found its operating point directly, and TOP rose by 0.15 and 0.21 mV over the hold, as at ff_hot. The hold now always starts from those nodesets and refuses a transient op; nor is it repeated from zero initial conditions, which leave the nodes that only off devices reach unsettled.
