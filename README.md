# LEAPS

LEAPS is an 8-bit, 100 kS/s charge-redistribution SAR ADC hard macro for always-on sensor chips on IHP SG13G2. It converts a rail-to-rail input against its own supply (1.1 to 1.3 V, -20 to 85 C), which is also the reference. The input is sampled on the bottom plates of a 256-unit cap_cmim array while a boosted sg13_hv pMOS switch holds the top plate (TOP) at VDD. A single-cycle charge pump lifts the switch's gate and n-well to about 2 VDD, so the switch stays off while TOP swings between 0.5 and 1.5 VDD during the search. The events between the switch, its pump and the bottom-plate switches are self-timed by level senses, so no corner can reorder them. A StrongARM comparator with an sg13_hv input pair decides TOP against VDD, a fixed charge on TOP centres its in-place offset and a 5-bit capacitive trim on TOP cancels the rest, and SystemVerilog logic on a switched supply runs the search. A power-down pin puts the macro to sleep with a defined wake-up.

## Results

The datasheet (doc/datasheet.rst) is the reference for integration: pins, the conversion and power-down sequences and their timing, every row at every corner with its source, ratings, area and the main curves (doc/plots, drawn by `make plots` from named runs).

Every row of the specification is met at all four locked corners. The project row offset_centred is missed at ss_cold and stands in signoff/pending (below). The figures come from ngspice 45 with the kit's models on the whole macro, with cdac and refsw extracted from their drawn layouts (capacitance only) and the other blocks from their schematics with estimated wire loads, from the real-number model fed by the same corner's blocks, and from the logic's Icarus testbenches and its routed run through the OpenROAD flow. The logic runs as its sg13g2 cell netlist in the energy bench and as its RTL under d_cosim, with kit-cell output buffers on VDDL, in the other whole-macro benches, since the cell netlist stops ngspice at clock and supply edges (doc/failures/wake-stalls.rst).

| Row | Limit | tt | ss_cold | ff_hot | ss_bcs |
|---|---|---|---|---|---|
| conversion, eight levels after trim | at most 1 LSB | 0.0571 | 0.0571 | 0.1886 | 0.0571 |
| model_agreement | at most 1 LSB | 0 | 1 | 0 | 0 |
| energy per conversion | at most 50 pJ | 23.26 pJ | | | |
| sleep_current | at most 300 nA at ff_hot | 2.225 nA (reported) | | 67.73 nA | |
| wake_up | at most 1 LSB | 0 | 0 | 0 | 0 |
| top_plate_leakage, 1.1 and 1.3 V | at most 0.25 LSB | | | 0.0332, 0.0336 | |
| device_stress at 1.3 V | at least 0 V | 0.108 V | 0.086 V | 0.096 V | 0.086 V |
| offset_trimmed, 20 samples | at most 0.5 LSB | | 0.259 | 0.274 | |
| trim_step | at most 3 mV | 2.522 mV | 2.296 mV | 2.757 mV | 2.332 mV |
| sndr on the model, 20 samples (stretch) | at least 47 dB | 48.97 dB | | | |
| logic_bench, logic_reset | 0 | 0, 0 | | | |
| logic setup and hold slack, routed | at least 0 ns | 18.71 ns, 0.115 ns | | | |
| logic_route | 0 | 0 | | | |
| offset_centred (project row) | at most 0.5 LSB | 0.252 | 0.543 (missed) | 0.140 | 0.208 |
| cdac_weight (project row) | at most 0.25 LSB | 0.0632 | 0.0701 | 0.0830 | 0.0784 |
| model_dnl, model_inl (project rows) | at most 0.5 LSB | 0.094, 0.103 | 0.125, 0.120 | 0.141, 0.126 | 0.125, 0.135 |

