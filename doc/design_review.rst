Design review record
====================

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. Each finding below is a failing case that they worked through by hand or with single-point ngspice runs on the kit models. A second reading of the plan added cases C1 to C3. The table gives the fix taken and the test or run that covers it. "Built" means the bench exists and runs in ``signoff run``; "not yet" means the cover is listed in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Cover
   * - R1
     - high
     - Offset taken on the comparator alone, with an ideal capacitor on TOP. In place the array sits behind driver resistance, and kickback and the refsw pedestal move the threshold by several LSB.
     - The offset is always taken in place on the whole front end, as the input level at which the MSB decision flips. Drivers have equal pull-up and pull-down strength (pMOS 3.2 times the nMOS width).
     - convert (trim found in place), offset: built. model_agreement: not yet.
   * - R2
     - high
     - A trim on the integration nodes scales with Id/gm, so no fixed step meets 3 mV at ff_hot and the range at ss_cold.
     - Trim on the comparator input: five cmim groups on TOP (8, 4, 2, 1 and 0.5 units) sample at code 16 and switch to TRIM[4:0] when the drivers turn on, so a step is half an LSB at every corner.
     - trim (every corner), offset_trimmed: built.
   * - R3
     - high
     - The trim search saw only the sign of the MSB decision, so the residual could be a whole step.
     - The search bisects the code on the decision at VDD/2, then bisects the input level at the two bracketing codes and keeps the smaller offset.
     - offset, convert: built.
   * - R4
     - high
     - A sleep state with the pump discharged forward-biases M1's source junction or leaves the well floating.
     - Sleep is the tracking state: M1 on, well and Cb's top plate held at VDD by M2, Cb's lower plate low.
     - powerdown, stress: built.
   * - R5
     - high
     - PD in cycle 3 with TOP at 1.5 VDD: an immediate well release forward-biases M1's drain junction.
     - On every fall of SAMPLE the gate falls at once and the well is let down 160 ns (ff_hot) to 440 ns (ss_cold) later, through an rhigh and MOS-capacitor delay in refsw.
     - stress (PD in cycle 3): built.
   * - R6
     - high
     - Bottom plates at VSS at rise 11, then lifted to VIN at rise 0 with the well boosted: TOP overshoots and forward-biases M1's drain junction.
     - The bottom plates keep the final code after rise 11, SAMPLE is released then, and M1 (44/0.5 um) gives under 1 ns with the array at ss_cold.
     - stress (full-scale VIN step between conversions): built.
   * - R7
     - high
     - A reset release of up to 500 ns lets READY miss a START raised 2 us after PD falls.
     - The reset hold in pwrsw is an rhigh and MOS-capacitor delay of about 50 ns, followed by inverters on VDDL, so reset can only be released once VDDL is up. The powerdown bench prints a wake figure only when the conversion began at the first rising edge after START, with that edge 20 ns after START.
     - powerdown (wake_up at every corner): built.
   * - R8
     - medium
     - VDD ramping with PD low powers the flip-flops up at random, and the sequencer may hang outside states 0 to 11.
     - PD must be high while VDD ramps (datasheet). Every counter state outside 0 to 11 returns to idle at the next edge.
     - powerdown (starts from a VDD ramp with PD high): built. logic bench: not yet.
   * - R9
     - medium
     - START fed several flip-flops, so an edge near CLK could start the counter without TRACK.
     - START is read by the launch flip-flop alone. It holds itself through cycles 0 to 2 and drives TRACK.
     - logic bench with random START phase: not yet.
   * - R10
     - high
     - A whole conversion with the kit-cell logic costs minutes of CPU, so the benches cannot all run it.
     - Benches that measure only the analog run the RTL under d_cosim, or a timed bench sequence in place of the logic. Energy and powerdown run the kit-cell netlist. Every bench saves only its nodes.
     - CPU table below, .ci/run time: built.
   * - R11
     - medium
     - The planted MSB fault would rerun the whole conversion at three corners.
     - The cdac bench prints the group capacitances and a weight_error_lsb row of the project's own.
     - cdac_weight: built. The planted fault: not yet.
   * - R12
     - low
     - VDDL had no decoupling for the clock edges of about 25 flip-flops.
     - About 10 pF of thin-oxide MOS decoupling on VDDL in pwrsw.
     - energy, powerdown: built.
   * - R13
     - low
     - The leakage budget used 1.6 pF and eight cycles.
     - The leak bench holds TOP at 1.5 VDD from rise 2 to rise 11 on the bcs array.
     - leak (top_plate_leakage): built.
   * - C1
     - medium
     - The wake-up case slept for only a few microseconds, so VDDL never collapsed, and the first wake from a discharged VDDL was not judged.
     - The powerdown bench converts 2 us after the first PD release, following the VDD ramp with VDDL at 0 V, and again after the sleep, both with the trim found in place at that corner, and prints the worse error of the two.
     - powerdown (wake_up): built.
   * - C2
     - high
     - An input step after the sampling edge while the TGs still track lifts TOP above the pump's boosted well.
     - bpswitch opens the TGs about 250 ns after SAMPLE rises (240 to 270 ns over corners), once refsw has boosted its well, and turns the drivers on then with 1000_0000, which the logic now loads at rise 2. VIN must hold until rise 2 plus 400 ns.
     - convert and stress step VIN full scale late in cycle 2: built.
   * - C3
     - medium
     - The crossings left out ff at 85 C and 1.1 V, and passives set against transistors.
     - The crossing targets include ff at 85 C and 1.1 V, ss with bcs passives and ff with wcs passives, for each block's shortest bench.
     - crossings: not yet.

CPU table
---------

One thread per ngspice run, on this machine. Figures are CPU seconds of ngspice as measured in the runs named.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
   * - One 10 us conversion, kit-cell logic (logic block alone, tmax 1 ns)
     - 243 s
   * - The same with the RTL under d_cosim
     - 11 s
   * - One front-end decision (3.5 us, whole macro with a timed sequence)
     - 5 s
   * - One whole conversion of the macro with d_cosim logic (12 us)
     - 38 s
   * - convert at tt (trim search and eight conversions, ``signoff sim``)
     - 449 s
   * - stress at one corner (three conversions and a power-down, d_cosim)
     - 85 to 98 s
   * - ``signoff run signoff/leaps.toml``, every bench, corner and sample (.ci/run on a clean clone, 33 minutes on 8 cores)
     - 13,200 s

The offset rows dominate the whole run: 40 mismatch samples of about 33 decisions each. A stalled run is repeated with a finer step, then trapezoidal integration, then zero initial conditions, and each repeat adds its own cost.
