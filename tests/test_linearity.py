import math

import pytest

from leaps.linearity import dnl_inl, ramp_levels, worst
from leaps.measure import MeasureError

VDD = 1.2
LSB = VDD / 256


def quantise(levels, edges):
    """Codes of an ADC with transitions at edges (T1 to T255, in volts)."""
    codes = []
    for level in levels:
        code = 0
        while code < 255 and level >= edges[code]:
            code += 1
        codes.append(code)
    return codes


def ideal_edges():
    return [k * LSB for k in range(1, 256)]


def test_ideal_ramp_is_linear():
    first, step, levels = ramp_levels(VDD, 16)
    dnl, inl = dnl_inl(quantise(levels, ideal_edges()), first, step)
    assert len(dnl) == 254 and len(inl) == 255
    assert abs(worst(dnl)) < 1 / 16 + 1e-9
    assert abs(worst(inl)) < 1 / 16 + 1e-9


def test_missing_code_and_wide_code():
    edges = ideal_edges()
    # code 127 loses its bin to code 128
    edges[127] = edges[126]
    first, step, levels = ramp_levels(VDD, 32)
    dnl, inl = dnl_inl(quantise(levels, edges), first, step)
    assert dnl[126] == pytest.approx(-1, abs=0.05)
    assert dnl[127] == pytest.approx(1, abs=0.05)
    assert abs(worst(dnl)) == pytest.approx(1, abs=0.05)
    assert inl[127] == pytest.approx(-1, abs=0.05)


def test_late_transition_gives_positive_inl():
    edges = ideal_edges()
    edges[99] += 0.5 * LSB
    first, step, levels = ramp_levels(VDD, 32)
    dnl, inl = dnl_inl(quantise(levels, edges), first, step)
    assert inl[99] == pytest.approx(0.5, abs=0.05)
    assert dnl[98] == pytest.approx(0.5, abs=0.05)
    assert dnl[99] == pytest.approx(-0.5, abs=0.05)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == -0.7
    assert worst([-0.2, 0.7, -0.5]) == 0.7
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, math.nan])


def test_ramp_that_misses_an_end_code_fails():
    first, step, levels = ramp_levels(VDD, 8)
    codes = [max(code, 1) for code in quantise(levels, ideal_edges())]
    with pytest.raises(MeasureError, match="end codes"):
        dnl_inl(codes, first, step)


def test_garbled_codes_fail():
    first, step, _ = ramp_levels(VDD, 8)
    with pytest.raises(MeasureError):
        dnl_inl([], first, step)
    with pytest.raises(MeasureError):
        dnl_inl([0, 300, 255], first, step)
    with pytest.raises(MeasureError):
        dnl_inl([0, 12.5, 255], first, step)
    with pytest.raises(MeasureError):
        ramp_levels(VDD, 0)
