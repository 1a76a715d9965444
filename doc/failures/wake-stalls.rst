Stalls at the first clock edges after a wake-up
===============================================

With the reset glitch mended (doc/failures/reset-glitch.rst), the powerdown bench still stopped with 'timestep too small' at every corner when its step limit was 10 ns: at 4.02 us, the first rising CLK edge of the wake conversion (tt and ss_cold), or at 6.52 us, rise 3 of it (ff_hot). The failure falls exactly on the clock source's breakpoint, after some 2 us of sleep in which the step had grown to its limit. Saved nodes just before it showed a stack node of the launch flip-flop (between two pMOS of the kit's dfrbp cell) at 1.39 V with VDDL at 1.2 V, left above the supply by the power-up, but no node moving fast.

The node that ngspice names ('vin', 'trim2', or the tie cell's inner node in the logic-alone deck) is the first node of the matrix that fails the current test once the step is near 1e-20 s, where no node with a few pF can pass it, so the name does not point at the cause. Runs that changed anything small went through: a 1 ns edge on CLK, a 2 ns or 1 ns step limit (in the decks cut short at 4.2 us), chgtol 1e-16, pivtol at its default, or a shunt of 1e15 Ohm. More Newton iterations a step (itl4 = 100) and a tighter trtol did not help, and neither did KLU, which was far slower. The energy deck met the same at a comparator decision (7.49 us) with a 2 ns limit.

The crossing run at ff_wcs stopped again at 6.95 us, some 12 ns after CKC rose for the first decision of the wake conversion, with a 1 ns limit and from zero initial conditions alike, so powerdown has no value at that corner (crossings/results.md, signoff/pending).

The cause inside the kit cells and the latch was not found. The energy deck runs with a 1 ns step limit. The powerdown bench keeps its 10 ns limit and relies on the retries of leaps/spice.py (1 ns, then zero initial conditions), since each changes the step sequence, and every retry is logged in retries.log and listed in the README.
