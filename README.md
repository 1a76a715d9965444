# LEAPS

LEAPS is an 8-bit, 100 kS/s charge-redistribution SAR ADC hard macro for always-on sensor chips on IHP SG13G2. It converts a rail-to-rail input against its own supply (1.1 to 1.3 V, -20 to 85 C), which is also the reference. The input is sampled on the bottom plates of a 256-unit cap_cmim array while a boosted sg13_hv pMOS switch holds the top plate (TOP) at VDD. A single-cycle charge pump lifts the switch's gate and n-well to about 2 VDD, so the switch stays off while TOP swings between 0.5 and 1.5 VDD during the search. A StrongARM comparator with an sg13_hv input pair decides TOP against VDD, a 5-bit capacitive trim on TOP cancels its in-place offset, and SystemVerilog logic on a switched supply runs the search. A power-down pin puts the macro to sleep with a defined wake-up.

```
                                                                   VDD (reference)
                                                                        |
 VIN --[bpswitch: 9 TG + 8 drivers + 5 trim]--B[8:0],T[4:0]--[cdac: 256 + trim]--TOP--[comparator]--DEC--+
          ^ TRACK, SAMPLE, D[7:0], TRIM[4:0]                      |       StrongARM, HV pair       |
          |                                      [refsw: HV pMOS + pump]           ^ CKC           |
          |                                               ^ SAMPLE                 |               |
          +-----------------[sar_ctrl: sg13g2 cells on VDDL]-----------------------+---------------+
 CLK, START ---------------------^      |  DOUT[7:0], DONE, READY
 PD --[pwrsw: HV header VDD->VDDL, VDDL decap, reset hold, HV clamps on every control and output]
```

## Results

Every figure comes from ngspice 45 with the kit's models, on the whole macro with cdac and refsw extracted from their drawn layouts (capacitance only) and the other blocks from their schematics with estimated wire loads. The logic runs as its sg13g2 cell netlist in the energy bench and as its RTL under d_cosim, with kit-cell output buffers on VDDL, in the other whole-macro benches, since the cell netlist stops ngspice at clock and supply edges (doc/failures/wake-stalls.rst). The figures are from the `.ci/run` named below the table. There is no model yet.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conversion: largest code error over eight levels, trimmed | at most 1 LSB | 0.0571 | 0.32 | 0.0571 |
| energy per conversion | at most 50 pJ | 27.39 | | |
| sleep_current | at most 300 nA (ff_hot) | 2.169 (stretch) | | 67.68 |
| wake_up: code error of the conversions after each PD release | at most 1 LSB | 0 | 0 | 0 |
| top_plate_leakage, at 1.1 V / 1.3 V | at most 0.25 LSB | | | 0.0299 / 0.0295 |
| device_stress: least margin to a rating, 1.3 V | at least 0 V (0.1 V aimed at) | 0.1217 | 0.1048 | 0.1219 |
| offset_trimmed: largest residual, 20 samples | at most 0.5 LSB | | 0.224 | 0.314 |
| offset untrimmed: mean, sigma (range), 20 samples | stretch | | 9.01 mV, 4.11 mV (-2.66 to 15.30) | 14.61 mV, 4.81 mV (3.04 to 21.14) |
| trim codes over the 20 samples (nominal sample) | stretch | (11) | 9 to 17 (12) | 8 to 15 (10) |
| trim_step: largest step between adjacent codes | at most 3 mV | 2.527 | 2.294 | 2.761 |
| cdac_weight (project row, extracted array) | at most 0.25 LSB | 0.0702 | 0.0664 | 0.0747 |

The drawn cells' own rows, from their configurations of kind analog (extracted) and from `signoff sim --schematic` on revision 334e901:

| Row | Limit | Corner | Schematic | Extracted |
|---|---|---|---|---|
| cdac_weight (cdac.toml) | at most 0.25 LSB | tt | 0 | 0.0702 |
| cdac_weight | | ss_cold | 0.0001 | 0.0664 |
| cdac_weight | | ff_hot | 0.0001 | 0.0747 |
| refsw_leakage (refsw.toml), TOP at 1.5 VDD for nine cycles, 1.1 V / 1.3 V | at most 0.25 LSB | ff_hot | 0.00295 / 0.00285 | 0.00294 / 0.00285 |
| top_plate_leakage on the whole macro (leaps.toml), 1.1 V / 1.3 V | at most 0.25 LSB | ff_hot | 0.0291 / 0.0287 | 0.0299 / 0.0295 |

The figures come from one `.ci/run` on a clean clone of revision 334e901 with an empty HOME: 14 minutes of wall time and 102 CPU-minutes on 8 cores (/usr/bin/time), ending SIGNOFF PASS for cdac and refsw and SIGNOFF OPEN for leaps, whose failing items all stand in signoff/pending. No run needed a retry. The crossing corners, run once outside CI by `make crossings` on the same revision, met every row that they ran (crossings/results.md). The stretch rows gate nothing. A blank cell is a corner at which the row is not judged.

