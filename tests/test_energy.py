import math

import pytest

from leaps import energy, modes
from leaps.energy import Clock
from leaps.measure import MeasureError

PERIOD = 1 / 1.2e6
CLOCK = Clock(400e-9, PERIOD)
CONFIG = modes.Config(resolution=4, threshold=64, edges=[64, 96, 192])


def run_of_two():
    return energy.schedule([("full", modes.FULL, 150), ("last", modes.LAST, 150)], CONFIG, 6)


# schedule and windows

def test_schedule_chains_launches_and_last_code():
    full, last = run_of_two()
    assert (full.launch, full.done, full.end) == (6, 17, 18)
    assert full.decisions == [1, 0, 0, 1, 0, 1, 1, 0]
    # the full search leaves 150 as the last code, so the second takes three decisions
    assert last.search.trials == [128, 150, 151]
    assert (last.launch, last.done, last.end) == (18, 24, 25)


def test_windows_run_from_launch_to_launch_less_the_lead():
    bounds = energy.windows(run_of_two(), CLOCK)
    assert bounds[0] == pytest.approx((400e-9 + 6 * PERIOD - 10e-9, 400e-9 + 18 * PERIOD - 10e-9))
    assert bounds[1] == pytest.approx((400e-9 + 18 * PERIOD - 10e-9, 400e-9 + 25 * PERIOD - 10e-9))
    assert bounds[0][1] == bounds[1][0]


def test_input_changes_hold_mode_until_it_is_taken():
    conversions = run_of_two()
    changes = energy.input_changes(conversions, CONFIG, CLOCK, 2)
    assert changes["start"] == [(CLOCK.middle(5), 1)]
    assert [value for _, value in changes["cfg_addr"]] == [0, 1, 2, 3]
    assert [value for _, value in changes["cfg_data"]] == [0x34, 64, 96, 192]
    assert changes["cfg_we"] == [(CLOCK.middle(1), 1), (CLOCK.middle(5), 0)]
    # the second mode is set after the first is taken at rise 7 and before rise 19
    (_, first), (time, second) = changes["mode"]
    assert (first, second) == (modes.FULL, modes.LAST)
    assert CLOCK.rise(7) < time < CLOCK.rise(19)
    # decisions follow the falls of cycles 3 to 10 of the first conversion
    times = [time for time, _ in changes["dec"]]
    assert times[0] == pytest.approx(CLOCK.middle(9) + energy.DEC_DELAY)
    assert [value for _, value in changes["dec"]] == [1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0]
    assert times == sorted(times)


def test_input_changes_refuse_writes_into_the_launch():
    with pytest.raises(MeasureError):
        energy.input_changes(run_of_two(), CONFIG, CLOCK, 4)


def test_probes_pin_the_edges_and_the_result():
    checks = {probe.name: probe for probe in energy.probes(run_of_two(), CLOCK)}
    assert checks["track_before_0"].time == pytest.approx(CLOCK.middle(5))
    assert checks["track_after_0"].time == pytest.approx(CLOCK.middle(6))
    assert checks["done_after_0"].time == pytest.approx(CLOCK.middle(17))
    assert checks["done_cleared_0"].time == pytest.approx(CLOCK.middle(18))
    code = sum(checks[f"dout{bit}_0"].value << bit for bit in range(8))
    assert code == 150
    decisions = energy.decision_probes(run_of_two(), CLOCK)
    assert [probe.value for probe in decisions[:8]] == [1, 0, 0, 1, 0, 1, 1, 0]
    assert decisions[0].time == pytest.approx(CLOCK.rise(10) - 20e-9)


def test_misses_name_a_wrong_or_missing_level():
    checks = energy.probes(run_of_two(), CLOCK)
    levels = {probe.name: probe.value for probe in checks}
    assert energy.misses(checks, levels) == []
    levels["done_after_1"] = 0
    levels["track_after_0"] = None
    del levels["dout0_1"]
    found = energy.misses(checks, levels)
    assert len(found) == 3
    assert any(line.startswith("done_after_1") for line in found)
    assert any("not measured" in line for line in found)


# charge to energy

def test_window_energies_from_charges():
    # 10 pC at 1.2 V is 12 pJ; the pin's charge is negative
    charges = {"pin": -10e-12, "reference": 1e-12, "switch": 5e-12, "comparator": 2e-12, "power": 2.1e-12}
    found = energy.window_energies(charges, 1.2)
    assert found["pin"] == pytest.approx(12.0)
    assert found["switch"] == pytest.approx(6.0)
    assert found["power"] == pytest.approx(2.52)


def test_window_energies_refuse_a_split_off_its_total():
    charges = {"pin": -10e-12, "reference": 1e-12, "switch": 5e-12, "comparator": 2e-12, "power": 2.3e-12}
    with pytest.raises(MeasureError):
        energy.window_energies(charges, 1.2)
    # a pin charge of the wrong sign
    with pytest.raises(MeasureError):
        energy.window_energies({**charges, "pin": 10.3e-12}, 1.2)
    with pytest.raises(MeasureError):
        energy.window_energies({key: value for key, value in charges.items() if key != "comparator"}, 1.2)
    with pytest.raises(MeasureError):
        energy.window_energies({**charges, "switch": math.nan}, 1.2)


