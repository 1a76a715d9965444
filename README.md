# LEAPS

LEAPS is an 8-bit, 100 kS/s charge-redistribution SAR ADC hard macro for always-on sensor chips on IHP SG13G2. It converts a rail-to-rail input against its own supply (1.1 to 1.3 V, -20 to 85 C), which is also the reference. The input is sampled on the bottom plates of a 256-unit cap_cmim array while a boosted sg13_hv pMOS switch holds the top plate (TOP) at VDD. A single-cycle charge pump lifts the switch's gate and n-well to about 2 VDD, so the switch stays off while TOP swings between 0.5 and 1.5 VDD during the search. The events between the switch, its pump and the bottom-plate switches are self-timed by level senses, so no corner can reorder them. A StrongARM comparator with an sg13_hv input pair decides TOP against VDD, a fixed charge on TOP centres its in-place offset and a 5-bit capacitive trim on TOP cancels the rest, and SystemVerilog logic on a switched supply runs the search. A power-down pin puts the macro to sleep with a defined wake-up. MODE pins and a small register file select, for each conversion, a full 8-bit search, a reduced resolution, a threshold, bins with arbitrary edges or a search that starts from the last code, each of which ends after its last decision.

## Results

The datasheet (doc/datasheet.rst) is the reference for integration: pins, the conversion and power-down sequences and their timing, every row at every corner with its source, ratings, area and the main curves (doc/plots, drawn by `make plots` from named runs).

Every row of the specification is met at all four locked corners, and so is every project row except the three energy ratios of the search modes, which stand in signoff/pending. The figures come from ngspice 45 with the kit's models on the whole macro, with all five analog blocks (cdac, refsw, comparator, bpswitch, pwrsw) extracted from their drawn layouts (capacitance only) and the wires between the blocks estimated, from the real-number model fed by the same corner's blocks, and from the logic's Icarus testbenches and its routed run through the OpenROAD flow. The logic runs as its RTL under d_cosim, with kit-cell output buffers on VDDL, in every whole-macro bench, since its cell netlist stops ngspice at clock and supply edges (doc/failures/wake-stalls.rst) and, with the search modes, would cost one to two CPU-hours a conversion. The energy bench adds the logic core's energy from OpenSTA with the switching activity of the synthesised netlist, a method checked once against the cell netlist in ngspice (`make energy-cells`). Each drawn block also has a configuration of its own, with DRC, LVS and one row on the extracted block alone.

| Row | Limit | tt | ss_cold | ff_hot | ss_bcs |
|---|---|---|---|---|---|
| conversion, eight levels after trim | at most 1 LSB | 0.0571 | 0.0571 | 0.1886 | 0.0571 |
| model_agreement | at most 1 LSB | 0 | 1 | 1 | 0 |
| energy per conversion, full search | at most 50 pJ | 41.68 pJ | | | |
| sleep_current | at most 300 nA at ff_hot | 1.789 nA (reported) | | 60.27 nA | |
| wake_up | at most 1 LSB | 0 | 0 | 0 | 0 |
| top_plate_leakage, 1.1 and 1.3 V | at most 0.25 LSB | | | 0.0358, 0.0362 | |
| device_stress at 1.3 V | at least 0 V | 0.068 V | 0.053 V | 0.050 V | 0.053 V |
| offset_trimmed, 20 samples | at most 0.5 LSB | | 0.259 | 0.284 | |
| trim_step | at most 3 mV | 2.521 mV | 2.295 mV | 2.756 mV | 2.332 mV |
| sndr on the model, 20 samples (stretch) | at least 47 dB | 49.05 dB | | | |
| logic_bench, logic_reset | 0 | 0, 0 | | | |
| logic setup and hold slack, routed | at least 0 ns | 16.947 ns, 0.085 ns | | | |
| logic_route | 0 | 0 | | | |
| mode_results, wrong results of the search modes (project row) | 0 | 0 | 0 | 0 | 0 |
| mode_stress, the modes' early ends and largest steps at 1.3 V (project row) | at least 0 V | 0.068 V | 0.053 V | 0.088 V | 0.053 V |
| energy_threshold, of the full search's energy (project row, pending) | at most 0.5 | 0.671 (best 0.585) | | | |
| energy_resolution4, 4 bits (project row, pending) | at most 0.5 | 0.670 (best 0.665) | | | |
| energy_last_unchanged (project row, pending) | at most 0.5 | 0.702 (best 0.691) | | | |
| offset_centred (project row) | at most 0.5 LSB | 0.036 | 0.420 | 0.443 | 0.033 |
| cdac_weight (project row) | at most 0.25 LSB | 0.0632 | 0.0701 | 0.0830 | 0.0784 |
| model_dnl, model_inl (project rows) | at most 0.5 LSB | 0.094, 0.103 | 0.125, 0.120 | 0.141, 0.126 | 0.125, 0.135 |
| refsw_leakage, refsw alone, 1.1 and 1.3 V (project row) | at most 0.25 LSB | | | 0.0028, 0.0027 | |
| comparator_offset, comparator alone (project row) | at most 0.1 LSB | 0.050 | 0.062 | 0.038 | 0.062 |
| track_settling, bpswitch with cdac (project row) | at most 0.1 LSB | 0.0136 | 0.0125 | 0.0150 | 0.0153 |
| pwrsw_wake, pwrsw with the logic as load (project row) | at most 150 ns | 70.9 ns | 87.5 ns | 57.6 ns | 76.4 ns |

