LEAPS 8-bit SAR ADC macro
=========================

LEAPS is an 8-bit, 100 kS/s charge-redistribution SAR ADC hard macro for always-on sensor chips on IHP SG13G2. It converts a rail-to-rail input against its own supply, which is also the conversion reference, and takes twelve cycles of a 1.2 MHz clock for each conversion. A full search draws 41.7 pJ at the typical corner and 1.2 V, and the macro draws 60 nA while powered down at the fast corner, 1.3 V and 85 C. MODE pins and a register file also select a reduced resolution, a threshold, bins or a search from the last code, each of which ends after its last decision.

The input is sampled on the bottom plates of a 256-unit cap_cmim array while a boosted sg13_hv pMOS switch (refsw) holds the top plate (TOP) at VDD. A single-cycle charge pump lifts the switch's gate and n-well to about 2 VDD, so the switch stays off while TOP swings between 0.5 and 1.5 VDD during the binary search. A StrongARM comparator with an sg13_hv input pair decides TOP against VDD. A 5-bit capacitive trim on TOP, set from pins, cancels the comparator's offset in steps of at most 3 mV. The control logic runs on a supply (VDDL) that is switched off in power-down.

Block diagram
-------------

::

                                                                   VDD (reference)
                                                                        |
 VIN --[bpswitch: 9 TG + 8 drivers + 5 trim]--B[8:0],T[4:0]--[cdac: 256 + trim]--TOP--[comparator]--DEC--+
          ^ TRACK, SAMPLE, D[7:0], TRIM[4:0]                      |       StrongARM, HV pair       |
          |                                      [refsw: HV pMOS + pump]           ^ CKC           |
          |                                               ^ SAMPLE                 |               |
          +-----------------[sar_ctrl: sg13g2 cells on VDDL]-----------------------+---------------+
 CLK, START ---------------------^      |  DOUT[7:0], DONE, READY
 PD --[pwrsw: HV header VDD->VDDL, VDDL decap, reset hold, HV clamps on every control and output]

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - cdac
     - 256 unit cap_cmim capacitors in binary groups b8 (128 units) to b1, a terminating unit b0 and trim groups t4 to t0 (8, 4, 2, 1 and 0.5 units), in common centroid inside a ring of dummies over a grounded Metal4 shield
   * - refsw
     - the sg13_hv pMOS switch M1 that holds TOP at VDD while tracking, its charge pump with the bootstrap capacitor Cb (3 pF) and its own n-well
   * - bpswitch
     - transmission gates from VIN to the nine search groups, inverter drivers of the bottom plates and the trim plates
   * - comparator
     - StrongARM latch against VDD with an sg13_hv input pair, clocked by CKC, with an SR latch that holds DEC
   * - sar_ctrl
     - sequencer, SAR register, result register, READY synchroniser and the comparator clock gate, in sg13g2 standard cells on VDDL
   * - pwrsw
     - sg13_hv header from VDD to VDDL, about 10 pF of decoupling on VDDL, the reset hold and sg13_hv clamps that hold every control and output low in power-down

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.1 to 1.3 V, also the conversion reference
   * - VSS
     - ground
     -
   * - VIN
     - analog input
     - 0 to VDD, tracked in cycles 0 and 1 and sampled at rise 2
   * - CLK
     - input
     - 1.2 MHz, 40 to 60% duty cycle
   * - START
     - input
     - level; a conversion begins at the first rising CLK edge with START and READY high and no conversion running
   * - MODE[2:0]
     - input
     - search mode, taken at the edge that starts a conversion (see Search modes)
   * - CFG_WE
     - input
     - register file write enable, taken at a rising CLK edge while no conversion runs
   * - CFG_ADDR[2:0]
     - input
     - register file address
   * - CFG_DATA[7:0]
     - input
     - register file write data
   * - PD
     - input
     - power-down and reset, active high
   * - TRIM[4:0]
     - input
     - comparator offset trim code, static; 16 is the middle
   * - DOUT[7:0]
     - output
     - last result (a code, a bin index or a threshold bit, by mode), held until the next DONE
   * - DONE
     - output
     - high for one cycle when DOUT changes
   * - READY
     - output
     - high once the wake-up sequence has ended

Every digital input drives CMOS gates and must be driven to a rail. The outputs are driven from VDDL through kit buffers and are clamped low while PD is high.

Transfer function
-----------------

The code is floor(256 VIN / VDD), so the transitions fall at whole LSBs of VDD/256 (4.69 mV at 1.2 V). The terminating unit b0 stays at VSS during the search, which places the transitions there. VIN below one LSB gives code 0, and VIN above 255 LSB gives code 255.

Conversion sequence
-------------------

A full search takes twelve rising CLK edges (10 us at 1.2 MHz), and START held high gives back-to-back conversions at 100 kS/s. The shorter searches of the other modes end earlier (see Search modes).

