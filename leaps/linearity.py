"""Full-code linearity from the code histogram of a slow ramp."""

import math

from .measure import CODES, MeasureError


def ramp_levels(vdd, steps_per_code, margin_codes=2):
    """Levels of a slow ramp from margin_codes LSB below 0 to as far above vdd."""
    if steps_per_code < 1:
        raise MeasureError(f"steps_per_code must be at least 1, got {steps_per_code}")
    step = vdd / CODES / steps_per_code
    count = (CODES + 2 * margin_codes) * steps_per_code
    first = -margin_codes * vdd / CODES + step / 2
    return first, step, [first + k * step for k in range(count)]


def transitions(codes, first, step):
    """Transition levels T1 to T255 from the histogram of a ramp's codes.

    Each code holds as many ramp steps as its bin is wide, so the level below
    which the ramp gave codes under k is Tk.
    """
    if not codes:
        raise MeasureError("no codes")
    counts = [0] * CODES
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise MeasureError(f"code must be an integer from 0 to {CODES - 1}, got {code!r}")
        counts[code] += 1
    if counts[0] == 0 or counts[CODES - 1] == 0:
        raise MeasureError("the ramp does not reach both end codes")
    edges = []
    below = 0
    for code in range(1, CODES):
        below += counts[code - 1]
        edges.append(first - step / 2 + below * step)
    return edges


def dnl_inl(codes, first, step):
    """DNL of codes 1 to 254 and INL of transitions 1 to 255, in LSB, endpoint fit."""
    edges = transitions(codes, first, step)
    width = (edges[-1] - edges[0]) / (len(edges) - 1)
    if not width > 0:
        raise MeasureError(f"end transitions {edges[0]} and {edges[-1]} span no range")
    dnl = [(high - low) / width - 1 for low, high in zip(edges, edges[1:])]
    inl = [(edge - edges[0]) / width - index for index, edge in enumerate(edges)]
    return dnl, inl


def worst(values):
    """Largest magnitude, with its sign."""
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"no finite values in {values!r}")
    return max(values, key=abs)