The figures come from one `.ci/run` on a clean clone of revision 9132779 with an empty HOME, which ended SIGNOFF PASS for bpswitch, cdac, comparator, pwrsw and refsw and SIGNOFF OPEN for leaps (the cb_tenth listed miss and the three energy ratios, all in signoff/pending), with no stall retry. It took 33 minutes of wall time and 220 CPU-minutes on 8 cores (/usr/bin/time), over the 30 minutes and 200 CPU-minutes that the project keeps to (doc/design_review.rst, CPU table). The run of eedc6a9, whose logic did not yet hold the bin and step-out comparators still outside their modes, wrote the same values but for the energy rows (46.69 pJ for the full search), the flow's slack and pwrsw_wake, in 38 minutes and 239 CPU-minutes with other runs beside it. The search modes and the bpswitch change moved offset_centred at ff_hot (from 0.031 to 0.443 LSB) and model_agreement at ss_cold (from 0 to 1 LSB), both still within their limits. The nominal in-place offset at ff_hot moved by 2.4 mV, at the other corners by less than 0.1 mV, and the cause was not taken apart. The spread before trim and the trim codes over the 20 samples changed as well, because bpswitch's new device list reassigns the mismatch draws. The crossing corners (ss at 85 C and 1.1 V, ff at -20 C and 1.1 V, ff at 85 C and 1.1 V, ff with wcs passives) were last run by `make crossings` on revision 4ce27d7, with cdac and refsw drawn and the other blocks still schematics, and were not run again on the drawn core (crossings/results.md). The full-code linearity at 256 ramp steps a code and a 65,536-sample spectrum, both on the model, are in model/records.rst (`make model-records` on revision fda6be4, before the self-timed sequence).

## Area

| Block | Area | Source |
|---|---|---|
| cdac | 4,795 um2 | drawn |
| refsw | 6,411 um2 | drawn |
| pwrsw | 6,559 um2 | drawn |
| bpswitch | 2,835 um2 | drawn |
| comparator | 1,047 um2 | drawn |
| sar_ctrl | 44,108 um2 | the flow's core: 20,396 um2 of cells placed at 46% utilisation, in a die of 248 by 248 um |
| macro | about 0.08 mm2 | estimated: the blocks and 20% for the wiring between them |

The drawn areas are the cells' bounding boxes, as signoff reports them (CELL.area_um2) in the run named above, and the logic's is its routed core in the same run. The wiring between the blocks stays an estimate until the macro is assembled.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| msb_short, msb_short_model | MSB group one unit short in cdac | cdac_weight, and model_dnl on the model |
| cb_tenth_stress | refsw's Cb drawn at a tenth | mode_stress: the gate shifter's fight takes the same charge from a tenth of the well's capacitance, so the well undershoots VDD when it is let down after a search and forward-biases M1's and M2's VDD-side junctions. The stress_modes bench lets the well down after four short searches, and its margin fell to -0.255 V at tt (0.55 V of forward bias was seen on device_stress's longer decks) |
| cb_tenth | the same patch | missed by top_plate_leakage: the held well still stands above TOP at 1.5 VDD (0.29 V over it at ff_hot and 1.3 V, 0.026 LSB), so no charge leaves TOP. It stays in signoff/pending as a listed miss |
| shield_tie | shield tie removed in the cdac layout | LVS of cdac |
| comparator_int_detour | int_p routed the long way round in the comparator layout | comparator_offset |
| sar_reset | reset removed from one bit of the trial code register | logic_reset |
| threshold_first | a threshold conversion tries the threshold first and ends after that one decision | logic_bench: the trial sequence, the trials' distance from VIN and TOP's range |

## Logic flow

