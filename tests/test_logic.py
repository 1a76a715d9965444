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
