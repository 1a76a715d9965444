Stalls at the first clock edges after a wake-up
===============================================

With the reset glitch mended (doc/failures/reset-glitch.rst), the powerdown bench still stopped with 'timestep too small' at every corner when its step limit was 10 ns: at 4.02 us, the first rising CLK edge of the wake conversion (tt and ss_cold), or at 6.52 us, rise 3 of it (ff_hot). The failure falls exactly on the clock source's breakpoint, after some 2 us of sleep in which the step had grown to its limit. Saved nodes just before it showed a stack node of the launch flip-flop (between two pMOS of the kit's dfrbp cell) at 1.39 V with VDDL at 1.2 V, left above the supply by the power-up, but no node moving fast.

The node that ngspice names ('vin', 'trim2', or the tie cell's inner node in the logic-alone deck) is the first node of the matrix that is not a source: every node is NaN by then (below), so the name does not point at the cause. Runs that changed anything small went past that edge: a 2 ns or 1 ns step limit (in the decks cut short at 4.2 us), chgtol 1e-16, pivtol at its default, or a shunt of 1e15 Ohm. More Newton iterations a step (itl4 = 100) and a tighter trtol did not help, and neither did KLU, which was far slower. The energy deck met the same at a comparator decision (7.49 us) with a 2 ns limit.

The crossing run at ff_wcs stopped again at 6.95 us, some 12 ns after CKC rose for the first decision of the wake conversion, with a 1 ns limit and from zero initial conditions alike. With the RTL (below) it runs through there too (crossings/results.md).

Later probes (decks cut from the tt, ss_cold and ff_hot powerdown runs of revision a49d4c0, each run once):

.. list-table::
   :header-rows: 1

   * - Deck and change
     - Result
   * - whole macro, as in CI (10 ns limit), run to the end
     - stops at 4.02 us (tt), 4.85 us (ss_cold, no pivtol), 6.52 us (ff_hot), each a rising CLK edge
   * - whole macro, CLK edges of 1 ns instead of 0.1 ns
     - stops at 4.02 us at tt (an earlier probe with this change had passed that edge)
   * - whole macro, pivtol at its default
     - passes 4.02 us at tt, stops at 6.52 us; ss_cold stops at 4.85 us
   * - whole macro, 5 ns limit
     - stops at 4.85 us (tt), 4.02 us (ss_cold), 9.02 us (ff_hot)
   * - whole macro, 2 ns limit
     - stops at 2.05 us (tt, just after PD falls), 6.96 us and 6.95 us (ss_cold, ff_hot, first decision)
   * - whole macro, gear order 1 (maxord=1), trapezoidal, abstol 1e-10, or zero initial conditions
     - stops at the same clock edges
   * - whole macro with VDD at its value from t = 0 (no ramp), or with PD low for the first 0.2 us so that the logic is powered when ngspice orders its matrix
     - stops at the same clock edges; with PD low first, at the PD edges (0.33 to 0.36 us, 2.03 us)
   * - whole macro, ss_cold, 1 ns: a two-inverter buffer after the comparator's SR latch, so DEC into the logic rises in well under a nanosecond (a private copy of the cells)
     - passes 6.96 us, stops at 25.28 us (the first decision of the second wake conversion)
   * - whole macro, 10 ns, with a source of dense breakpoints (every 20 ps for 3 ns after each rising CLK edge and every 50 ps for 40 ns after each falling one), which keeps ngspice's steps short where the logic and the comparator switch
     - passes every clock edge but runs 25 minutes a corner; ff_hot stops at 14.07 us (the sleep entry); a lighter version (50 ps for 1 ns, 200 ps for 30 ns) stops at ss_cold at 2.08 us, the PD release
   * - whole macro with PSP 103 compiled here by OpenVAF from the kit's Verilog-A, as is and with the induced-gate-noise node (NOI) taken out of its equations
     - stops at the same clock edges in both; the NOI node is not the cause
   * - logic block alone (kit cells, ideal drivers, 10 ns limit)
     - stops at 4.85 us, a rising CLK edge, in 40 s of CPU
   * - logic alone with KLU, or a 1 ns clock edge, or the kit's induced gate noise off in a private copy of the model cards
     - stops at 4.85 us
   * - logic alone with a smooth clock (no breakpoints)
     - stops at 3.80 us, a clock edge
   * - logic alone, gear order 1 or trapezoidal
     - passes (run to 12 us)
   * - logic alone with reltol 5e-4, abstol 1e-10 or chgtol 1e-12 (all looser than the project's)
     - passes (run to 12 us); not used
   * - logic alone without any one group of its 21 output buffers (unloaded there)
     - passes

With ngspice's debug output on (``set ngdebug``) the logic-alone deck and the ss_cold deck show every node at NaN from the first failed attempt; the same NaN iterates come and go during the gmin stepping of the operating point, which recovers from them. The r3_cmc resistors print that their voltage to the body exceeds vmax at the failed attempt, so the Newton iterate has left the rails by far before it turns to NaN. After a breakpoint ngspice's first step runs to the next breakpoint, which is the top of the 0.1 ns clock edge, so one step spans the whole edge and the switching of every flip-flop, and at a decision a 0.5 ns step spans the latch's regeneration. The kit's PSP and r3_cmc models have no voltage limiting, so such a step can send an iterate far out. ngspice starts each shorter retry from the last Newton iterate, so once an iterate is NaN no step can pass and the step falls to 1e-20 s; the node it names is then the first node that is not a source. The failure does not follow one cell, one solver or one step limit, and which device evaluation or factorisation first gives the NaN was not found. No circuit fault showed in the saved nodes: nothing moves fast before the edge, the stack nodes left outside the rails (above) sit still, and the same conversions with the RTL under d_cosim never stop.

In the CI run of revision a49d4c0 the 1 ns retry carried tt and ff_hot through; at ss_cold the 1 ns run and the run from zero initial conditions stopped at the same instant, 6.96 us, so wake_up had no value there.

The stalls follow the kit-cell netlist of the logic, so powerdown now runs the logic as its RTL under d_cosim, as convert and stress already do. Two more decks cut from the ss_cold run confirmed this before the change: the whole macro with that RTL ran all 31 us with the 10 ns limit in 2.5 CPU-minutes, while the whole macro with the kit-cell logic held idle (START low, no conversion) stopped 165 ns after PD rose, as VDDL collapsed. A third deck gave every net of the kit-cell netlist 2 fF of wire load, which moved the ss_cold stop to 2.02 us, just after the PD release. What the change gives up is the kit-cell logic's own power-up; rst_n comes from pwrsw's transistors in both forms, and the bench now prints its peak from each PD release until the hold lets it rise (under 3 mV at every corner, against 0.2 VDD that the bench allows) and fails above that. The sleep current moved by under 0.2 nA (ff_hot 68.97 nA against 69.39 nA), because the header's off current sets the VDDL branch whatever hangs on VDDL. The energy deck keeps the kit-cell logic, since its gates' switching belongs in the energy per conversion, and runs with a 1 ns step limit.

With the RTL, powerdown ran through with its 10 ns limit and no retry at tt, ss_cold and ff_hot (signoff sim, 150 to 175 s a corner on an otherwise idle machine, against 20 minutes for tt with its 1 ns retry in the CI run of revision a49d4c0), and wake_up is met at all three. The retries of leaps/spice.py stay as a logged safety net.
