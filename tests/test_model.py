import math

import pytest

from leaps.cdac import GROUP_UNITS
from leaps.frontend import TRIM_SAMPLED, search_path
from leaps.measure import MeasureError, ideal_levels
from leaps.model import (Model, Parameters, comparator_offset, fit_offsets, offset_at, read_codes,
                         transition_level)
from leaps.search import Flip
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
    assert comparator_offset(capacitance, PARASITIC, VDD, VDD / 2, 128, TRIM_SAMPLED) == pytest.approx(0, abs=1e-15)
    # a flip 4 mV high means the comparator needs top 4 mV lower, scaled by the array's share of top
    assert comparator_offset(capacitance, PARASITIC, VDD, VDD / 2 + 4e-3, 128, TRIM_SAMPLED) == pytest.approx(4e-3 * search / total)
    assert comparator_offset(capacitance, PARASITIC, VDD, VDD / 2 - 4e-3, 128, TRIM_SAMPLED) == pytest.approx(-4e-3 * search / total)


def test_offset_follows_the_msb_weight():
    # an msb one unit short flips at half a unit below vdd / 2 with no comparator offset
    capacitance = dict(ideal(), b8=127 * UNIT)
    assert comparator_offset(capacitance, PARASITIC, VDD, 127 / 255 * VDD, 128, TRIM_SAMPLED) == pytest.approx(0, abs=1e-12)


def test_offset_at_other_trial_and_trim_codes():
    capacitance = ideal()
    assert comparator_offset(capacitance, PARASITIC, VDD, 64 / 256 * VDD, 64, TRIM_SAMPLED) == pytest.approx(0, abs=1e-15)
    assert comparator_offset(capacitance, PARASITIC, VDD, 201 / 256 * VDD, 201, TRIM_SAMPLED) == pytest.approx(0, abs=1e-15)
    # trim code 23 adds the one-unit t1 plate to the sampled code 21, so the flip moves up one LSB
    assert comparator_offset(capacitance, PARASITIC, VDD, 129 / 256 * VDD, 128, 23) == pytest.approx(0, abs=1e-15)
    # the middle code 16 takes t2 and t0 off it, 2.5 units, so the flip moves down 2.5 LSB
    assert comparator_offset(capacitance, PARASITIC, VDD, 125.5 / 256 * VDD, 128, 16) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("code, trim", [(128, 16), (64, 11), (224, 20), (1, 0), (255, 31)])
def test_transition_level_inverts_the_offset(code, trim):
    capacitance = dict(ideal(), b7=63.5 * UNIT)
    level = transition_level(capacitance, PARASITIC, VDD, 3e-3, code, trim)
    assert comparator_offset(capacitance, PARASITIC, VDD, level, code, trim) == pytest.approx(3e-3)


def test_offset_is_linear_between_fitted_codes():
    offsets = {64: 1e-3, 192: 2e-3, 224: 4e-3}
    expected = {1: 1e-3, 64: 1e-3, 96: 1.25e-3, 127: 1.4921875e-3, 128: -5e-3, 160: 1.75e-3, 208: 3e-3,
                255: 4e-3}
    for code, offset in expected.items():
        assert offset_at(-5e-3, offsets, code) == pytest.approx(offset)
    # with no other code fitted, every trial takes the msb offset
    assert offset_at(-5e-3, {}, 37) == -5e-3


@pytest.mark.parametrize("msb_offset, offsets, message", [
    (math.nan, {}, "code 128 is not a number"),
    (None, {}, "code 128 is not a number"),
    (0.0, {128: 1e-3}, "takes the msb offset"),
    (0.0, {0: 1e-3}, "from 1 to 255"),
    (0.0, {256: 1e-3}, "from 1 to 255"),
    (0.0, {64.0: 1e-3}, "from 1 to 255"),
    (0.0, {64: math.nan}, "not a number"),
    (0.0, {64: "1e-3"}, "not a number"),
])
def test_offsets_refuse_a_missing_or_garbled_table(msb_offset, offsets, message):
    with pytest.raises(MeasureError, match=message):
        offset_at(msb_offset, offsets, 100)
    parameters = Parameters(vdd=VDD, temperature=27.0, capacitance=ideal(), parasitic=PARASITIC,
                            msb_offset=msb_offset, offsets=offsets, sigma=0.0)
    with pytest.raises(MeasureError, match=message):
        parameters.plusargs()


def test_fit_refuses_a_missing_or_garbled_flip():
    parameters = Parameters(vdd=VDD, temperature=27.0, capacitance=ideal(), parasitic=PARASITIC,
                            msb_offset=0.0, sigma=0.0)
    with pytest.raises(MeasureError, match="not a number"):
        parameters.fit({128: 0.6, 64: math.nan}, 16)
    with pytest.raises(MeasureError, match="from 1 to 255"):
        parameters.fit({128: 0.6, 0: 0.0}, 16)
    with pytest.raises(MeasureError, match="no flip at the msb"):
        parameters.fit({64: 0.3}, 16)


def test_search_path():
    assert search_path(128) == (128,)
    assert search_path(64) == (128, 64)
    assert search_path(224) == (128, 192, 224)
    assert search_path(96) == (128, 64, 96)
    assert search_path(1) == (128, 64, 32, 16, 8, 4, 2, 1)
    for code in (0, 256, 64.0):
        with pytest.raises(MeasureError, match="from 1 to 255"):
            search_path(code)