The figures come from one `.ci/run` on a clean clone of revision 6e4691b with an empty HOME, which ended SIGNOFF PASS for cdac and refsw and SIGNOFF FAIL for leaps, on offset_centred alone, which now stands in signoff/pending. The `.ci/run` of revision 4ce27d7, which differs from it only in documents and signoff/pending, gave the same values.csv, ended SIGNOFF PASS for cdac and refsw and SIGNOFF OPEN for leaps (offset_centred and the cb_tenth listed miss), and took 29 minutes of wall time and 167 CPU-minutes on 8 cores (/usr/bin/time). No run of either needed a stall retry. The crossing corners (ss at 85 C and 1.1 V, ff at -20 C and 1.1 V, ff at 85 C and 1.1 V, ff with wcs passives) were run once outside CI by `make crossings` on revision 4ce27d7, with only document edits uncommitted (crossings/results.md says 4ce27d7-dirty). Every row that they ran was met, each block's short bench and convert and stress on the whole macro among them; the least stress margin there is 0.055 V at ss_hot_low and the worst offset_centred 0.43 LSB at ss_hot_low. The full-code linearity at 256 ramp steps a code and a 65,536-sample spectrum, both on the model, are in model/records.rst (`make model-records` on revision fda6be4, before the self-timed sequence).

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| msb_short, msb_short_model | MSB group one unit short in cdac | cdac_weight, and model_dnl on the model |
| cb_tenth_stress | refsw's Cb drawn at a tenth | device_stress: the gate shifter's fight takes the same charge from a tenth of the well's capacitance, so the well undershoots VDD when it is let down after a search and forward-biases M1's and M2's VDD-side junctions (0.55 V at tt and 1.3 V, 14 ns after SAMPLE falls) |
| cb_tenth | the same patch | missed by top_plate_leakage: the held well still stands above TOP at 1.5 VDD (0.29 V over it at ff_hot and 1.3 V, 0.026 LSB), so no charge leaves TOP. It stays in signoff/pending as a listed miss |
| shield_tie | shield tie removed in the cdac layout | LVS of cdac |
| comparator_int_detour | int_p routed the long way round in the comparator layout | comparator_offset |
| sar_reset | reset removed from one SAR register bit | logic_reset |

## Logic flow

benches/flow.py (bench flow, or `make flow` by hand into build/flow) takes rtl/sar_ctrl.sv through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 with flow/config.mk, then times the routed design at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one corner to an openroad session, with the flow's parasitics and flow/sar_ctrl.sdc. The flow reads the SystemVerilog with its slang front end, repairs at both corners (CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1 ns), keeps the RTL's 21 output buffers and its clock gate, and uses the track pitches, layer adjustment and clock-tree cluster size that suit the kit's cells. The SDC gives CLK 833.3 ns with a 5% derate early and late, port budgets from the registers' mean clock arrival, and a 20 ns bound with no hold check on the asynchronous rst_n. In the run named above, the worst setup slack was 18.71 ns (on rst_n's own bound, the tightest clocked paths having 82 ns), the worst hold slack 0.115 ns (START at the fast corner), and the router and the antenna check found no violation. One run takes about 80 CPU-seconds on 2 cores.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE file a block (cdac.spice is written by ip/gen_cdac.py), the top level leaps_adc.spice (leaps_core, with a supply port a block, and leaps_adc, which ties them to VDD), and the d_cosim stand-in of the logic |
| rtl/ | sar_ctrl.sv and the Makefile that maps it onto sg13g2 cells with Yosys and compiles it for d_cosim |
| model/ | the real-number model of the front end (leaps_frontend.sv), its conversion testbench, and records.rst, the full-code linearity and long spectrum of `make model-records` |
| tb/ | the logic's self-checking testbench around the model and its reset test, both for Icarus |
| flow/ | the OpenROAD flow configuration, SDC and hooks of sar_ctrl |
| benches/ | the benches of the rows: plain decks and the command benches of signoff |
| leaps/ | the measurement code the benches share (the stress, hold and switching figures among them), the model's runner and fit, and the noise estimate |
| signoff/ | leaps.limits.toml (locked copy), leaps.toml, cdac.toml, refsw.toml and comparator.toml (the drawn cells alone), pending |
| doc/ | the datasheet, the design review record, one note a design failure, the layout pictures (rendered by `python3 -m layout --png doc`) and the datasheet's curves in doc/plots (`make plots`) |
| layout/ | one drawing script a block and kit.py, the kit's layers, via stacks and device calls that they share (`make layout`) |
| scripts/ | the rule script, the cell mapping, the crossing runs, the model records, the plots, the comparator noise estimate and the array's switching-energy estimate |
| crossings/ | the crossing corners and their committed results (`make crossings`) |
| tests/ | tests of the measurement code, the array's switching estimate, the search, the cell mapping, the stress bench, the layout and rule scripts, the logic bench's reading, and the planted faults (tests/faults) |

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Icarus bridge (d_cosim), Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout, GNU make, Python 3 with pytest, numpy and the klayout module (matplotlib too for `make plots`), and `signoff`, the sign-off command of this workplace. Only `signoff`'s verdict SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make convert    # main job: trim search and the eight levels at tt, on the whole macro and on the model
make test       # builds the logic and the array netlist, runs the tests
```

`make signoff` runs `signoff run signoff/leaps.toml`, every bench at every corner (about 16 minutes on 8 cores). `make logic` and `make flow` run the logic's testbenches and its OpenROAD flow by hand, and `make crossings`, `make model-records` and `make plots` make the records committed in crossings/, model/ and doc/plots. `.ci/run` installs what is missing, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Open items

signoff/pending, which `.ci/run` prints, holds the cb_tenth fault, a listed miss against top_plate_leakage that device_stress catches, and the project row offset_centred, missed at ss_cold by 0.04 LSB after one recorded attempt (the fixed 2.5-unit centring charge).