# value change dumps

DUMP = """$date today $end
$timescale 1ps $end
$scope module energy_tb $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 3 " mode [2:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
#0
$dumpvars
0!
b0 "
$end
#100
1!
#150
b10 "
#200
0!
#300
1!
#400
0!
"""


def test_vcd_tick():
    assert energy.vcd_tick(DUMP) == pytest.approx(1e-12)
    assert energy.vcd_tick(DUMP.replace("1ps", "10 ns")) == pytest.approx(1e-8)
    with pytest.raises(MeasureError):
        energy.vcd_tick(DUMP.replace("$timescale 1ps $end", ""))


def body_lines(piece):
    return piece.split("$enddefinitions $end", 1)[1].split("\n")[1:-1]


def test_split_vcd_starts_each_window_with_its_values():
    first, second = energy.split_vcd(DUMP, [(50, 250), (250, 400)])
    # the values at the start, then the changes inside, then the window's end
    assert body_lines(first) == ["#50", "$dumpvars", "0!", 'b0 "', "$end",
                                 "#100", "1!", "#150", 'b10 "', "#200", "0!", "#250"]
    assert body_lines(second) == ["#250", "$dumpvars", "0!", 'b10 "', "$end", "#300", "1!", "#400", "0!"]
    assert "$var wire 1 ! clk $end" in first


def test_split_vcd_counts_a_change_at_a_bound_once():
    first, second = energy.split_vcd(DUMP, [(0, 200), (200, 400)])
    assert body_lines(first)[-2:] == ["#200", "0!"]
    assert body_lines(second)[:5] == ["#200", "$dumpvars", "0!", 'b10 "', "$end"]
    assert body_lines(second).count("#200") == 1


def test_split_vcd_refuses_garbage():
    with pytest.raises(MeasureError):
        energy.split_vcd(DUMP, [(100, 500)])
    with pytest.raises(MeasureError):
        energy.split_vcd(DUMP, [(200, 100)])
    with pytest.raises(MeasureError):
        energy.split_vcd(DUMP.replace("#300", "#30x"), [(0, 200)])
    with pytest.raises(MeasureError):
        energy.split_vcd(DUMP.replace("#300\n1!", "#300\n1?"), [(0, 200)])
    with pytest.raises(MeasureError):
        energy.split_vcd(DUMP.replace("$enddefinitions", "$definitions"), [(0, 200)])
    with pytest.raises(MeasureError):
        energy.split_vcd(DUMP.replace("#300", "#120"), [(0, 200)])


# gate-level testbench

def test_testbench_replays_the_inputs_in_order():
    checks = [energy.Probe("done_after_0", "done", 900e-9, 1), energy.Probe("dout3_0", "dout3", 900e-9, 0)]
    text = energy.testbench({"start": [(500e-9, 1)], "mode": [(0.0, 4)]}, CLOCK, 2, 300e-9, checks, 1.7e-6)
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("#")]
    ticks, total = [], 0
    for line in lines:
        delay, statement = line[1:].split(" ", 1)
        total += int(delay)
        ticks.append((total, statement))
    assert (0, "mode = 3'd4;") in ticks
    assert (300000, "rst_n = 1'b1;") in ticks
    assert (400000, "clk = 1'b1;") in ticks
    assert (500000, "start = 1'd1;") in ticks
    assert (900000, '$display("dout3_0 = %b", dout[3]);') in ticks
    assert ticks[-1] == (1700000, "$finish;")
    with pytest.raises(MeasureError):
        energy.testbench({}, CLOCK, 2, 300e-9, checks, 1.5e-6)
    with pytest.raises(MeasureError):
        energy.testbench({"mode": [(0.0, 8)]}, CLOCK, 2, 300e-9, [], 1e-6)
    with pytest.raises(MeasureError):
        energy.testbench({"trim": [(0.0, 1)]}, CLOCK, 2, 300e-9, [], 1e-6)


def test_read_levels():
    checks = [energy.Probe("a", "done", 0, 1), energy.Probe("b", "done", 0, 0)]
    assert energy.read_levels("VCD info\na = 1\nb = x\n", checks) == {"a": 1, "b": None}
    with pytest.raises(MeasureError):
        energy.read_levels("a = 1\na = 0\n", checks)
    with pytest.raises(MeasureError):
        energy.read_levels("a = high\n", checks)


# liberty

LIBRARY = """library (kit) {
  cell (flop) {
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("0.01"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.02"); }
      }
    }
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("0.03"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power (scalar) { values ("0.04"); }
      }
    }
  }
}
"""


def test_exclusive_defaults_confine_the_unconditional_group():
    text, changed = energy.exclusive_defaults(LIBRARY)
    assert changed == 1
    assert text.count('when : "!(((D * Q)))";') == 1
    # the new condition sits in the group that had none, ahead of its table
    assert text.index('when : "!(((D * Q)))"') < text.index('values ("0.02")')
    assert text.index('when : "!(((D * Q)))"') > text.index('values ("0.01")')
    # output groups, one a related pin, are left alone
    assert text.split("pin (Q)")[1] == LIBRARY.split("pin (Q)")[1]


