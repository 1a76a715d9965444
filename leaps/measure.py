"""Figures of the LEAPS benches, computed from simulated values."""

import math

BITS = 8
CODES = 1 << BITS


class MeasureError(ValueError):
    """A figure can't be computed from what the simulation gave."""


def _finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is missing or not a number: {value!r}")
    return value


def ideal_levels(vdd, count=8, low=0.03, high=0.97):
    """Bench input levels, evenly spaced from low to high as shares of vdd."""
    step = (high - low) / (count - 1)
    return [(low + step * k) * vdd for k in range(count)]


def code_error_lsb(vin, vdd, code):
    """Distance in LSB from vin to the bin of the code it gave, 0 inside the bin.

    Transitions fall at whole LSBs, so code k covers k to k + 1 LSB of vdd / 256.
    """
    _finite("vin", vin)
    _finite("vdd", vdd)
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise MeasureError(f"code must be an integer from 0 to {CODES - 1}, got {code!r}")
    position = vin / vdd * CODES
    if position < code:
        return code - position
    if position > code + 1:
        return position - (code + 1)
    return 0.0


def worst_code_error_lsb(levels, vdd, codes):
    """Largest code error over paired levels and codes."""
    if len(levels) != len(codes) or not levels:
        raise MeasureError(f"{len(levels)} levels against {len(codes)} codes")
    return max(code_error_lsb(vin, vdd, code) for vin, code in zip(levels, codes))


def bits_to_code(bits):
    """Code from logic levels, msb first, each already 0 or 1."""
    if len(bits) != BITS:
        raise MeasureError(f"expected {BITS} bits, got {len(bits)}")
    code = 0
    for bit in bits:
        if bit not in (0, 1):
            raise MeasureError(f"bit is not 0 or 1: {bit!r}")
        code = code * 2 + bit
    return code


def logic_level(voltage, vdd, margin=0.2):
    """0 or 1 for a voltage within margin * vdd of a rail, else an error."""
    _finite("voltage", voltage)
    if voltage <= margin * vdd:
        return 0
    if voltage >= (1 - margin) * vdd:
        return 1
    raise MeasureError(f"{voltage:.3f} V is no logic level on a {vdd} V supply")


def integrate(times, values, start, stop):
    """Trapezoidal integral of a sampled waveform from start to stop."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform needs at least two samples with one value each")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside {times[0]} to {times[-1]}")

    def value_at(t):
        for k in range(1, len(times)):
            if times[k] >= t:
                t0, t1 = times[k - 1], times[k]
                if t1 == t0:
                    return values[k]
                return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)
        return values[-1]

    points = [(start, value_at(start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(stop)))
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total


def energy_pj(times, supply_current, vdd, start, stop):
    """Energy drawn from a supply of vdd, in pJ, over the window."""
    return integrate(times, supply_current, start, stop) * vdd * 1e12


def average_current_na(times, supply_current, start, stop):
    """Average supply current in nA over the window."""
    return integrate(times, supply_current, start, stop) / (stop - start) * 1e9


def nearest_to_zero(values):
    """The entry of smallest magnitude, as (index, value)."""
    if not values:
        raise MeasureError("no values to choose from")
    best = min(range(len(values)), key=lambda k: abs(_finite("value", values[k])))
    return best, values[best]


def first_rise(times, values, threshold, after):
    """Time of the first sample at or above threshold, after a rise from below."""
    for k in range(1, len(times)):
        if times[k] > after and values[k - 1] < threshold <= values[k]:
            return times[k]
    raise MeasureError(f"no rise through {threshold:.3f} V after {after * 1e6:.3f} us")


def held_peak(times, values, threshold, after, margin):
    """Time of the first rise through threshold after a time, and the peak before it.

    The peak is taken from after until margin before the rise, so the edge
    itself is left out.
    """
    released = first_rise(times, values, threshold, after)
    held = [_finite("value", value) for time, value in zip(times, values) if after <= time <= released - margin]
    if not held:
        raise MeasureError(f"no samples between {after * 1e6:.3f} us and {margin * 1e9:.1f} ns before the rise")
    return released, max(held)
