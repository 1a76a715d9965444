Stall at the reset release in the pwrsw wake bench
==================================================

The pwrsw_wake bench loads VDDL with the mapped logic, clock stopped. With a 1 ns step limit and PD falling at 0.2 us, the extracted block at ss_bcs stopped with 'timestep too small' at 248.97 ns, 0.2 ns after rst_n crossed half of VDD. ngspice named the node pd, which does not move there. A rerun that saved every node showed ngspice taking full 1 ns steps through the release: the gates of the RESET_B pMOS in all 25 sg13g2_dfrbp_1 cells rose from 0.40 to 0.59 V in the last step, and the master latch of the first START synchroniser flop (X78, D tied high, CLK low, so its master is open) fell from 0.79 to 0.47 V as it flipped to its D. A step spanning that regeneration sends the kit's PSP models, which have no voltage limiting, to a NaN iterate, the mechanism of doc/failures/wake-stalls.rst. The same deck with PD falling at 1 us had passed at every corner, only because its steps fell differently.

The bench now runs with a 0.25 ns step limit, which passes the release at every corner, and PD falls at 50 ns with the run ending at 300 ns to pay for it (about 53 CPU-seconds a corner). The op with PD high already stands for an unbounded sleep, so the shorter lead loses nothing.