def test_exclusive_defaults_refuse_two_unconditional_groups():
    doubled = LIBRARY.replace('internal_power () {\n        rise_power (scalar) { values ("0.02"); }\n      }',
                              'internal_power () {\n        rise_power (scalar) { values ("0.02"); }\n      }\n'
                              '      internal_power () {\n        rise_power (scalar) { values ("0.05"); }\n      }')
    with pytest.raises(MeasureError):
        energy.exclusive_defaults(doubled)
    with pytest.raises(MeasureError):
        energy.exclusive_defaults(LIBRARY[:LIBRARY.index('values ("0.02")')])


# power reports

DESIGN = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.466820e-06 7.397956e-08 7.469757e-08 2.615497e-06  62.4%
Combinational        3.984000e-07 4.888037e-07 9.478923e-08 9.819929e-07  23.4%
Clock                2.596068e-07 3.326352e-07 4.216481e-09 5.964585e-07  14.2%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                3.124826e-06 8.954184e-07 1.737033e-07 4.193948e-06 100.0%
                            74.5%        21.4%         4.1%"""

BUFFERS = """     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 1.534168e-08 0.000000e+00 1.885506e-10 1.553023e-08 output_buffer\\[1\\]
 1.890952e-09 0.000000e+00 1.955563e-10 2.086508e-09 output_buffer\\[0\\]"""


def test_design_power():
    total = energy.design_power(DESIGN)
    assert total["total"] == pytest.approx(4.193948e-06)
    assert total["leakage"] == pytest.approx(1.737033e-07)
    with pytest.raises(MeasureError):
        energy.design_power(DESIGN.replace("Pad ", "Pads"))
    with pytest.raises(MeasureError):
        energy.design_power(DESIGN.replace("4.193948e-06", "8.387896e-06"))
    with pytest.raises(MeasureError):
        energy.design_power(DESIGN.replace("2.615497e-06", "-2.615497e-06"))
    with pytest.raises(MeasureError):
        energy.design_power("")


def test_instance_power():
    rows = energy.instance_power(BUFFERS)
    assert set(rows) == {"output_buffer[0]", "output_buffer[1]"}
    assert rows["output_buffer[1]"]["total"] == pytest.approx(1.553023e-08)
    with pytest.raises(MeasureError):
        energy.instance_power(BUFFERS + "\n" + BUFFERS.splitlines()[-1])
    with pytest.raises(MeasureError):
        energy.instance_power("")


def test_unannotated_count():
    assert energy.unannotated_count("vcd          3457\nunannotated     0\nUnannotated pins:\n") == 0
    assert energy.unannotated_count("unannotated     2\nUnannotated pins:\n _1_/A\n _2_/B\n") == 2
    with pytest.raises(MeasureError):
        energy.unannotated_count("unannotated     2\nUnannotated pins:\n _1_/A\n")
    with pytest.raises(MeasureError):
        energy.unannotated_count("vcd          3457\n")


def power_log(windows=2, unannotated=0, warning=""):
    lines = ["== outputs 2", "output_buffer[1] sg13g2_buf_2", "output_buffer[0] sg13g2_buf_2"]
    for index in range(windows):
        lines += [f"== read {index}", "Annotated 3457 pin activities.", warning,
                  f"== annotation {index}", f"unannotated     {unannotated}", "Unannotated pins:"]
        lines += [f" _{pin}_/A" for pin in range(unannotated)]
        lines += [f"== design {index}", DESIGN, f"== buffers {index}", BUFFERS]
    lines.append("== end")
    return "\n".join(lines) + "\n"


def test_core_energies_leave_out_the_buffers():
    bounds = [(0.0, 10e-6), (10e-6, 15e-6)]
    core = 4.193948e-06 - 1.553023e-08 - 2.086508e-09
    assert energy.core_energies(power_log(), bounds) == pytest.approx([core * 10e-6 * 1e12, core * 5e-6 * 1e12])
    clock = "Warning 1453: clock clk pin search_gate/GCLK has no vcd transitions."
    assert len(energy.core_energies(power_log(warning=clock), bounds)) == 2


def test_core_energies_refuse_a_report_that_went_wrong():
    bounds = [(0.0, 10e-6), (10e-6, 15e-6)]
    with pytest.raises(MeasureError):
        energy.core_energies(power_log(unannotated=1), bounds)
    with pytest.raises(MeasureError):
        energy.core_energies(power_log(windows=1), bounds)
    with pytest.raises(MeasureError):
        energy.core_energies(power_log(warning="Warning: window_0.vcd line 3, unknown variable"), bounds)
    with pytest.raises(MeasureError):
        energy.core_energies(power_log().replace("Annotated 3457", "Annotated 0"), bounds)
    with pytest.raises(MeasureError):
        energy.core_energies(power_log().replace("== end\n", ""), bounds)
    with pytest.raises(MeasureError):
        energy.core_energies(power_log().replace("output_buffer[0] sg13g2_buf_2", "output_buffer[0] sg13g2_inv_1"),
                             bounds)