.. list-table::
   :header-rows: 1

   * - Cycle
     - Edge
     - Action
   * - 0, 1
     - rise 0
     - TRACK: the transmission gates connect VIN to the nine search groups, the trim plates sit at code 21 and refsw holds TOP at VDD
   * - 2
     - rise 2
     - SAMPLE: refsw turns M1 off, and the transmission gates open once a level sense sees M1's gate up (RELEASED), so the bottom plates float with the sample. refsw then turns its precharge device off, lifts Cb's lower plate once both switches are sensed off, and raises BOOSTED once that plate is past about 0.75 VDD. With BOOSTED the drivers take the first trial code 1000_0000 and the trim plates go to TRIM[4:0]. Each event waits for a level sense of the one before, so no corner can reorder them
   * - 3
     - rise 3
     - TRACK falls
   * - 3 to 10
     - fall
     - the comparator evaluates while CKC is high in the low half of CLK, and its SR latch holds DEC
   * - 4 to 11
     - rise
     - the SAR register takes DEC and sets the next trial bit
   * - 11
     - rise 11
     - DOUT takes the result and DONE rises for one cycle. The bottom plates keep the final code, SAMPLE falls, and refsw turns M1 on and lets its well down once M1's gate is sensed low

Search modes
------------

MODE[2:0] selects the search of each conversion. The mode register follows MODE at every rising edge at which no conversion runs, so it holds the value present at the edge that starts the conversion, and MODE needs the same setup and hold as START there. Every mode samples VIN as the full search does and decides the MSB first, at the trial code 1000_0000. After that it tries only levels strictly inside the interval of codes that its decisions leave (the bracket), which lies in VIN's half of the range. TOP is VDD plus the trial level less VIN, so it stays between 0.5 and 1.5 VDD in every mode, as the boosted reference switch requires. No register content can make the logic try a level outside the bracket.

.. list-table::
   :header-rows: 1

   * - MODE
     - Search
     - Decisions
     - DOUT
   * - 0, 5, 6, 7
     - full 8-bit binary search
     - 8
     - code
   * - 1
     - reduced resolution: the first R decisions of the binary search
     - R
     - code with its 8 - R low bits at 0
   * - 2
     - threshold: the MSB, then a decision at the threshold T if T lies inside the bracket
     - 1 to 3
     - DOUT[0] is 1 when the code is T or more, other bits 0
   * - 3
     - bins: a binary search over the bin edges inside the bracket
     - 1 to 5
     - DOUT[2:0] is the number of edges at or below the code, other bits 0
   * - 4
     - from the last code L: the MSB, then L if it lies inside the bracket, then L + 1, L + 2, L + 4 ... (or L - 1, L - 2, L - 4 ...) while the input stays beyond the trial, then a binary search of what is left. A full search where L is not in VIN's half
     - 2 to 15
     - code

One edge never raises more than 64 units of the array's groups below the MSB, and never drops more than 64, which is the most that the binary search moves. A larger move kicks a plate that its driver holds past the supply rail through the array. When the next level of a mode lies farther away, the logic first tries the level that changes only the highest bit in which the two codes differ (moving up), or that only clears the lower bits that must go (moving down), and keeps that decision. A threshold beyond 192 or between 65 and 127, a first bin edge there, or a last code there, therefore costs one more decision, and the decision counts above include it.

A conversion of n decisions lasts n + 4 cycles from the edge that starts it to the edge that can start the next: three cycles of tracking and sampling, the n decisions, and the cycle in which DONE is high. The last decision is taken at rise n + 3, where DOUT takes the result, DONE rises and SAMPLE falls. The bottom plates then move to the lower end of the final bracket, or stay on the last trial where that move would exceed the limit above, so TOP may be anywhere between 0.5 and 1.5 VDD when refsw turns on. The search registers are clocked only while a conversion runs, so between conversions the logic clocks its sequencer alone. With START held high the next conversion begins at the edge after the DONE cycle, so the conversion rate rises as the search gets shorter.

The last code is the result of the last full search or search from the last code. Reduced-resolution, threshold and bin conversions leave it unchanged. PD clears it to 128 and marks it unused, so the first conversion after a wake-up is a full search. A last code at the lower end of its half (0 or 128) is decided by the MSB, and the search steps up from it at once. An unchanged input takes 2 to 4 decisions, and a change of d codes within the same half about 2 log2(d) + 3, up to 15 decisions (19 cycles). An input that has crossed into the other half gets a full search.

.. list-table:: Examples
   :header-rows: 1

   * - Conversion
     - Trial codes
     - Cycles
     - DOUT
   * - full search, code 100
     - 128, 64, 96, 112, 104, 100, 102, 101
     - 12
     - 100
   * - 4 bits, code 100
     - 128, 64, 96, 112
     - 8
     - 96
   * - threshold 160, code 170
     - 128, 160
     - 6
     - 1
   * - threshold 90, code 100
     - 128, 64, 90
     - 7
     - 1
   * - bins at 50, 100 and 200, code 210
     - 128, 192, 200
     - 7
     - 3
   * - from last code 160, code 160
     - 128, 160, 161
     - 7
     - 160
   * - from last code 200, code 203
     - 128, 192, 200, 201, 202, 204, 203
     - 11
     - 203
   * - from last code 160, code 120
     - 128, 64, 96, 112, 120, 124, 122, 121
     - 12
     - 120

Registers
~~~~~~~~~