class FakeFrontEnd:
    """In-place flips of an ideal array whose comparator offset at top is a known function of the code."""

    def __init__(self, offset):
        self.offset = offset
        self.codes = []

    def flip(self, trim, guess, last, code):
        self.codes.append(code)
        level = transition_level(ideal(), PARASITIC, VDD, self.offset(code), code, trim)
        return Flip(level=level, width=0.1 * VDD / 256, figure=0.0, slope=1.0, probes=3)


def test_fit_takes_the_offset_at_each_code():
    def offset(code):
        return -4e-3 if code == 128 else 1e-3 + 2e-3 * code / 256

    front_end = FakeFrontEnd(offset)
    start = Parameters(vdd=VDD, temperature=27.0, capacitance=ideal(), parasitic=PARASITIC,
                       msb_offset=0.0, sigma=0.0)
    msb = front_end.flip(11, VDD / 2, None, 128)
    parameters, flips, last = fit_offsets(front_end, start, 11, msb, (64, 192))
    assert front_end.codes == [128, 64, 192]
    assert sorted(flips) == [64, 128, 192] and last is flips[192]
    assert parameters.msb_offset == pytest.approx(-4e-3)
    assert sorted(parameters.offsets) == [64, 192]
    for code in (64, 192):
        assert parameters.offsets[code] == pytest.approx(offset(code))
    # the offset is linear in the code, so a code between the fitted ones is predicted exactly
    assert parameters.transition(96, 11) == pytest.approx(front_end.flip(11, 0.0, None, 96).level)


def test_ideal_model_gives_the_ideal_codes(tmp_path):
    parameters = Parameters(vdd=VDD, temperature=27.0, capacitance=ideal(), parasitic=PARASITIC,
                            msb_offset=0.0, sigma=0.0, seed=1)
    levels = ideal_levels(VDD)
    codes = Model(tmp_path).convert(parameters, levels, TRIM_SAMPLED, "levels")
    assert codes == [math.floor(256 * level / VDD) for level in levels]


def test_offset_shifts_the_codes(tmp_path):
    # two LSB of offset at top, referred through the array's share, moves each bin centre by two codes
    capacitance = ideal()
    share = 256 * UNIT / (sum(capacitance.values()) + PARASITIC)
    parameters = Parameters(vdd=VDD, temperature=27.0, capacitance=capacitance, parasitic=PARASITIC,
                            msb_offset=2 * VDD / 256 * share, sigma=0.0, seed=1)
    levels = [(code + 0.5) * VDD / 256 for code in (40, 128, 200)]
    assert Model(tmp_path).convert(parameters, levels, TRIM_SAMPLED, "shift") == [38, 126, 198]


def test_model_transitions_match_the_offset_equation(tmp_path):
    # the model in Icarus and offset_at in Python must give the same transitions
    capacitance = dict(ideal(), b7=63.6 * UNIT)
    parameters = Parameters(vdd=VDD, temperature=27.0, capacitance=capacitance, parasitic=PARASITIC,
                            msb_offset=1e-3, offsets={32: 3e-3, 64: -1e-3, 224: 2e-3}, sigma=0.0,
                            sampling_noise=False)
    levels = []
    for code in (8, 42, 111, 128, 145, 214, 248):
        level = parameters.transition(code, 13)
        levels += [level - 0.01 * VDD / 256, level + 0.01 * VDD / 256]
    codes = Model(tmp_path).convert(parameters, levels, 13, "transitions")
    assert codes == [7, 8, 41, 42, 110, 111, 127, 128, 144, 145, 213, 214, 247, 248]


@pytest.mark.parametrize("change, message", [
    (lambda args: [arg for arg in args if not arg.startswith("+offset_code1=")], "offset_code1 missing"),
    (lambda args: [arg for arg in args if not arg.startswith("+offsets=")], "offsets missing"),
    (lambda args: [arg.replace("+offset_code1=192", "+offset_code1=32") for arg in args], "must rise"),
    (lambda args: [arg.replace("+offset_code1=192", "+offset_code1=128") for arg in args], "without 128"),
    (lambda args: [arg.replace("+offsets=2", "+offsets=-1") for arg in args], "not 0 to"),
    (lambda args: [arg for arg in args if not arg.startswith("+msb_offset=")], "msb_offset missing"),
    (lambda args: [arg.replace("+offset_code0=64", "+offset_code0=6x4") for arg in args], "not an integer"),
    (lambda args: [arg if not arg.startswith("+offset1=") else "+offset1=2e-3v" for arg in args],
     "not a number"),
])
def test_model_stops_on_missing_or_garbled_offsets(tmp_path, change, message):
    parameters = Parameters(vdd=VDD, temperature=27.0, capacitance=ideal(), parasitic=PARASITIC,
                            msb_offset=2e-3, offsets={64: 1e-3, 192: 2e-3}, sigma=0.0)
    arguments = parameters.plusargs()
    parameters.plusargs = lambda: change(arguments)
    with pytest.raises(SimulationError, match="the model stopped"):
        Model(tmp_path).convert(parameters, [0.6], 16, "garbled")
    assert message in (tmp_path / "garbled.log").read_text()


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
