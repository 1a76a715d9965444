import pytest

from leaps import hold
from leaps.measure import MeasureError

VDD = 1.2
LSB = VDD / 256
FF = 1e-15
# a round array: b8 half of 1600 fF, the rest at ground, and 100 fF of loads
CAPACITANCE = {"b8": 800 * FF, "b7": 400 * FF, "t4": 400 * FF}
TOTAL = 1700 * FF
RELEASE = {"b8": 0.0, "b7": 0.0, "t4": VDD}
HELD = {"b8": VDD, "b7": 0.0, "t4": VDD}


def test_total_adds_groups_parasitic_and_loads():
    total = hold.total_capacitance(CAPACITANCE, 50 * FF, {"refsw": 30 * FF, "comparator": 20 * FF})
    assert total == pytest.approx(TOTAL)
    with pytest.raises(MeasureError):
        hold.total_capacitance(CAPACITANCE, 50 * FF, {"refsw": -30 * FF})
    with pytest.raises(MeasureError):
        hold.total_capacitance(CAPACITANCE, float("nan"), {})


def test_expected_level_of_a_known_lift():
    # 800/1700 of 1.2 V, plus 17 fC of boost charge: 10 mV
    level = hold.expected_top(VDD, CAPACITANCE, TOTAL, RELEASE, HELD, 17 * FF)
    assert level == pytest.approx(VDD + VDD * 800 / 1700 + 0.010, abs=1e-9)
    # a plate that steps down takes TOP down with it
    down = dict(HELD, b7=-0.1)
    assert hold.expected_top(VDD, CAPACITANCE, TOTAL, RELEASE, down, 0.0) == pytest.approx(
        VDD + (VDD * 800 - 0.1 * 400) / 1700, abs=1e-9)


def test_gain_of_a_sound_lift():
    expected = hold.expected_gain(CAPACITANCE, TOTAL)
    assert expected == pytest.approx(1600 / 1700)
    held = hold.expected_top(VDD, CAPACITANCE, TOTAL, RELEASE, HELD, 17 * FF)
    gain = hold.lift_gain(VDD, held, CAPACITANCE, TOTAL, RELEASE, HELD, 17 * FF)
    assert gain == pytest.approx(expected, rel=1e-9)
    assert hold.gain_error(gain, expected) == pytest.approx(0, abs=1e-9)


def test_lost_charge_fails_the_gain_check():
    expected = hold.expected_gain(CAPACITANCE, TOTAL)
    held = hold.expected_top(VDD, CAPACITANCE, TOTAL, RELEASE, HELD, 0.0)
    # 96 mV lost while TOP rose
    gain = hold.lift_gain(VDD, held - 0.096, CAPACITANCE, TOTAL, RELEASE, HELD, 0.0)
    assert gain == pytest.approx(expected - 0.096 / (VDD / 2), rel=1e-9)
    with pytest.raises(MeasureError):
        hold.gain_error(gain, expected)
    # just inside and just outside 1%, either way
    assert hold.gain_error(expected * 1.009, expected) == pytest.approx(0.009)
    assert hold.gain_error(expected * 0.991, expected) == pytest.approx(-0.009)
    for factor in (1.011, 0.989):
        with pytest.raises(MeasureError):
            hold.gain_error(expected * factor, expected)


def test_factor_of_two_and_swapped_sign_fail():
    expected = hold.expected_gain(CAPACITANCE, TOTAL)
    held = hold.expected_top(VDD, CAPACITANCE, TOTAL, RELEASE, HELD, 0.0)
    for wrong in (2 * expected, expected / 2, -expected):
        with pytest.raises(MeasureError):
            hold.gain_error(wrong, expected)
    # TOP moving down by the lift, or a step taken the wrong way round
    fall = hold.lift_gain(VDD, 2 * VDD - held, CAPACITANCE, TOTAL, RELEASE, HELD, 0.0)
    swapped = hold.lift_gain(held, VDD, CAPACITANCE, TOTAL, HELD, RELEASE, 0.0)
    assert fall == pytest.approx(-expected)
    assert swapped == pytest.approx(expected)
    with pytest.raises(MeasureError):
        hold.gain_error(fall, expected)
    # C_total taken at half its size doubles the expected gain
    sound = hold.lift_gain(VDD, held, CAPACITANCE, TOTAL, RELEASE, HELD, 0.0)
    with pytest.raises(MeasureError):
        hold.gain_error(sound, hold.expected_gain(CAPACITANCE, TOTAL / 2))
    # the boost's charge counted with the wrong sign moves the gain by 2 x 17 fC
    wrong_sign = hold.lift_gain(VDD, held + 0.010, CAPACITANCE, TOTAL, RELEASE, HELD, -17 * FF)
    assert wrong_sign == pytest.approx(expected + 0.020 / (VDD / 2), rel=1e-6)