benches/flow.py (bench flow, or `make flow` by hand into build/flow) takes rtl/sar_ctrl.sv through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 with flow/config.mk, then times the routed design at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one corner to an openroad session, with the flow's parasitics and flow/sar_ctrl.sdc. The flow reads the SystemVerilog with its slang front end and synthesises for area, places at 45% core utilisation with a site of padding beside each cell, repairs at both corners (CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1 ns), keeps the RTL's 21 output buffers and its 14 clock gates (their count after synthesis is checked against the routed design), and frees CKC's output buffer while the clock tree is built, which otherwise stops with an error. The SDC gives CLK 833.3 ns with a 5% derate early and late, port budgets from the registers' mean clock arrival for START, MODE and the register file's write port, and a 20 ns bound with no hold check on the asynchronous rst_n. In the run named above, the worst setup slack was 16.947 ns (slow corner), the worst hold slack 0.085 ns (fast corner), every clock gate's enable check was met, and the router and the antenna check found no violation. One run takes about 300 CPU-seconds on 2 cores.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE file a block (cdac.spice is written by ip/gen_cdac.py), the top level leaps_adc.spice (leaps_core, with a supply port a block, and leaps_adc, which ties them to VDD), and the d_cosim stand-in of the logic |
| rtl/ | sar_ctrl.sv and the Makefile that maps it onto sg13g2 cells with Yosys and compiles it for d_cosim |
| model/ | the real-number model of the front end (leaps_frontend.sv), its conversion testbench, and records.rst, the full-code linearity and long spectrum of `make model-records` |
| tb/ | the logic's self-checking testbench around the model and its reset test, both for Icarus |
| flow/ | the OpenROAD flow configuration, SDC and hooks of sar_ctrl |
| benches/ | the benches of the rows: plain decks and the command benches of signoff |
| leaps/ | the measurement code the benches share (the stress, hold and switching figures among them), the search modes on an ideal comparator (modes.py, the reference of the logic's sequences), the energy bench's windows and power analysis, the model's runner and fit, and the noise estimate |
| signoff/ | leaps.limits.toml (locked copy), leaps.toml, and cdac.toml, refsw.toml, comparator.toml, bpswitch.toml and pwrsw.toml (each drawn block alone), pending |
| doc/ | the datasheet, the design review record, one note a design failure, the layout pictures (rendered by `python3 -m layout --png doc`) and the datasheet's curves in doc/plots (`make plots`) |
| layout/ | one drawing script a block and kit.py, the kit's layers, via stacks and device calls that they share (`make layout`) |
| scripts/ | the rule script, the cell mapping, the crossing runs, the model records, the plots, the comparator noise estimate and the array's switching-energy estimate |
| crossings/ | the crossing corners and their committed results (`make crossings`) |
| tests/ | tests of the measurement code, the array's switching estimate, the search and the search modes, the energy bench's windows and power reading, the cell mapping, the stress bench, the layout and rule scripts, the logic bench's reading, and the planted faults (tests/faults) |

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Icarus bridge (d_cosim), Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout, GNU make, Python 3 with pytest, numpy and the klayout module (matplotlib too for `make plots`), and `signoff`, the sign-off command of this workplace. Only `signoff`'s verdict SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make convert    # main job: trim search and the eight levels at tt, on the whole macro and on the model
make test       # builds the logic and the array netlist, runs the tests
```

`make signoff` runs `signoff run signoff/leaps.toml`, every bench at every corner and the planted faults (30 minutes on 8 cores in the run of 9132779). `make logic` and `make flow` run the logic's testbenches and its OpenROAD flow by hand, `make energy-cells` runs one full conversion with the logic as its cell netlist (one to two CPU-hours, outside CI), and `make crossings`, `make model-records` and `make plots` make the records committed in crossings/, model/ and doc/plots. `.ci/run` installs what is missing, runs `make test`, runs `signoff run` on every configuration in signoff/ (the blocks' own at low priority beside leaps, with their logs printed after it) and prints signoff/pending.

## Open items

signoff/pending, which `.ci/run` prints, holds the cb_tenth fault, a listed miss against top_plate_leakage that mode_stress catches, and the three energy ratio rows of the search modes. A threshold, a 4-bit conversion and a search from the last code with the input unchanged cost 0.67 to 0.70 of the full search, against a limit of half, after three recorded attempts. Every conversion carries a fixed part (track, sample, the pump, the DONE cycle and the logic's four cycles outside the search), and a 4-bit conversion makes the full search's costliest decisions, so the 4-bit row cannot be met with this sequence.

The whole `.ci/run` now takes 33 minutes and 220 CPU-minutes, over the project's 30 minutes and 200 CPU-minutes, and on a 2-core CI machine it would need at least 110 of CI's 120 minutes. The modes bench at four corners (714 to 766 CPU-s a corner, about 49 CPU-minutes), the larger logic as pwrsw_wake's load (about 16, with KLU) and the stress_modes bench with its fault reruns (about 10) account for the rise, against about 12 that the energy bench's new method saved.

The logic's supply (VDDL) was sized for 30 flip-flops. With the search modes a clock edge draws more charge: a stepped load on pwrsw's header gave a dip of 9 to 14% against the 5% design limit for the first-cut logic, the clock gating has since cut the charge of a decision edge, and no bench clocks the cell netlist on VDDL to measure it. The energy row takes the logic core from OpenSTA, checked once against the cell netlist in ngspice on an earlier netlist. The macro is not yet assembled: its blocks are drawn one a file, and the wires between them are estimated in ip/leaps_adc.spice.
