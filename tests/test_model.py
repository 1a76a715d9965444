import math

import pytest

from leaps.cdac import GROUP_UNITS
from leaps.measure import MeasureError, ideal_levels
from leaps.model import Model, Parameters, comparator_offset, read_codes
from leaps.spice import SimulationError

VDD = 1.2
UNIT = 6.6e-15
PARASITIC = 300e-15


def ideal():
    return {name: units * UNIT for name, units in GROUP_UNITS.items()}


def test_offset_at_top_from_the_flip_level():
    capacitance = ideal()
    total = sum(capacitance.values()) + PARASITIC
    search = 256 * UNIT
    assert comparator_offset(capacitance, PARASITIC, VDD, 0.0) == pytest.approx(0, abs=1e-15)
    # a flip 4 mV high means the comparator needs top 4 mV lower, scaled by the array's share of top
    assert comparator_offset(capacitance, PARASITIC, VDD, 4e-3) == pytest.approx(4e-3 * search / total)
    assert comparator_offset(capacitance, PARASITIC, VDD, -4e-3) == pytest.approx(-4e-3 * search / total)


def test_offset_follows_the_msb_weight():
    # an msb one unit short flips at half a unit below vdd / 2 with no comparator offset
    capacitance = dict(ideal(), b8=127 * UNIT)
    level_shift = 127 / 255 * VDD - VDD / 2
    assert comparator_offset(capacitance, PARASITIC, VDD, level_shift) == pytest.approx(0, abs=1e-12)


def test_offset_needs_every_group():
    capacitance = ideal()
    del capacitance["t0"]
    with pytest.raises(MeasureError, match="t0"):
        comparator_offset(capacitance, PARASITIC, VDD, 0.0)


def test_ideal_model_gives_the_ideal_codes(tmp_path):
    parameters = Parameters(vdd=VDD, temperature=27.0, capacitance=ideal(), parasitic=PARASITIC,
                            offset=0.0, sigma=0.0, seed=1)
    levels = ideal_levels(VDD)
    codes = Model(tmp_path).convert(parameters, levels, 16, "levels")
    assert codes == [math.floor(256 * level / VDD) for level in levels]


def test_offset_shifts_the_codes(tmp_path):
    # two LSB of offset at top, referred through the array's share, moves each bin centre by two codes
    capacitance = ideal()
    share = 256 * UNIT / (sum(capacitance.values()) + PARASITIC)
    parameters = Parameters(vdd=VDD, temperature=27.0, capacitance=capacitance, parasitic=PARASITIC,
                            offset=2 * VDD / 256 * share, sigma=0.0, seed=1)
    levels = [(code + 0.5) * VDD / 256 for code in (40, 128, 200)]
    assert Model(tmp_path).convert(parameters, levels, 16, "shift") == [38, 126, 198]


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("12\n200\n")
    assert read_codes(path, 2) == [12, 200]


@pytest.mark.parametrize("text, count, message", [
    (None, 2, "no codes"),
    ("12\n200\n", 3, "2 codes for 3"),
    ("12\nx\n", 2, "not a code"),
    ("12\n256\n", 2, "out of range"),
])
def test_read_codes_refuses_a_short_or_garbled_record(tmp_path, text, count, message):
    path = tmp_path / "codes.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        read_codes(path, count)
