"""Figures of the top-plate hold: TOP's expected level from its charge, the lift's gain and its check.

Once refsw has released M1, TOP is an island: its charge stays unless something
leaks it away. A plate group i that moves by dV_i then moves TOP by
C_i dV_i / C_total, and the charge q that refsw's gate and well couple onto TOP
as they are boosted moves it by q / C_total. C_total is every capacitance on
TOP: the array's groups, its parasitic and the loads of refsw and the
comparator.
"""

import math

from .measure import CODES, MeasureError

# the lift may differ from the charge's account by this share of it
GAIN_TOLERANCE = 0.01
MSB = "b8"


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is missing or not a number: {value!r}")
    return float(value)


def _plate_steps(capacitance, before, after):
    """Each group's capacitance and step, checked; every group needs both levels."""
    if not capacitance:
        raise MeasureError("no plate capacitances")
    steps = {}
    for name, value in capacitance.items():
        if _finite(f"capacitance of {name}", value) <= 0:
            raise MeasureError(f"capacitance of {name} must be positive, got {value}")
        if name not in before or name not in after:
            raise MeasureError(f"no level of plate {name} at {'release' if name not in before else 'the hold'}")
        steps[name] = _finite(f"plate {name} after", after[name]) - _finite(f"plate {name} before", before[name])
    return steps


def total_capacitance(capacitance, parasitic, loads):
    """Every capacitance on TOP: the array's groups, its parasitic to VSS and the loads of other blocks."""
    total = sum(_finite(f"capacitance of {name}", value) for name, value in capacitance.items())
    total += _finite("parasitic", parasitic)
    for name, value in loads.items():
        if _finite(f"load {name}", value) < 0:
            raise MeasureError(f"load {name} is negative: {value}")
        total += value
    if not capacitance or total <= 0:
        raise MeasureError(f"no capacitance on TOP ({total} F)")
    return total


def expected_top(top_release, capacitance, total, plates_release, plates_then, injected):
    """TOP's level from the charge it held at M1's release, once the plates have moved."""
    _finite("total capacitance", total)
    if total <= 0:
        raise MeasureError(f"total capacitance must be positive, got {total}")
    steps = _plate_steps(capacitance, plates_release, plates_then)
    charge = sum(capacitance[name] * steps[name] for name in capacitance) + _finite("injected charge", injected)
    return _finite("TOP at release", top_release) + charge / total


def expected_gain(capacitance, total):
    """TOP's lift per half of a step of the msb plate: 2 C_b8 / C_total."""
    if MSB not in capacitance:
        raise MeasureError(f"no capacitance for {MSB}")
    _finite("total capacitance", total)
    if total <= 0:
        raise MeasureError(f"total capacitance must be positive, got {total}")
    return 2 * _finite(f"capacitance of {MSB}", capacitance[MSB]) / total


def lift_gain(top_release, top_held, capacitance, total, plates_release, plates_held, injected):
    """TOP's measured lift per half of the msb plate's step.

    The other plates' steps and the boost's injected charge are taken off
    the lift at their share of C_total, so only the msb plate is left.
    """
    _finite("total capacitance", total)
    if total <= 0:
        raise MeasureError(f"total capacitance must be positive, got {total}")
    steps = _plate_steps(capacitance, plates_release, plates_held)
    if MSB not in steps:
        raise MeasureError(f"no capacitance for {MSB}")
    if abs(steps[MSB]) <= 0:
        raise MeasureError(f"plate {MSB} did not move")
    others = sum(capacitance[name] * steps[name] for name in capacitance if name != MSB)
    others += _finite("injected charge", injected)
    lift = _finite("TOP held", top_held) - _finite("TOP at release", top_release) - others / total
    return lift / (steps[MSB] / 2)


def gain_error(gain, expected, tolerance=GAIN_TOLERANCE):
    """Share by which a measured gain is off its expected value, a MeasureError past the tolerance."""
    _finite("gain", gain)
    if _finite("expected gain", expected) <= 0:
        raise MeasureError(f"expected gain must be positive, got {expected}")
    error = gain / expected - 1
    if abs(error) > tolerance:
        raise MeasureError(f"the lift's gain {gain:.5f} is {error * 100:+.2f}% off the charge's "
                           f"{expected:.5f} (at most {tolerance * 100:g}%): TOP gained or lost charge "
                           "while it rose")
    return error


def error_lsb(top, expected, gain, vdd):
    """Distance of TOP from its expected level, referred to the input by the gain, in LSB of vdd / 256."""
    if _finite("vdd", vdd) <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    if _finite("gain", gain) <= 0:
        raise MeasureError(f"gain must be positive, got {gain}")
    return abs(_finite("TOP", top) - _finite("expected TOP", expected)) / gain / (vdd / CODES)


def least_margin(times, upper, lower, start, stop):
    """Least of upper minus lower over the samples from start to stop, with its time."""
    if not len(times) == len(upper) == len(lower):
        raise MeasureError(f"{len(times)} times against {len(upper)} and {len(lower)} values")
    _finite("start", start)
    _finite("stop", stop)
    if not start < stop:
        raise MeasureError(f"window from {start} to {stop} is empty")
    worst = None
    for time, high, low in zip(times, upper, lower):
        if start <= _finite("time", time) <= stop:
            margin = _finite("upper", high) - _finite("lower", low)
            if worst is None or margin < worst[1]:
                worst = (time, margin)
    if worst is None:
        raise MeasureError(f"no samples from {start} to {stop}")
    return worst