## Area

| Block | Area | Source |
|---|---|---|
| cdac | 4,795 um2 | drawn (figure of the cdac configuration) |
| refsw | 6,119 um2 | drawn (figure of the refsw configuration) |
| sar_ctrl | about 3,200 um2 | estimated: 2,212 um2 of cell area in Yosys's report against the kit's typical Liberty, placed at 70% density |
| pwrsw | about 1,800 um2 | estimated |
| bpswitch | about 700 um2 | estimated |
| comparator | about 150 um2 | estimated |
| macro | about 0.02 mm2 | estimated: the blocks and 20% for routing between them |

The estimates of the schematic blocks are four times the gate area of each MOS device, and 1.5 times the drawn area of the VDDL decoupling device and of each resistor and MIM capacitor.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.1 to 1.3 V, also the conversion reference |
| VSS | ground | |
| VIN | analog in | 0 to VDD, tracked in cycles 0 and 1, sampled at rise 2, held until rise 2 + 20 ns |
| CLK | in | 1.2 MHz, 40 to 60% duty cycle |
| START | in | level; a conversion begins at the first rising CLK edge with START and READY high and no conversion running |
| PD | in | power-down and reset, active high, at least 1 us wide, high while VDD ramps up |
| TRIM[4:0] | in | offset trim code, static, 16 is the middle |
| DOUT[7:0] | out | last result, held until the next DONE |
| DONE | out | high for one cycle when DOUT changes |
| READY | out | high once the wake-up sequence has ended |

## Conversion sequence

One conversion takes twelve rising CLK edges, and START held high gives back-to-back conversions at 100 kS/s.

| Cycle | Edge | Action |
|---|---|---|
| 0, 1 | rise 0 | TRACK: the TGs connect VIN to the nine bottom-plate groups, trim plates at code 16, refsw holds TOP at VDD |
| 2 | rise 2 | SAMPLE: refsw turns M1 off within 6 to 14 ns and its pump lifts the gate and well; bpswitch opens the TGs 11 to 17 ns after SAMPLE, so the bottom plates float with the sample; the logic loads 1000_0000. About 250 ns after SAMPLE (240 to 270 ns over corners) the drivers turn on, with the trim plates at TRIM[4:0] |
| 3 | rise 3 | TRACK falls |
| 3 to 10 | fall | the comparator evaluates (CKC high in the low half of CLK) and an SR latch holds DEC |
| 4 to 11 | rise | the SAR register takes DEC and sets the next trial bit |
| 11 | rise 11 | DOUT and DONE; the bottom plates keep the final code; SAMPLE falls, refsw turns on at once and lets its well down 160 to 440 ns later |

Every counter state outside 0 to 11 returns to idle. PD high turns the VDDL header off, clamps every control and output low (the sleep state of every block) and resets the logic. After PD falls, reset is released 40 to 60 ns later and READY rises at the second rising CLK edge after that.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE file a block (cdac.spice is written by ip/gen_cdac.py), the top level leaps_adc.spice, and the d_cosim stand-in of the logic |
| rtl/ | sar_ctrl.sv and the Makefile that maps it onto sg13g2 cells with Yosys and compiles it for d_cosim |
| benches/ | the benches of the rows: plain decks and the command benches of signoff |
| leaps/ | the measurement code the benches share |
| signoff/ | leaps.limits.toml (locked copy), leaps.toml, cdac.toml and refsw.toml (the drawn cells alone), pending |
| doc/ | the design review record, one note a design failure, and cdac_layout.png and refsw_layout.png (rendered by `scripts/draw_layout.py --png doc`) |
| scripts/ | the layout script of cdac and refsw, the rule script, the cell mapping, the crossing runs and the comparator noise estimate |
| crossings/ | the crossing corners and their committed results (`make crossings`) |
| tests/ | tests of the measurement code, the search, the cell mapping, the stress bench, the layout and rule scripts, and the planted faults (tests/faults) |

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Icarus bridge (d_cosim), Icarus Verilog, Yosys with read_slang, GNU make, Python 3 with pytest, numpy and the klayout module, and `signoff`, the sign-off command of this workplace. Only `signoff`'s verdict SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make convert    # main job: trim search and the eight levels at tt on the whole macro
make test       # builds the logic and the array netlist, runs the tests
```

`make signoff` runs `signoff run signoff/leaps.toml`, every bench at every corner (about 14 minutes on 8 cores). `.ci/run` installs what is missing, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Open items

Everything not built yet and every figure not met stands in signoff/pending, which `.ci/run` prints: the real-number model and its agreement row, the SNDR stretch row, the logic bench, reset test and OpenROAD flow, the fault_sar_reset fault, the datasheet, and the cb_tenth fault, a listed miss (the well still boosts above TOP with Cb at a tenth, and leak gives 0.025 LSB).
