"""Flip level and trim searches on in-place comparator decisions.

Each probe samples one input level and returns the decision with a continuous
figure, the lead of one integration node over the other at a fixed drop. The
figure is linear in the input near balance but misses the latch's own offset,
so it only places the next probe; the decisions alone bound the result.
"""

from dataclasses import dataclass

from .measure import MeasureError

PROBE_LIMIT = 14
EXPANSION = 2.0


@dataclass
class Flip:
    level: float
    width: float
    figure: float
    slope: float
    probes: int


def _fit_slope(points):
    """Least-squares slope of figure against level."""
    count = len(points)
    mean_v = sum(v for v, _ in points) / count
    mean_f = sum(f for _, f in points) / count
    spread = sum((v - mean_v) ** 2 for v, _ in points)
    if spread == 0:
        return None
    return sum((v - mean_v) * (f - mean_f) for v, f in points) / spread


def _estimate(points, slope, figure_at_flip):
    """Level at which the fitted figure reaches figure_at_flip."""
    v, f = min(points, key=lambda point: abs(point[1] - figure_at_flip))
    return v + (figure_at_flip - f) / slope


def flip_level(probe, start, step, tolerance, figure_at_flip=0.0, slope=None, limit=PROBE_LIMIT):
    """Input level at which probe's decision turns from 0 to 1, within tolerance.

    probe(level) gives (decision, figure), decision 1 above the flip. step is
    the first move when the slope of the figure is not known yet.
    """
    if tolerance <= 0 or step <= 0:
        raise MeasureError("step and tolerance must be positive")
    low = high = None
    points = []
    tried = set()

    def take(level):
        decision, figure = probe(level)
        if decision not in (0, 1):
            raise MeasureError(f"decision is not 0 or 1: {decision!r}")
        tried.add(round(level / tolerance * 64))
        points.append((level, figure))
        return decision

    def record(level, decision):
        nonlocal low, high
        if decision:
            high = level if high is None else min(high, level)
        else:
            low = level if low is None else max(low, level)

    record(start, take(start))
    # with a known slope the figure places the flip to about a tolerance, so
    # creeping starts there
    reach = step if slope is None else tolerance

    def untried(level):
        return round(level / tolerance * 64) not in tried

    while True:
        if low is not None and high is not None and high - low <= tolerance:
            break
        if len(points) >= limit:
            raise MeasureError(f"no flip within {tolerance:.3g} after {limit} probes "
                               f"(bracket {low!r} to {high!r})")
        fitted = _fit_slope(points) if len(points) > 1 else None
        if fitted:
            slope = fitted
        estimate = _estimate(points, slope, figure_at_flip) if slope else None
        target = None
        if low is not None and high is not None:
            if estimate is not None and low < estimate < high:
                # two probes half a tolerance either side close the bracket
                below, above = estimate - tolerance / 2, estimate + tolerance / 2
                if below <= low:
                    below, above = None, low + tolerance
                elif above >= high:
                    below, above = high - tolerance, None
                for candidate in (below, above):
                    if candidate is not None and low < candidate < high and untried(candidate):
                        target = candidate
                        break
            elif estimate is not None:
                # the latch's offset puts the flip past the estimate: creep in from that edge
                edge, inward = (low, 1) if estimate <= low else (high, -1)
                if 2 * reach < high - low:
                    target = edge + inward * reach
                    reach *= EXPANSION
            if target is None:
                target = (low + high) / 2
        else:
            known = low if high is None else high
            outward = 1 if high is None else -1
            if estimate is not None and (estimate - known) * outward > tolerance / 2:
                target = estimate + outward * tolerance / 2
                reach = tolerance
                if not untried(target):
                    target = None
            if target is None:
                target = known + outward * reach
                reach *= EXPANSION
        record(target, take(target))

    below = max((p for p in points if p[0] <= low), key=lambda p: p[0])
    above = min((p for p in points if p[0] >= high), key=lambda p: p[0])
    return Flip(level=(low + high) / 2, width=high - low, figure=(below[1] + above[1]) / 2,
                slope=slope if slope else 0.0, probes=len(points))


@dataclass
class TrimResult:
    code: int
    residual: float
    offsets: dict
    probes: int
    flips: dict


def trim_search(flip_at, middle, codes, step_guess, start_code):
    """Trim code of least offset, from flips at the codes that bracket zero.

    flip_at(code, guess, flip) gives the Flip at that code, guess being the
    expected level and flip the last one found (for its figure and slope).
    Offsets are levels less middle. step_guess is the expected offset change
    for one code, its sign included.
    """
    offsets = {}
    flips = {}
    probes = 0
    last = None

    def measure_code(code, guess):
        nonlocal last, probes
        last = flip_at(code, guess, last)
        flips[code] = last
        probes += last.probes
        offsets[code] = last.level - middle
        return offsets[code]

    measure_code(start_code, middle)
    step = step_guess
    code = min(max(start_code - round(offsets[start_code] / step), 0), codes - 1)
    if code not in offsets:
        measure_code(code, middle + offsets[start_code] + (code - start_code) * step)

    # walk toward zero until two neighbours differ in sign. a code within a
    # quarter step of zero, less the flip tolerance, is nearer than either
    # neighbour can be, so that neighbour is not measured
    while offsets[code] != 0:
        others = [c for c in offsets if c != code]
        if others:
            nearest = min(others, key=lambda c: abs(c - code))
            step = (offsets[code] - offsets[nearest]) / (code - nearest)
            if step == 0 or (step > 0) != (step_guess > 0):
                raise MeasureError(f"trim moves the offset the wrong way: {step:.4g} a code")
        if abs(offsets[code]) <= abs(step) / 2 - last.width:
            break
        toward = code - 1 if (offsets[code] > 0) == (step > 0) else code + 1
        if not 0 <= toward < codes:
            break
        if toward not in offsets:
            measure_code(toward, middle + offsets[code] + (toward - code) * step)
        if (offsets[toward] > 0) != (offsets[code] > 0):
            break
        code = toward

    best = min(offsets, key=lambda c: abs(offsets[c]))
    return TrimResult(code=best, residual=offsets[best], offsets=offsets, probes=probes, flips=flips)