The register file is written at a rising CLK edge with CFG_WE high, CFG_ADDR selecting the register and CFG_DATA holding the byte. A write is taken only at an edge at which no conversion runs, which includes the edge that ends the DONE cycle and the edge that starts a conversion. A write at the starting edge is used by the conversion that it starts. Writes during a conversion are ignored. PD resets every register, so the registers must be written again after each wake-up.

.. list-table::
   :header-rows: 1

   * - CFG_ADDR
     - Bits
     - Name
     - Function
     - Reset
   * - 0
     - 3:0
     - RESOLUTION
     - bits of a reduced-resolution conversion, 1 to 8. 0 and 9 to 15 read as 8
     - 8
   * - 0
     - 6:4
     - EDGES
     - number of bin edges, 0 to 7
     - 0
   * - 1
     - 7:0
     - THRESHOLD, EDGE1
     - the threshold, which is also the first bin edge
     - 128
   * - 2 to 7
     - 7:0
     - EDGE2 to EDGE7
     - bin edges, strictly ascending after EDGE1
     - 0

The threshold shares its register with the first bin edge because eight bytes cannot hold a separate threshold beside seven edges, a resolution and a count. Bin edges must be strictly ascending. With edges out of order a bin conversion still tries no level outside the bracket, but its bin index is not defined.

Timing diagrams
~~~~~~~~~~~~~~~

A threshold conversion (T = 160, code 170). Each column is one CLK cycle, numbered from the edge that starts the conversion, and D is the trial code that the logic presents to bpswitch. With START held high the next conversion starts at the edge after cycle 5.

.. code-block:: text

   cycle    0     1     2     3     4     5
   CLK      ~~~___~~~___~~~___~~~___~~~___~~~___
   TRACK    ~~~~~~~~~~~~~~~~~~__________________
   SAMPLE   ____________~~~~~~~~~~~~~~~~~~______
   CKC      _____________________~~~___~~~______
   DONE     ______________________________~~~~~~
   D                    <128  <160        <160
   DOUT                                   <00000001

A search from the last code with the input unchanged (L = 160, code 160).