def test_error_in_lsb_referred_to_the_input():
    gain = 1600 / 1700
    assert hold.error_lsb(1.8 - 0.5 * LSB * gain, 1.8, gain, VDD) == pytest.approx(0.5)
    assert hold.error_lsb(1.8 + 0.5 * LSB * gain, 1.8, gain, VDD) == pytest.approx(0.5)
    assert hold.error_lsb(1.8 + 0.5 * LSB * gain, 1.8, gain, 2 * VDD) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        hold.error_lsb(1.8, 1.8, -gain, VDD)


def test_least_margin_in_both_orders():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    well = [1.2, 2.4, 2.3, 2.4, 1.2]
    top = [1.2, 1.8, 1.85, 1.7, 1.2]
    assert hold.least_margin(times, well, top, 1.0, 3.0) == pytest.approx((2.0, 0.45))
    # the same values in the other order keep the worst, at its own time
    assert hold.least_margin(times[::-1], well[::-1], top[::-1], 1.0, 3.0) == pytest.approx((2.0, 0.45))
    late = [2.4, 2.4, 2.4, 1.9, 2.4]
    assert hold.least_margin(times, late, top, 1.0, 3.0) == pytest.approx((3.0, 0.2))
    assert hold.least_margin(times[::-1], late[::-1], top[::-1], 1.0, 3.0) == pytest.approx((3.0, 0.2))
    # the window leaves out what lies before and after the hold
    assert hold.least_margin(times, well, top, 0.5, 3.5)[1] == pytest.approx(0.45)
    # a well under TOP is a negative margin, not its size
    assert hold.least_margin(times, top, well, 1.0, 3.0) == pytest.approx((3.0, -0.7))


def test_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        hold.expected_top(VDD, CAPACITANCE, TOTAL, {"b8": 0.0, "b7": 0.0}, HELD, 0.0)
    with pytest.raises(MeasureError):
        hold.expected_top(VDD, CAPACITANCE, TOTAL, RELEASE, dict(HELD, b7=float("nan")), 0.0)
    with pytest.raises(MeasureError):
        hold.expected_top(None, CAPACITANCE, TOTAL, RELEASE, HELD, 0.0)
    with pytest.raises(MeasureError):
        hold.lift_gain(VDD, "1.8", CAPACITANCE, TOTAL, RELEASE, HELD, 0.0)
    with pytest.raises(MeasureError):
        hold.lift_gain(VDD, 1.8, CAPACITANCE, TOTAL, RELEASE, RELEASE, 0.0)
    with pytest.raises(MeasureError):
        hold.expected_gain({"b7": 400 * FF}, TOTAL)
    with pytest.raises(MeasureError):
        hold.expected_gain(CAPACITANCE, 0.0)
    with pytest.raises(MeasureError):
        hold.gain_error(float("inf"), 0.9)
    with pytest.raises(MeasureError):
        hold.least_margin([0.0, 1.0], [2.0], [1.0, 1.0], 0.0, 1.0)
    with pytest.raises(MeasureError):
        hold.least_margin([0.0, 1.0], [2.0, 2.0], [1.0, 1.0], 2.0, 3.0)
    with pytest.raises(MeasureError):
        hold.least_margin([0.0, 1.0], [2.0, float("nan")], [1.0, 1.0], 0.0, 1.0)
