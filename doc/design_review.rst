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
     - convert (trim found in place, and model_agreement against the model fed by offsets from in-place flips at several trial codes), offset: built.
   * - R2
     - high
     - A trim on the integration nodes scales with Id/gm, so no fixed step meets 3 mV at ff_hot and the range at ss_cold.
     - Trim on the comparator input: five cmim groups on TOP (8, 4, 2, 1 and 0.5 units) sample at a fixed code and switch to TRIM[4:0] when the drivers turn on, so a step is half an LSB at every corner. The fixed code is 21, which centres the systematic offset at code 16 (M5).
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
     - On every fall of SAMPLE the gate falls at once, and the well is let down only once a level sense sees the gate low, so M1 holds TOP at VDD before the well leaves 2 VDD (M1 below). The first design used an rhigh and MOS-capacitor delay of 160 to 440 ns instead.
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
     - powerdown (starts from a VDD ramp with PD high, the logic as RTL reset by pwrsw's rst_n), logic bench (every counter and launch state forced, each back to idle): built.
   * - R9
     - medium
     - START fed several flip-flops, so an edge near CLK could start the counter without TRACK.
     - START is read by the launch flip-flop alone. It holds itself through cycles 0 to 2 and drives TRACK.
     - logic bench (400 START events at random phases, short pulses across and between edges): built.
   * - R10
     - high
     - A whole conversion with the kit-cell logic costs minutes of CPU, so the benches cannot all run it.
     - Benches that measure only the analog run the RTL under d_cosim, or a timed bench sequence in place of the logic. Energy runs the kit-cell netlist. Powerdown ran it too until its stalls moved it to the RTL (L3). Every bench saves only its nodes.
     - CPU table below, .ci/run time: built.
   * - R11
     - medium
     - The planted MSB fault would rerun the whole conversion at three corners.
     - The cdac bench prints the group capacitances and a weight_error_lsb row of the project's own.
     - cdac_weight: built. msb_short: built, caught by cdac_weight and by the model's model_dnl row.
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
     - crossings: run once by ``make crossings``, last on revision 4ce27d7 with the fourth corner locked and convert and stress added, every row met (crossings/results.md).

Review of the landed circuit
----------------------------

A second review read the landed netlists and benches, ran probe decks cut from the benches at ss_cold and ff_hot, and ran whole conversions outside the benches' levels. Its cases L1 to L7 are below. The cover named for each is a bench that runs in ``.ci/run`` unless it says otherwise, and doc/failures holds a note on each cause.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Cover
   * - L1
     - high
     - VIN sampled at 0 and stepped to VDD 20 ns after rise 2 at ss_cold, 1.1 V. The TGs still conducted (they turned off 230 to 320 ns after SAMPLE) while M1 was off and its well not yet boosted, so TOP reached 1.618 V against a well at 1.084 V and the code came out near 148.
     - The TGs turn off as soon as M1 is off, and the drivers and the trim plates wait for the boosted well. Both were first timed by rhigh and MOS-capacitor delays in bpswitch, which M1 below replaced by level senses in refsw. M1's gate shifter turns it off in 6 to 14 ns. The input hold that the runs show is in the datasheet (L9).
     - stress: VIN steps full scale 20 ns after rise 2, up in the first conversion and down in the second, at every corner; convert keeps its late step in cycle 2.
   * - L2
     - medium
     - The leak bench's droop of 0.14 to 0.24 mV over nine cycles was reltol times TOP, larger at ss_cold than at ff_hot.
     - The leak run sets reltol to 1e-6 and vntol to 1 nV for itself, which resolves TOP to about 2 uV (0.0005 LSB). An rshunt set for every run once drooped TOP by 0.39 LSB through the internal node of every unit capacitor, and was dropped (doc/failures/shunt-on-top.rst).
     - leak (top_plate_leakage) at ff_hot, both supply ends, on the extracted cdac and refsw. The cb_tenth fault does not move it past 0.25 LSB (0.023 LSB with Cb at 1.5 pF, 0.025 LSB at 3 pF, the well still boosts above TOP), so that fault stands in signoff/pending as a listed miss. The same patch is caught by device_stress (fault cb_tenth_stress), where the well undershoots VDD as it is let down and forward-biases M1's and M2's VDD-side junctions (M3 below).
   * - L3
     - high
     - powerdown at ss_cold stopped with 'timestep too small' at the first PD release, so wake_up had no value there.
     - A deck of pwrsw and the kit-cell logic alone stopped at the same instant and showed rst_n lifted to 0.27 V while VDDL rose, because the reset hold's inverters on VDDL lag their own supply. A second clamp, driven from VDD, now holds rst_n low until the hold node is up (doc/failures/reset-glitch.rst). The whole macro then still stopped at the first clock edges of the wake conversion at every corner with a 10 ns step limit. The logic block alone stops the same way; there every node is NaN from the first failed attempt at the edge, and ngspice starts each shorter retry from that iterate, so the step collapses. No step limit, solver, integration order or pivot setting tried cured it, and the device or factorisation that first gives the NaN was not found (doc/failures/wake-stalls.rst, with each attempt). In the CI run of revision a49d4c0 the 1 ns retry carried tt and ff_hot through, but at ss_cold the 1 ns run and the run from zero initial conditions both stopped at 6.96 us. The stalls follow the kit-cell netlist, so powerdown now runs the logic as its RTL under d_cosim, as convert and stress do, and prints the peak of rst_n (from pwrsw's transistors) before each reset release. It then runs through with its 10 ns limit and no retry at every corner, and wake_up is met at tt, ss_cold and ff_hot.
     - powerdown (wake_up, sleep_current, rst_n held while VDDL rises) at every corner.
   * - L4
     - medium
     - The trapezoidal retry edited the deck's own .option line, while signoff's header also sets method=gear.
     - A later .option line does override the header (checked with ngspice's option listing), so that retry did change the method, but every figure is signed on gear, so it was dropped along with the deck's .option line. The retries left are a 1 ns step limit and then zero initial conditions. Each is logged in retries.log of its run folder.
     - the retry logs of ``.ci/run``, listed in the README's results.
   * - L5
     - high
     - A clean-clone ``.ci/run`` with two other simulations beside it took 68 minutes and 482 CPU-minutes and failed: powerdown ran past the bench code's 1800 s limit and offset at ss_cold needed up to 108 stall retries a sample.
     - The operating points at ss_cold were lost on small pivots of nodes that only off devices reach. pivtol 1e-20 is set for every run (without it 4 of 20 ss_cold samples lose their operating point), and the decision runs start from shared nodesets. No rshunt is set. The wall-clock limit in the bench code is gone. A decision now runs from the settled track phase to the latched decision (1.38 us instead of 2.7 us), the flip level is found from the integration lead and the decisions (about 5 decisions instead of 10), and the trim search walks from a predicted code, so a sample takes about 9 decisions instead of 35. The clean-clone ``.ci/run`` of revision a49d4c0 took 20 minutes and 112 CPU-minutes on 8 cores, and no offset sample needed a retry; only powerdown did (L3). With powerdown on the RTL, the run of revision 334e901 took 14 minutes and 102 CPU-minutes with no retry at all.
     - CPU table below and /usr/bin/time of ``.ci/run``.
   * - L6
     - high
     - Conversions with an input at a rail at ss_cold, and four back-to-back conversions at tt with VIN changing between them, stalled, and the retry never saw it because the stall came on stderr after the failed measures.
     - The stall is found anywhere in the log (leaps/spice.py, with a test). convert now runs its eight levels as four pairs of back-to-back conversions, each with a change of most of full scale between them and a late full-scale step in cycle 2 of each. Levels 0 and 7 sit 3% from the rails.
     - convert at every corner; tests/test_measure.py.
   * - L7
     - medium
     - Stress at ss_cold, 1.3 V: the b8 driver's predriver pMOS saw 1.567 V from drain to source and 0.267 V of junction forward bias, as its stack node was kicked above VDD.
     - The predriver stack has enb on the supply side, so its node sits near ground while the driver is disabled. The TGs turn on over some 10 ns, so M1 holds TOP after a full-scale input change, and refsw lets its well down more slowly, so gate_b follows it. Two pull-downs in refsw grew from 0.3 to 1 um after bottom_high and precharge_b were seen 0.23 to 0.29 V under ground. That left 0.06 to 0.08 V, a junction forward bias in refsw as its well was let down. Cb then went from 1.5 to 3 pF, because the gate shifter's fight at SAMPLE's fall takes a fixed charge from the well (doc/failures/well-let-down.rst), and bottom_high and precharge_b got 10 fF each; the least margin was then 0.091 V at tt, a plate dragged under ground by TOP's edge when b8 falls. The b8 driver is now half as wide (doc/failures/plate-kick.rst), and the least margin is 0.105 V (ss_cold) to 0.122 V (tt, ff_hot) in signoff sim runs on the extracted cells.
     - stress at every corner, aimed at 0.1 V of margin.
   * - L8
     - low
     - The reset test released rst_n with CLK held low. CKC stayed unknown until CLK first rose, because the kit's clock-gate latch has no reset and the mask by rst_n let its power-up value through.
     - CKC is masked by READY, which the reset clears and which rises only after the latch has been written (doc/failures/ckc-unknown-after-release.rst).
     - logic_reset (the check right after the release, before CLK runs), logic bench.
   * - L9
     - medium
     - A rising full-scale step 20 ns after rise 2 moved the code at 1.1 V, slow transistors; stress steps at 1.3 V only.
     - Datasheet hold, VDD-ramp and trim-search text corrected to the runs.
     - probe by hand

Review of the sampling sequence
-------------------------------

A third review read the landed netlists, benches and model and ran them at ss_bcs (ss transistors, bcs passives, 1.1 V, -20 C), where an RC delay runs ahead of a MOS chain, and with the cb_tenth patch at ff_hot. ss_bcs is now a locked corner, so every row without a corner list runs there. Its cases are M1 to M5.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Cover
   * - M1
     - high
     - convert at ss_bcs read level 0 (3% of VDD) as 22 against 7, and every input under about 27 LSB came out near 22. bpswitch timed its drivers by an rhigh RC and refsw lifted its well after a chain of weak sg13_hv stages, so b8 reached VDD/2 150 ns after SAMPLE and the well reached 1.5 VDD at 259 ns. TOP passed the well by up to 0.46 V and charge left TOP (doc/failures/open-loop-sequence.rst).
     - The sequence is self-timed. refsw senses M1's gate (released) and M2's gate with high-threshold sg13_hv inverters, lifts Cb's lower plate only once both switches are off, and senses that plate past about 0.75 VDD (boosted). bpswitch opens its TGs on released and moves its drivers and trim plates on boosted, and the well is let down once M1's gate is sensed low. Two stack nodes that the new sense edges kicked were mended (precharge_m got 10 fF, the trim plates move only while every bottom plate is driven, doc/failures/trim-edge-kick.rst).
     - convert, stress and powerdown at ss_bcs in every CI run: level 0 reads 7, stress margin 0.086 V, wake_up 0 (clean-clone run of 6e4691b). stress prints well_over_top_v, the least margin of the well over TOP while the drivers search, 0.58 to 0.62 V.
   * - M2
     - high
     - The leak bench took its droop from rise 2 + 0.6 period and divided by the measured gain, so charge lost while TOP rose was invisible: at ss_bcs and 1.1 V about 96 mV of TOP was lost and the bench printed 0.032 LSB.
     - benches/leak.py takes TOP's expected level from its charge at M1's release (refsw's released sense), plus each plate's step and the charge that the boost couples on, over C_total from the same corner's cdac deck and a deck of refsw and the comparator on TOP. The run fails when the lift is more than 1% off 2 C_b8 / C_total. It starts from M1's release rather than SAMPLE's rise, because the pedestal and the boost's coupling put the lift 2.3 to 2.6% above that ratio on a sound macro. With the drivers moved back onto the release in a copy, the old failure returned at ss_bcs and the gain of 0.756 failed the check (doc/failures/leak-gain-blind.rst).
     - top_plate_leakage at ff_hot, both supply ends; tests of the gain check with a known answer.
   * - M3
     - medium
     - With Cb at a tenth the held well is still 2.349 V against TOP at 1.906 V (1.3 V), so the leak bench is right to pass the patch. Stress catches it as the well undershoots VDD when it is let down, with M1's VDD-side junctions and M2 forward-biased by 0.50 V, not at TOP's peak as the record said.
     - The patch header, the README's fault table and this record give that cause. On the self-timed sequence the undershoot comes 14 ns after SAMPLE falls at the end of a search, 0.55 V at tt and 1.3 V, and the well stands 0.35 V over TOP during the search (clean-clone run of 6e4691b). The listed miss stays in signoff/pending with that reason.
     - cb_tenth_stress (caught), cb_tenth (listed miss).
   * - M4
     - medium
     - model_agreement was 1 LSB, its limit, at every corner (tt levels 1, 3 and 6, ss_cold 1, 4 and 7, ff_hot 1 and 3). The transistors' threshold depends on the trial code, through the driver stacks that hold the plates and the comparator's kickback, while the model carried one offset from the MSB flip, which also absorbed b8's weight error.
     - convert now fits the model's offset to in-place flips at the MSB trial and at trial codes 32, 64, 192 and 224 at the trim code found, each replaying the search path to that code, and carries it as one offset for the MSB trial and a piecewise-linear offset in the trial code for the rest. The comparison runs without noise on either side. Flips at codes 96 and 200, left out of the fit, are printed against the model's transitions.
     - model_agreement at every corner: 0 at tt, ff_hot and ss_bcs and 1 at ss_cold in the clean-clone run of 6e4691b, with held-out flips within 0.36 to 0.94 mV of the model; tests/test_model.py.
   * - M5
     - medium
     - At trim code 16 the in-place offset was 8.96, 11.30 and 14.16 mV at ss_cold, tt and ff_hot (codes found 12, 11, 10), more than a quarter of the trim range, and its cause was not written down.
     - The parts were measured at TOP by benches/offset_parts.sp (bench offset_parts, every corner). The trim plates t2 and t0 now sample high (code 21) and fall to the trim code at the boost, a fixed 2.5-unit centring charge, so code 16 is the centre. The drift over corners that is left comes mostly from the well's coupling and from the MIM corner against the MOS charges, not from the pedestal, so no pedestal replica was built.
     - offset_centred (project row): the in-place offset at code 16 on the nominal sample within 0.5 LSB at every corner. Met at tt, ff_hot and ss_bcs (0.25, 0.14, 0.21 LSB) and missed at ss_cold (0.54 LSB) in the clean-clone run of 6e4691b, so it stands in signoff/pending after one recorded attempt.

The drawn core
--------------

The comparator, bpswitch and pwrsw were drawn after the sampling sequence, each by its own script under layout/, and every bench of leaps now simulates all five analog blocks extracted (capacitance only), with only the wires between the blocks estimated. The table compares the clean-clone ``.ci/run`` of revision c35fe2d, with cdac and refsw drawn and the other three as schematics with estimated wire loads, against that of revision b904ceb. It lists each row that moved by more than a tenth of its margin at some corner.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - Row
     - c35fe2d (tt, ss_cold, ff_hot, ss_bcs)
     - b904ceb
     - Why
   * - device_stress (at least 0 V)
     - 0.108, 0.086, 0.096, 0.086 V
     - 0.068, 0.050, 0.050, 0.050 V
     - bpswitch's wiring couples its column tracks. The first drawing failed at ss_cold (-0.18 V): stack nodes and the predrivers' outputs, held by off or weak devices, were kicked under ground by the code bits and the enables beside them. The stack order, the predrivers' tracks and a spread of the tracks in each column mended it (doc/failures/extracted-stack-kick.rst). The least margin is now set at ss_cold and ss_bcs by the b2 driver's pull-up stack, whose stack node still takes its neighbours' edges (1.55 V drain to source against 1.6 V), at ff_hot by M1's junction to its well as the well is let down at sleep entry (0.25 V forward), where the stress bench now raises PD in the first conversion after power-up rather than the third, and at tt by the junction of pwrsw's clamp on DOUT[3] as PD falls (0.23 V forward).
   * - offset_centred (at most 0.5 LSB)
     - 0.252, 0.543, 0.140, 0.208
     - 0.034, 0.409, 0.031, 0.035
     - The in-place offset at code 16 moved toward zero at every corner, by +1.0, +0.6 and +0.7 mV at tt, ss_cold and ss_bcs and by -0.9 mV at ff_hot, so the row is now met everywhere and left signoff/pending. Its flip is found to 0.1 LSB. The parts at TOP moved by at most 0.6 mV each and by at most 0.3 mV in sum (offset_parts by hand on b904ceb against 6e4691b), so most of the shift is in the comparator's threshold in place, whose integration and latch nodes now carry some 15 fF more. The drawing's own offset is +0.2 to +0.27 mV (comparator_offset). The rest was not taken apart.
   * - model_agreement (at most 1 LSB)
     - 0, 1, 0, 0
     - 0, 0, 1, 0
     - At ff_hot level 6 reads 213 on transistors and 214 on the model. The held-out flip at code 200 lies 2.8 mV from the model's transition, against at most 0.94 mV before, so the offset's dependence on the trial code is less linear between the fitted codes 192 and 224 with the drawn drivers. The row holds at its limit there.

energy rose by 2.3 pJ (to 25.54 pJ, within a tenth of its 26.7 pJ margin), on the extracted wiring of bpswitch, the comparator and the logic's supply (datasheet, energy by block). The spread of the offset before trim over 20 samples rose from 3.57 and 3.75 mV (ss_cold, ff_hot) to 4.60 and 5.79 mV while offset_trimmed stayed at 0.26 LSB, and that rise was not taken apart. Every other row moved by less than a tenth of its margin.

Each drawn block has a configuration of its own with one row on the block alone: comparator_offset, the offset that the drawing adds, with a planted slip that routes int_p the long way round (comparator_int_detour, caught at every corner, 0.30 to 0.41 LSB), track_settling on bpswitch loaded by the extracted array, and pwrsw_wake. Three more failures met while drawing have notes: the track bench first read the plates in the middle of the TG edge (track-read-mid-edge.rst), the offset bench first started with the SR latch balanced (offset-bench-metastable-latch.rst), and the wake bench stalled at the reset release with 1 ns steps (wake-bench-stall.rst).

Review of the search modes
--------------------------

The search modes changed the logic, its interface, the sequence's end and the energy bench, so the plan for them was reviewed as the first plan was, by a reviewer who had no part in it and was given the requirements and the plan. It worked the logic through every mode against the model in Icarus (all 65,536 pairs of last code and code, every threshold against every code), probed pwrsw's header with a stepped load, and read the other runs named below. Its cases are D1 to D9. Two failures met while building the modes came first and have notes of their own: a long trial step kicked a held plate past its rail (doc/failures/mode-step-kick.rst), and bottom plates left floating at the start of track were kicked past theirs (doc/failures/track-start-float.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Cover
   * - D1
     - high
     - With one clock gate for every search register, the energy bench read 57.2 and 58.3 pJ for the full search against 50 pJ. The logic core took 44 to 46 pJ of it: 56 search flip-flops clocked at all 11 edges of a conversion, and the eight register-file gates clocked at every edge.
     - Each group of search registers has its own gate and is clocked only at the edges where it can change (the trial group at rise 2 and at decisions, the step-out group only in mode 4, the result group at the last decision, the mode at idle edges), and the eight register-file gates sit behind one gate enabled by CFG_WE. The full search took 46.69 pJ with that gating (clean-clone ``.ci/run`` of revision eedc6a9), and 41.68 pJ once the bin and step-out comparators were also held still outside their modes (clean-clone ``.ci/run`` of revision 9132779).
     - energy, at tt
   * - D2
     - high
     - The ratio rows missed: threshold 0.58 to 0.59, 4-bit 0.68 and last code unchanged 0.66 to 0.78 against 0.5. A conversion costs a fixed part (tracking, sampling, the pump, the DONE cycle and four overhead cycles of the logic) plus its decisions, and the early decisions cost at least as much as the late ones, so a 4-bit conversion that makes the full search's first four decisions costs more than half of it in any design.
     - The gating of D1. With that gating the ratios were 0.585 (threshold), 0.665 (4 bits) and 0.691 (last code unchanged), and 0.671, 0.670 and 0.702 once the comparators were held still, which lowered the full search more than the short conversions. The three rows stay in signoff/pending with their best figures and the attempts below.
     - energy_threshold, energy_resolution4, energy_last_unchanged (pending)
   * - D3
     - high
     - CI: the modes bench took 926 to 998 CPU-s a corner, pwrsw_wake 343 against 18 CPU-s a corner with the larger logic as its load, and the flow 415 to 442 against 110, so .ci/run would have needed about 259 CPU-minutes against 200.
     - The energy bench runs the RTL with an OpenSTA estimate of the logic core (211 against 913 CPU-s), pwrsw_wake uses KLU (255 against 337 CPU-s at ss_cold, same figure), cb_tenth_stress aims at the short stress_modes bench, and the mode and register pins are driven through 1 kOhm rather than kit buffers. The clean-clone ``.ci/run`` of revision 9132779 still took 33 minutes and 220 CPU-minutes, over both limits, so this finding stays open (README, open items).
     - /usr/bin/time of .ci/run, CPU table
   * - D4
     - medium
     - The logic core's energy is an estimate from Liberty power with zero-delay activity, with no glitch power. On the old logic the same method gave 13.90 pJ against 10.53 pJ from transistors, 32% high.
     - The row is stated as transistors with the logic core from OpenSTA (datasheet). The cell-netlist check ran once, on an earlier netlist of the search-mode logic (891 cells, 136 flip-flops), one full conversion at 0.4 VDD: 56.56 pJ by the method against 57.83 pJ from ngspice. OpenSTA had counted the kit Liberty's default internal-power groups on top of the conditional ones (79.19 pJ there), and the bench now reads a corrected copy of the Liberty. On the logic before the search modes the corrected method reads 13% high (28.91 against 25.54 pJ).
     - energy at tt; make energy-cells outside CI
   * - D5
     - medium
     - About 1.7 pC a clock edge from the first-cut logic against the 0.54 pC that sized VDDL's 10 pF: a stepped load on pwrsw's header dipped VDDL by 13.5% at ss_cold and 9.3% at ff_hot against the 5% design limit, and no CI bench clocks the cell netlist on VDDL.
     - The gating of D1 cuts the charge a decision edge. The dip was not measured again, and leak-free decoupling (MIM) is not drawn. It stays an open item.
     - none yet (README, open items)
   * - D6
     - medium
     - A search from the last code took a full 8 decisions with an unchanged input at code 0 or 128, because the last code was never strictly inside the bracket. Code 0 is a sensor's resting level.
     - A flag marks the last code as used, and PD clears it with the code (128). A last code at the bracket's low end counts as decided, so the search steps up from it at once: 2 decisions for an unchanged input at 0 or 128.
     - logic bench (random last codes and inputs against the model's rules, and PD in every cycle of a long search)
   * - D7
     - medium
     - The energy rows are judged at one input each. The step limit adds a decision for 126 of the 256 thresholds, and an unchanged last code takes 4 decisions at 124 of the codes.
     - The datasheet gives each mode's decisions against its input. The rows keep their inputs (a threshold of 64 at code 40, an unchanged last code of 150), and their figures say so.
     - energy
   * - D8
     - low
     - A start from the last code takes up to 15 decisions (19 cycles, 15.8 us), more than a full search for steps above about 4 LSB.
     - The search is the one required. The datasheet gives the worst case and the decisions against the step.
     - logic bench (15-decision cases), modes (the -40 LSB step)
   * - D9
     - low
     - MODE was taken at rise 1, not at START.
     - The mode register follows MODE at every edge at which no conversion runs, so it holds the value at the edge that starts the conversion, with no path from START.
     - logic bench (MODE changed between conversions)

Checks that held: the RTL and the model agreed on 131,072 back-to-back conversions in Icarus; the longest search fits the sequencer's 17 cycles; every trial after the MSB lay strictly inside its bracket; PD at 40 points of a 19-cycle conversion cleared the outputs and registers and gave a full search next; the longest hold of TOP (16 cycles) leaks 0.064 LSB by the leak bench's figure; the well is let down inside the DONE cycle.

Comparator noise
----------------

The input-referred noise of the comparator is an estimate made by ``make noise`` (scripts/comparator_noise.py) from ngspice .noise of the tail and input pair alone, at the schematic sizes of ip/comparator.spice, and from a transient of the same devices for the integration time to a 0.35 V fall of the integration nodes. White noise through that window gives the sigma below, against a budget of 0.1 LSB. Flicker noise acts as a slow offset and is left out. The kT/C noise of a nominal 1.8 pF array is added in the last column as a root-sum-square.

.. list-table::
   :header-rows: 1

   * - Corner
     - Density at 50 MHz
     - Integration time
     - Sigma
     - With kT/C
   * - tt
     - 22.8 nV/rtHz
     - 7.4 ns
     - 188 uV, 0.040 LSB
     - 0.041 LSB
   * - ss_cold
     - 24.2 nV/rtHz
     - 11.8 ns
     - 157 uV, 0.037 LSB
     - 0.038 LSB
   * - ff_hot
     - 23.2 nV/rtHz
     - 5.3 ns
     - 224 uV, 0.044 LSB
     - 0.045 LSB

The integration deck leaves out the latch and reset devices on the integration nodes, so its time is somewhat short and the sigma somewhat high.

CPU table
---------

With the search modes, the clean-clone ``.ci/run`` of revision 9132779 took 33 minutes of wall time and 220 CPU-minutes on 8 cores (/usr/bin/time, 13,072 s user and 102 s system), alone on the machine, over the 30 minutes and 200 CPU-minutes that the project keeps to. Its leaps spec phase took 24.6 minutes and its faults 5.0. The run of revision eedc6a9, with other runs beside it, took 38 minutes and 239 CPU-minutes. Before the search modes, revision 7f8c8ec took 24 minutes and 169 CPU-minutes. The modes bench (714 to 766 CPU-s a corner, as it prints them), the larger logic as pwrsw_wake's load (about 255 CPU-s a corner with KLU, against 18 before) and the stress_modes bench account for most of the rise, and the energy bench fell from 913 to about 200 CPU-s. signoff starts the modes bench after the benches of the specification's rows, so its four corners make the last eight minutes of the spec phase. The blocks' own configurations run at low priority beside leaps, so they add CPU time but little wall time. On 2 cores the same CPU time takes at least 110 minutes of CI's 120.

One thread per ngspice run, on this machine (8 cores). The bench rows are the wall time of each run folder of the run of 9132779 (from the folder's deck to its log), summed over its runs. signoff kept more runs going than there are cores, so these wall times overstate each run's CPU time; the total is the CPU time that /usr/bin/time gave.

.. list-table::
   :header-rows: 1

   * - Bench (runs)
     - Seconds, all runs
     - Longest run
   * - convert (4 corners, trim search, eight conversions and the model)
     - 6,611
     - 289 s
   * - modes (4 corners, trim search and three transients side by side)
     - 5,074
     - 438 s
   * - offset (40 mismatch samples, ss_cold and ff_hot)
     - 2,026
     - 10 s
   * - powerdown (4 corners, trim search and the run with the RTL)
     - 1,490
     - 377 s
   * - sndr (20 mismatch samples at tt, trim search, cdac deck, noise estimate and 10,000 conversions of the model)
     - 1,007
     - 7 s
   * - stress (4 corners at 1.3 V, three decks side by side in each)
     - 895
     - 98 s
   * - stress_modes (4 corners at 1.3 V, one deck)
     - 649
     - 174 s
   * - energy (tt, the RTL and OpenSTA)
     - 409
     - 409 s
   * - leak, trim, cdac, linearity
     - 154
     - 24 s
   * - faults of leaps (cb_tenth_stress at 4 corners on stress_modes, cb_tenth, msb_short, msb_short_model, sar_reset, threshold_first), the phase's wall time
     - 298
     -
   * - the blocks' own configurations (DRC, LVS, extraction, their rows and faults), at low priority beside leaps, phases' wall times
     - 2,634
     - bpswitch's track bench at four corners, DRC and LVS, 1,097 s in all
   * - whole ``.ci/run`` (tests, layout, rules, six configurations with their faults), /usr/bin/time
     - 13,174 (220 CPU-minutes)
     - 33 min 29 s of wall time

No run needed a stall retry. Earlier reference figures, from probe decks: one 10 us conversion with the kit-cell logic alone at a 1 ns limit takes 243 s, the same with the RTL under d_cosim 11 s, and one whole conversion of the macro with d_cosim logic 38 s.