.. code-block:: text

   cycle    0     1     2     3     4     5     6
   CLK      ~~~___~~~___~~~___~~~___~~~___~~~___~~~___
   TRACK    ~~~~~~~~~~~~~~~~~~________________________
   SAMPLE   ____________~~~~~~~~~~~~~~~~~~~~~~~~______
   CKC      _____________________~~~___~~~___~~~______
   DONE     ____________________________________~~~~~~
   D                    <128  <160  <161        <160
   DOUT                                         <160

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Shown by
   * - CLK frequency
     - 1.2 MHz
     - every bench
   * - CLK duty cycle
     - 40 to 60%
     - flow/sar_ctrl.sdc budgets both halves for it
   * - VIN hold after the rising CLK edge that starts cycle 2
     - 0.85 of a cycle (708 ns); at 1.3 V, at least 20 ns
     - convert steps VIN 0.85 of a cycle after rise 2, at every corner; stress steps it full scale 20 ns after rise 2 at 1.3 V, at every corner. 20 ns is not enough at 1.1 V, -20 C with slow transistors (Integration)
   * - START setup before a rising CLK edge
     - at least 20 ns
     - powerdown raises START 20 ns before the edge that must start the conversion, at every corner
   * - START hold after a rising CLK edge
     - 0 ns
     - hold slack of the routed logic at the fast corner (flow)
   * - DOUT valid
     - from DONE rising until the next DONE
     - logic bench
   * - MODE setup before the edge that starts a conversion, and hold after it
     - as START
     - logic bench; flow (MODE's input delay)
   * - CFG_WE, CFG_ADDR and CFG_DATA setup before a rising CLK edge, and hold after it
     - as START
     - logic bench; flow (the write port's input delays)
   * - PD width
     - at least 1 us
     - powerdown
   * - START after PD falls
     - at least 2 us
     - wake_up row
   * - VDD ramp
     - PD must be high while VDD ramps and until VDD has settled
     - powerdown starts from a 1 us VDD ramp with PD high

Power-down and wake-up
----------------------

PD high turns off the sg13_hv header that supplies the logic, asserts the logic reset within about 80 ns through the reset hold, and clamps every control and output low. All controls low is the sleep state of every block: refsw is on with its well and Cb precharged to VDD, the transmission gates are off, the bottom plates are at VSS and the comparator is in reset. The analog blocks stay on VDD, with minimum-width LV devices wherever they are off in sleep, so the sleep current is set by leakage.

PD falling turns the header on. The reset hold releases the logic reset once VDDL is up, 43 ns (ff_hot) to 76 ns (ss_cold) after PD falls in the powerdown bench, and READY rises at the second rising CLK edge after that, within 1.82 us of PD falling at 1.2 MHz. A START raised 2 us after PD falls begins a conversion at the first rising edge after it, and that conversion is valid at every corner (wake_up row). There is no power-on reset, so PD must be high while VDD ramps up. Until refsw's precharge device conducts, the boosted well charges through the p+ junctions of M1 and M2, which every VDD ramp tried, from 50 ns to 10 us, forward-biased past the 0.3 V of the Ratings table until M2 conducted. With a 50 ns ramp at ss_cold the well was still 0.5 V under VDD 50 ns after the ramp, with 0.83 V of forward bias (a stress probe run on the schematic with cdac and refsw extracted, doc/failures/sleep-operating-point.rst). With PD high and VIN near 0, M1's junction from TOP to the well was forward-biased during the ramp by 0.80, 0.71 and 0.57 V with ramps of 0.2, 1 and 10 us at ss, 1.3 V, -20 C, and by 0.60 V with a 1 us ramp at tt (probe runs by hand, not a bench). The conversions after each of these ramps were right. The current is that of the well's 3 pF.

Offset trim
-----------

TRIM[4:0] switches five trim groups on TOP (8, 4, 2, 1 and 0.5 units). They hold code 21 while the transmission gates are on and move to TRIM[4:0] with the first trial code, so the plates t2 and t0 (2.5 units) leave VDD at every conversion whatever the code. That fixed charge centres the systematic in-place offset, and code 16 is the middle of the range. Each step is half an LSB, and the largest step between adjacent codes is 2.76 mV at ff_hot (trim row), against 3 mV. The range is about 15.5 LSB. The code is found in place, as the benches find it. At each TRIM code the VIN at which DOUT[7] flips is found by moving VIN around VDD/2, and the code whose flip lies nearest VDD/2 is kept. The benches start at code 16, step toward the code that its flip predicts at half an LSB a code, and compare the two adjacent codes whose flips lie either side of VDD/2. Taking either code next to the flip without comparing them can leave a whole step, up to 0.54 LSB at ff_hot (the trim row's 2.76 mV). Over 20 mismatch samples the codes found were 14 to 22 at ss_cold and 13 to 21 at ff_hot, and the residual after trim was at most 0.28 LSB (clean-clone ``.ci/run`` of revision 9132779).

The systematic offset has three parts, measured at TOP by the offset_parts deck (``signoff sim signoff/leaps.toml offset_parts`` at each corner on revision b904ceb, with every analog block extracted, VIN at VDD/2 with the trim pins at the sampling code, so no plate charge reaches TOP). M1's turn-off leaves a pedestal, the well and M1's gate couple onto TOP as they are boosted, and the comparator's kickback pulls TOP down during integration.

.. list-table:: Parts of the in-place offset at TOP, before the centring charge (mV)
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
     - ff_hot
     - ss_bcs
   * - M1's turn-off pedestal
     - 5.01
     - 5.67
     - 7.23
     - 6.14
   * - well and gate coupling
     - 6.84
     - 3.55
     - 7.64
     - 4.71
   * - kickback, mean over the first 10 ns of integration
     - -1.33
     - -0.84
     - -1.79
     - -1.00

The centring charge takes 2.5 LSB off at every corner. What is left at code 16 on the nominal sample is -0.03 LSB at tt and ss_bcs, -0.42 LSB at ss_cold and +0.44 LSB at ff_hot (convert, clean-clone ``.ci/run`` of revision 9132779), within the project row offset_centred (at most 0.5 LSB at every corner). At ff_hot it was -0.03 LSB before the change at the start of track (revision b904ceb), and that shift of 2.4 mV has not been taken apart. The spread comes mostly from the coupling term and from the MIM corner, since the pedestal and the coupling are MOS and junction charges while the centring charge and the LSB scale with the MIM capacitance. A code found at one supply and temperature can leave up to about 0.4 LSB of offset at the other end of the range, so where that matters the search is run again after a change of supply or temperature.

Characteristics
---------------

The table gives every row of the specification and of the project at every corner at which it is judged. A blank cell is a corner at which the row is not judged. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.1 V, -20 C, wcs passives), ff_hot (ff, 1.3 V, 85 C, bcs passives) and ss_bcs (ss, 1.1 V, -20 C, bcs passives). Every figure comes from ``signoff run`` in the clean-clone ``.ci/run`` of revision 9132779, with no stall retry in any run, except the long records, which come from ``make model-records`` on revision fda6be4 (model/records.rst), before the self-timed sequence and the centring charge, and were not run again.

In the source column, "macro" means transistors of the whole macro with all five analog blocks extracted from their layouts (capacitance only) and estimated wires between the blocks, and "model" means the real-number model fed by the same corner's extracted cdac, in-place trim search and comparator noise estimate.

.. list-table::
   :header-rows: 1
   :widths: 28 12 11 11 11 11 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_bcs
     - Source
   * - conversion: largest code error over eight levels from 3 to 97% of VDD, after trim (conversion_typical at tt)
     - at most 1 LSB
     - 0.0571
     - 0.0571
     - 0.1886
     - 0.0571
     - macro
   * - model_agreement: largest code difference, model against transistors, same eight levels
     - at most 1 LSB
     - 0
     - 1
     - 1
     - 0
     - model and macro
   * - offset_centred: in-place offset at trim code 16, nominal sample (project row)
     - at most 0.5 LSB
     - 0.036
     - 0.420
     - 0.443
     - 0.033
     - macro
   * - energy per conversion from VDD, input source excluded
     - at most 50 pJ
     - 41.68 pJ (full search)
     -
     -
     -
     - macro, logic core from OpenSTA
   * - sleep_current, PD high
     - at most 300 nA at ff_hot
     - 1.789 nA (reported)
     -
     - 60.27 nA
     -
     - macro
   * - wake_up: code error of a conversion started 2 us after PD falls
     - at most 1 LSB
     - 0
     - 0
     - 0
     - 0
     - macro
   * - top_plate_leakage: TOP held at 1.5 VDD for one search, at 1.1 V and 1.3 V
     - at most 0.25 LSB
     -
     -
     - 0.0358, 0.0362
     -
     - macro
   * - device_stress: least margin to a rating at 1.3 V
     - at least 0 V
     - 0.068 V
     - 0.053 V
     - 0.050 V
     - 0.053 V
     - macro
   * - well over TOP while the drivers search, least, at 1.3 V (stress, reported)
     -
     - 0.63 V
     - 0.60 V
     - 0.63 V
     - 0.59 V
     - macro
   * - offset_trimmed: largest residual over 20 mismatch samples
     - at most 0.5 LSB
     -
     - 0.259
     - 0.284
     -
     - macro
   * - offset before trim over 20 samples: mean, sigma (range), reported
     -
     -
     - -3.92, 4.88 mV (-13.76 to 3.63)
     - -0.74, 5.05 mV (-11.70 to 6.51)
     -
     - macro
   * - trim code found over 20 samples, reported (nominal sample in parentheses)
     -
     - (16)
     - 14 to 22 (17)
     - 13 to 21 (15)
     - (16)
     - macro
   * - trim_step: largest offset step between adjacent trim codes
     - at most 3 mV
     - 2.521 mV
     - 2.295 mV
     - 2.756 mV
     - 2.332 mV
     - macro
   * - cdac_weight: largest search-group weight error (project row)
     - at most 0.25 LSB
     - 0.0632
     - 0.0701
     - 0.0830
     - 0.0784
     - extracted cdac
   * - model_dnl: largest DNL from a slow ramp, 64 steps a code (project row)
     - at most 0.5 LSB
     - 0.094
     - 0.125
     - 0.141
     - 0.125
     - model
   * - model_inl: largest INL, endpoint fit (project row)
     - at most 0.5 LSB
     - 0.103
     - 0.120
     - 0.126
     - 0.135
     - model
   * - DNL and INL with 256 steps a code (model/records.rst, revision fda6be4)
     -
     - 0.094, 0.087
     - 0.109, 0.098
     - 0.117, 0.117
     -
     - model
   * - sndr: 1.67 kHz at -0.5 dBFS, 10 000 samples, 20 mismatch samples (stretch)
     - at least 47 dB
     - 49.05 to 49.39 dB
     -
     -
     -
     - model
   * - logic_bench: failed checks of the self-checking testbench and the reset test (5,166 conversions in every mode, 755,978 checks)
     - 0
     - 0
     -
     -
     -
     - Icarus, RTL
   * - logic_reset: outputs unknown after reset
     - 0
     - 0
     -
     -
     -
     - Icarus, RTL
   * - logic_setup_slack and logic_hold_slack: worst of the slow and fast Liberty corners, 5% derate
     - at least 0 ns
     - 16.947 ns, 0.085 ns
     -
     -
     -
     - routed sar_ctrl
   * - logic_route: routing DRC and antenna violations
     - 0
     - 0
     -
     -
     -
     - routed sar_ctrl
   * - mode_results: wrong results of the search modes on the whole macro, 24 conversions a corner (project row)
     - 0
     - 0
     - 0
     - 0
     - 0
     - macro
   * - mode_stress: least margin to a rating at 1.3 V over the modes' early ends and largest steps (project row)
     - at least 0 V
     - 0.068 V
     - 0.053 V
     - 0.088 V
     - 0.053 V
     - macro
   * - energy_threshold, energy_resolution4, energy_last_unchanged: energy against the full search's (project rows, in signoff/pending)
     - at most 0.5
     - 0.671, 0.670, 0.702
     -
     -
     -
     - macro, logic core from OpenSTA

Each drawn block has a row of its own, judged on the extracted block alone in its own configuration, where it is also DRC clean and matches its schematic in LVS. The figures come from the same ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 11 11 11 11 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_bcs
     - Configuration
   * - refsw_leakage: charge lost from TOP held at 1.5 VDD over nine cycles, at 1.1 V and 1.3 V
     - at most 0.25 LSB
     -
     -
     - 0.0028, 0.0027
     -
     - signoff/refsw.toml
   * - comparator_offset: input offset that the drawing adds, VDD common mode, equal source impedances, dec sampled by a kit flip-flop
     - at most 0.1 LSB
     - 0.050
     - 0.062
     - 0.038
     - 0.062
     - signoff/comparator.toml
   * - track_settling: charge that a full-scale input step through 1 kOhm and 10 pF leaves on TOP at the sampling edge, bpswitch with cdac
     - at most 0.1 LSB
     - 0.0136
     - 0.0125
     - 0.0150
     - 0.0153
     - signoff/bpswitch.toml
   * - pwrsw_wake: VDDL within 1% of VDD and rst_n released after PD falls, the logic's cell netlist as load
     - at most 150 ns
     - 70.9 ns
     - 87.5 ns
     - 57.6 ns
     - 76.4 ns
     - signoff/pwrsw.toml

The comparator_offset row is the drawing's own offset: on the nominal sample the schematic's offset is zero by symmetry (within the 0.016 mV step of the bench's bisection). The same bench reports 1.0 to 1.7 mV of hysteresis, the distance between the thresholds after a low and after a high decision, which comes from the SR latch on dec and was there on the schematic too (0.5 to 1.8 mV). pwrsw's decoupling is 800 um2 of thin gate oxide, 10.1 pF at tt and 9.8 to 10.4 pF over the corners (benches/pwrsw_decoupling.sp, run by hand), and its gate tunnelling draws 0.32 uA at tt and 2.8 uA at ff_hot while VDDL is up, which over the 10 us of a conversion at tt comes to about 3.8 pJ (that current times VDD and time, not a separate run).

Energy and sleep current by block
---------------------------------

The top level is leaps_core, with one supply port a block (VDD_REFERENCE for refsw with its pump and the comparator's reference input, VDD_SWITCH for bpswitch, VDD_COMPARATOR, and VDD_POWER for pwrsw, whose header supplies the logic on VDDL), and leaps_adc, which ties them all to the VDD pin. The energy and powerdown benches instantiate the core and feed each port from VDD through a 0 V bench source, so they split the figure at VDD by block within the same transient. Each bench fails rather than print its figures if the shares do not add up to the total within 2%. The reference share includes the charge that M1 passes from VDD to TOP.

Energy comes from one bench (benches/energy.py) in two parts. A transient of the whole macro at tt (1.2 V, 27 C), with every analog block extracted (capacitance only) and the logic as its RTL under d_cosim with its kit-cell output buffers on VDDL, runs five conversions back to back with START held high and TRIM at 16, and gives the charge of each supply port in each conversion's window, from the edge that starts it to the edge that starts the next. The logic core (every cell but the 21 output buffers) now has about 1,080 cells and 130 flip-flops, and its cell netlist would cost one to two CPU-hours a conversion in ngspice. Its energy in the same windows therefore comes from OpenSTA's report_power with the typical Liberty and the switching activity of a zero-delay Icarus simulation of the synthesised netlist, driven with the same inputs and decisions. OpenSTA adds a pin's default internal-power group on top of its conditional groups, which counted a flip-flop's clock energy more than twice, so the bench reads a copy of the Liberty in which each default group covers only the states that the others leave. The method was checked against the cell netlist in ngspice (``make energy-cells``, outside CI) on an earlier netlist of the search-mode logic, 891 cells and 136 flip-flops, for one full conversion at 0.4 VDD: 56.56 pJ against 57.83 pJ, the logic's share 2% low. On the logic before the search modes it read 13% high (28.91 against 25.54 pJ), and it counts no glitch power. The energy row is thus transistors for the analog blocks, the output buffers and pwrsw, and a Liberty estimate of the logic core checked against transistors to a few percent.

.. list-table:: Energy per conversion by mode and supply port, energy bench, clean-clone ``.ci/run`` of revision 9132779 (pJ)
   :header-rows: 1

   * - Conversion
     - Decisions, cycles
     - VDD_REFERENCE
     - VDD_SWITCH
     - VDD_COMPARATOR
     - VDD_POWER (pwrsw, output buffers)
     - logic core (OpenSTA)
     - Total
     - Of the full search
   * - full search, code 150
     - 8, 12
     - 0.25
     - 5.96
     - 2.27
     - 5.77
     - 27.43
     - 41.68
     - 1
   * - from the last code, unchanged at 150
     - 3, 7
     - 1.66
     - 3.20
     - 0.83
     - 3.16
     - 20.39
     - 29.25
     - 0.70
   * - threshold 64, code 40
     - 2, 6
     - 3.09
     - 5.02
     - 0.50
     - 2.57
     - 16.78
     - 27.96
     - 0.67
   * - 4 bits, code 153
     - 4, 8
     - 0.30
     - 5.24
     - 1.15
     - 3.67
     - 17.57
     - 27.92
     - 0.67
   * - bins at 64, 96 and 192, code 80
     - 3, 7
     - 2.43
     - 5.62
     - 0.89
     - 3.05
     - 22.54
     - 34.51
     - 0.83

The full search meets the specification's 50 pJ. The three shorter conversions that the project rows hold to half of the full search's energy cost two thirds of it, and stay in signoff/pending. A conversion carries a fixed part (tracking, sampling, the pump, the DONE cycle and the logic's four cycles outside the search) besides its decisions, and the logic core, which is clocked in every cycle of a conversion, takes two thirds of every figure. A 4-bit conversion makes the full search's first four decisions, which move the most charge, so it cannot cost half of the full search with this sequence, and a threshold conversion would reach half only with no fixed part at all. The reference share of a conversion includes the charge that M1 passes while the plates track from where the conversion before it left them, so it depends on the order of the conversions (up to about 1.2 pJ).

Most of bpswitch's energy charges the array. An ideal charge-sharing estimate over the same search, from the capacitances of the extracted cdac in that run (``scripts/array_energy.py`` on the run's cells.spice, trim plates from code 21 to 16), gives 1.84 pJ for the MIM capacitors and TOP alone, 2.39 pJ with the bottom plates' capacitance to ground, and 5.15 pJ with the coupling between the groups' bottom plates, of which b7 to b8 (309 fF) is the largest. For comparison, the array's 1.83 pF on TOP times VDD squared is 2.6 pJ. The rest of VDD_SWITCH, about 1.3 pJ by difference, goes to the gates of the transmission gates, the drivers' predrivers and enables, and the sequencing and trim-select gates with their drawn wiring (550 fF extracted), which were not measured apart. Drawing bpswitch, the comparator and pwrsw added 2.3 pJ to the 23.26 pJ of revision 6e4691b: 0.68 pJ on VDD_SWITCH, 0.78 pJ on VDD_COMPARATOR, whose integration and latch nodes carry 13.5 and 18.5 fF of wiring each, and 0.81 pJ on VDD_POWER. The self-timed sequence took out the rhigh and MOS-capacitor timing chains, whose slow edges made their inverters conduct from rail to rail, and with them about 4 pJ of bpswitch's 9.75 pJ at revision f392e3d.

Sleep current is the average over the 2 us before the second wake-up of the powerdown bench (``signoff sim signoff/leaps.toml powerdown --corner ff_hot`` and ``--corner tt``), with the logic as its RTL under d_cosim and its kit-cell output buffers on VDDL. A negative share is current that the block returned to VDD in that window.

.. list-table:: Sleep current by supply port, powerdown bench, revision 9132779
   :header-rows: 1

   * - Port and blocks
     - ff_hot (nA)
     - tt (nA)
   * - VDD_REFERENCE: refsw with its pump, the comparator's reference input
     - 0.202
     - -0.015
   * - VDD_SWITCH: bpswitch
     - 54.658
     - 1.666
   * - VDD_COMPARATOR
     - 3.839
     - 0.103
   * - VDD_POWER: logic on VDDL, with pwrsw
     - 1.570
     - 0.036
   * - total at VDD (sleep_current row)
     - 60.269
     - 1.789

bpswitch, whose gates and drivers are LV devices that stay on VDD in sleep, draws 91% of the sleep current at ff_hot. Its drivers' delay chain and idle gate fell away with the change at the start of track, which took 6.7 nA off the figure.

Curves
------

.. figure:: plots/code_error.png

   Code error at the eight bench levels, transistors and model, at the three corners of that time (clean-clone ``.ci/run`` of revision f392e3d, before the self-timed sequence; not drawn again).

.. figure:: plots/model_linearity.png

   Full-code DNL and INL of the model with the extracted array of each corner (``make model-records`` on revision fda6be4).

.. figure:: plots/model_spectrum.png

   Spectrum of the model for one mismatch sample at tt, 1.67 kHz at -0.5 dBFS (``make model-records`` on revision fda6be4). The comparator noise in the model is the .noise estimate.

.. figure:: plots/wake_up.png

   Wake-up at tt on the whole macro after a VDD ramp with PD high (clean-clone ``.ci/run`` of revision f392e3d, before the self-timed sequence; not drawn again).

.. figure:: cdac_layout.png

   Drawn cdac, 256 units and the trim groups in common centroid inside a ring of dummies.

.. figure:: refsw_layout.png

   Drawn refsw with M1 in its own n-well, the pump and Cb beside it.

Ratings
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Quantity
     - Rating held at VDD = 1.3 V
   * - sg13_lv_nmos, sg13_lv_pmos
     - every terminal pair (VGS, VGD, VGB, VDS, VDB, VSB)
     - 1.6 V
   * - sg13_hv_nmos, sg13_hv_pmos
     - VGS, VGD, VGB, VDS
     - 3.0 V
   * - sg13_hv_nmos, sg13_hv_pmos
     - VDB, VSB
     - 3.0 V (exception, below)
   * - every MOS device
     - junction forward bias
     - 0.3 V

The stress bench rates every MOS device of the flattened macro over three runs from a settled supply with PD high: a conversion at VIN = 0 and one at VDD, each with a full-scale VIN step 20 ns after the sampling edge and on through the next conversion's sampling edge, and a conversion with PD raised in cycle 3. The least margin to these ratings was 0.050 V at ff_hot, 0.053 V at ss_cold and ss_bcs and 0.068 V at tt (clean-clone ``.ci/run`` of revision 9132779). A fourth run, the stress_modes bench, holds four conversions back to back: a 1-bit conversion at VIN = VDD that ends with TOP near 0.5 VDD, a bin conversion that tracks 0 from code 128, a threshold at 127 reached through 64 with VIN at 127.5 LSB, and a conversion that tracks VDD from code 127. Its least margin was 0.053 V at ss_cold and ss_bcs, 0.068 V at tt and 0.088 V at ff_hot. The VDD ramp itself is not rated (Power-down and wake-up).

The kit's model cards give VDB_MAX and VSB_MAX of 1.6 V for sg13_hv devices. refsw's boosted n-well must exceed that by construction, because it sits near 2 VDD while TOP, the source and drain of M1, is as low as 0.5 VDD. These two quantities are held to 3.0 V instead, far below the 12 V well junction breakdown that the process specification gives (SG13G2 process specification, Section 2). No other device is given this exception.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - cdac
     - 4,795 um2
     - drawn
   * - refsw
     - 6,411 um2
     - drawn
   * - pwrsw
     - 6,559 um2
     - drawn
   * - bpswitch
     - 2,835 um2
     - drawn
   * - comparator
     - 1,047 um2
     - drawn
   * - sar_ctrl
     - 44,108 um2
     - routed core of the OpenROAD flow: 20,396 um2 of cells at 46% utilisation
   * - macro
     - about 0.08 mm2
     - estimated: the blocks and 20% for the wiring between them

A drawn area is the cell's bounding box as signoff reports it (CELL.area_um2, clean-clone ``.ci/run`` of revision 9132779), and the logic's is the routed core of the flow in the same run. The search modes made the logic the largest block. pwrsw is a strip of 168 by 39 um, because its straight 120 um rhigh and its 83 um decoupling device lie in one line. bpswitch sits under the array's lower edge, one column of 3.44 um a group at the array's pin pitch, and reaches 6.1 um beyond the array's left edge, where the shared gates are.

Integration
-----------

- VDD is the reference. Noise and droop on VDD during a conversion enter the code one for one, so VDD must be a quiet, decoupled supply. The macro draws about 2.7 uA on average at 100 kS/s, in pulses at the CLK edges.
- VIN was driven in every bench through 1 kOhm with 10 pF of pad and board. The array (about 1.8 pF) and the transmission gates load VIN during cycles 0 and 1, and the source must settle that load within the two tracking cycles.
- VIN must hold for 0.85 of a cycle after rise 2 (708 ns at 1.2 MHz), where the convert bench steps it at every corner; at 1.3 V 20 ns is enough (stress, every corner). A full-scale step after that does not move the code. At 1.1 V, -20 C with slow transistors the input switches open later: until they do, the bottom plates follow VIN, so a rising step lifts the floating TOP past M1's well and charge leaves TOP. A step from 0.1 VDD to VDD 20 ns after rise 2 read 67 at ss_cold and 69 at ss_bcs against 25 (a probe by hand on revision b0ad22c: convert's deck with its step moved there, TRIM 16, every analog block extracted).
- TRIM[4:0] is static. Tie it, or drive it from a register that does not change during a conversion.
- Keep PD high while VDD ramps up, and for at least 1 us each time. Wait 2 us after PD falls, or for READY, before START.
- DOUT is valid from DONE to the next DONE, and reads 0 after every power-down.
- The register file is cleared by PD. Write it after READY and before the first conversion that needs it.
- All five analog blocks are drawn and extracted, each in a GDS of its own. sar_ctrl has been taken through the stock OpenROAD flow on its own. The macro is not yet assembled, so the wiring between the blocks and the macro's area are estimates.

Verification
------------

Every row is judged by ``signoff run signoff/leaps.toml`` on the whole macro with all five analog blocks extracted from their layouts (capacitance only) and estimated wires between the blocks (ip/leaps_adc.spice). The logic runs as its RTL under ngspice's d_cosim with kit-cell output buffers, and the energy bench adds the logic core's energy from OpenSTA with the activity of its synthesised netlist (Energy and sleep current by block). Each drawn block has a configuration of its own (signoff/cdac.toml, refsw.toml, comparator.toml, bpswitch.toml and pwrsw.toml) with DRC, LVS and a row on the extracted block. Each block is drawn by its own klayout.db script under layout/, and scripts/check_rules.py measures LU.b and the wide-metal spacing rules on every drawn cell.

The real-number model (model/leaps_frontend.sv) holds each group's capacitance and the parasitic on TOP, the comparator's in-place offset and its noise sigma, and the trim groups, and computes TOP's charge balance at each trial. It drives the same rtl/sar_ctrl.sv that is synthesised, under Icarus. Its parameters come from block runs that each bench makes at its own corner and sample: the cdac deck for the capacitances, in-place decisions for the offset, and a .noise estimate of the comparator's input pair for the noise. ngspice's devices are silent in a transient, so every noise figure of the model rests on that estimate.

The comparator's offset at TOP depends on the trial code, because the drivers that hold the plates, and the kickback through their impedance, change from code to code. The MSB trial, the first decision after the drivers take the plates, sits apart from the others. The convert bench therefore fits the model at the trim code that its search found, from in-place flips at the MSB trial and at trial codes 64, 192, 32 and 224, each reached along its own search path with the bits above it as decided. The model gives code 128 the MSB offset and every other trial an offset linear in the trial code between the fitted codes, held at the end ones beyond them. Flips at codes 96, 160 and 200 are left out of the fit and printed against the model's transitions (convert.heldout_error_mv). For model_agreement the model runs without noise, because ngspice's devices are silent in a transient. The sndr bench takes one offset, from the MSB flip at trim code 16, and the linearity bench none, and both keep the noise estimate.

The logic has a self-checking Icarus testbench around the model (tb/sar_ctrl_tb.sv: back-to-back conversions with START at random phases, PD in every cycle of a conversion, every sequencer state forced, and every DOUT checked against the model), a reset test that fails on any unknown output (tb/sar_ctrl_reset_tb.sv), and a routed run through the stock OpenROAD flow with slack read at the slow and fast Liberty corners with a 5% derate (benches/flow.py).
