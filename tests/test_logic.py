import importlib.util
from pathlib import Path

import pytest

from leaps.logic import read_count
from leaps.spice import SimulationError

FINISHED = "sar_ctrl_tb finished"

LOG = """sweep: 1774 conversions checked, 1775 levels
conversions = 2037
checks = 239291
failures = 0
sar_ctrl_tb finished
tb/sar_ctrl_tb.sv:482: $finish called at 21905436191 (1ps)
"""


def test_counts_of_a_finished_run():
    assert read_count(LOG, "failures", FINISHED) == 0
    assert read_count(LOG, "conversions", FINISHED) == 2037
    assert read_count(LOG, "checks", FINISHED) == 239291


def test_failed_checks_are_counted():
    log = "FAIL done at 10.000 ns: got 1, expected 0, cycle -1\nfailures = 1\nsar_ctrl_tb finished\n"
    assert read_count(log, "failures", FINISHED) == 1


def test_missing_finished_line():
    log = LOG.replace(FINISHED + "\n", "")
    with pytest.raises(SimulationError, match="did not reach its end"):
        read_count(log, "failures", FINISHED)


@pytest.mark.parametrize("old, new, message", [
    ("failures = 0", "failures = 0x1f", "unparsed"),
    ("failures = 0\n", "", "0 lines"),
    ("failures = 0\n", "failures = 0\nfailures = 3\n", "2 lines"),
])
def test_garbled_missing_or_repeated_count(old, new, message):
    with pytest.raises(SimulationError, match=message):
        read_count(LOG.replace(old, new), "failures", FINISHED)


def test_count_after_the_finished_line():
    log = LOG.replace("failures = 0\n", "") + "failures = 0\n"
    with pytest.raises(SimulationError, match="not a count"):
        read_count(log, "failures", FINISHED)


RESET_FINISHED = "sar_ctrl_reset_tb finished"

RESET_LOG = """checks = 23940
unknown_outputs = 0
failures = 0
sar_ctrl_reset_tb finished
tb/sar_ctrl_reset_tb.sv:238: $finish called at 160834462 (1ps)
"""


def test_counts_of_the_reset_test():
    log = RESET_LOG.replace("unknown_outputs = 0", "unknown_outputs = 2").replace("failures = 0", "failures = 5")
    assert read_count(log, "unknown_outputs", RESET_FINISHED) == 2
    assert read_count(log, "failures", RESET_FINISHED) == 5
    assert read_count(log, "checks", RESET_FINISHED) == 23940


def test_reset_conversion_failures_are_counted():
    failed = ("FAIL mode 2, code 100, clk running: trials 128, dout 00000001, 1 done pulses; "
              "expected 1 trials, dout 0\n")
    log = failed + RESET_LOG.replace("failures = 0", "failures = 1")
    assert read_count(log, "failures", RESET_FINISHED) == 1


def test_reset_test_without_its_failures_line():
    with pytest.raises(SimulationError, match="0 lines"):
        read_count(RESET_LOG.replace("failures = 0\n", ""), "failures", RESET_FINISHED)


def test_reset_test_read_with_the_main_testbench_finished_line():
    with pytest.raises(SimulationError, match="did not reach its end"):
        read_count(RESET_LOG, "failures", FINISHED)


def flow_bench():
    """benches/flow.py as a module; the benches folder is no package."""
    path = Path(__file__).resolve().parents[1] / "benches" / "flow.py"
    spec = importlib.util.spec_from_file_location("flow_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


FLOORPLAN_LOG = """source /work/flow/pre_floorplan.tcl
leaps: 21 output buffers kept (dont_touch), 14 clock gates
Report metrics stage 2, floorplan final...
"""


def test_kit_cells_counted_at_the_floorplan():
    assert flow_bench().kept_cells(FLOORPLAN_LOG) == (21, 14)


@pytest.mark.parametrize("log", [
    FLOORPLAN_LOG.replace("14 clock gates", "fourteen clock gates"),
    FLOORPLAN_LOG.replace("leaps: 21 output buffers kept (dont_touch), 14 clock gates\n", ""),
    FLOORPLAN_LOG + "leaps: 21 output buffers kept (dont_touch), 13 clock gates\n",
])
def test_kit_cells_garbled_missing_or_repeated(log):
    bench = flow_bench()
    with pytest.raises(bench.FlowError, match="times, once expected"):
        bench.kept_cells(log)
