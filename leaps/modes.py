"""The search modes of sar_ctrl as trial sequences on an ideal comparator.

A decision at trial t keeps the level when the input's code is at least t.
Every mode decides the MSB first and then tries only levels inside the
bracket [low, high) that the decisions so far leave, moving no more plates
from one trial to the next than the binary search does.
"""

from dataclasses import dataclass, field

FULL = 0
RESOLUTION = 1
THRESHOLD = 2
BINS = 3
LAST = 4

CODES = 256
MID_SCALE = 128
# cycles before the first decision, and the DONE cycle after the last
LEAD_CYCLES = 3
DONE_CYCLES = 1
# the most units of the groups below the MSB that one edge may raise, or drop
STEP_LIMIT = 64
BELOW_MSB = 0x7F


@dataclass
class Config:
    """The register file: resolution in bits, the threshold and the bin edges."""

    resolution: int = 8
    threshold: int = MID_SCALE
    edges: list = field(default_factory=list)

    def registers(self):
        """Address and byte of every register, as CFG_ADDR and CFG_DATA write them."""
        if len(self.edges) > 7 or not 1 <= self.resolution <= 8:
            raise ValueError("at most seven edges and a resolution of 1 to 8 bits")
        if self.edges and self.threshold != self.edges[0]:
            raise ValueError("the threshold is the first edge's register")
        first = self.edges[0] if self.edges else self.threshold
        values = [(len(self.edges) << 4) | self.resolution, first] + list(self.edges[1:])
        return list(enumerate(values))


@dataclass
class Search:
    trials: list
    result: int
    last_code: int
    plates: int = 0

    @property
    def cycles(self):
        """Cycles from the launch edge to the next launch with START held high."""
        return LEAD_CYCLES + len(self.trials) + DONE_CYCLES


def _motion(previous, trial):
    """Units of the groups below the MSB that rise and that fall from one trial to the next."""
    return (trial & ~previous) & BELOW_MSB, (previous & ~trial) & BELOW_MSB


def _limit(previous, target):
    """The trial after previous on the way to target, and whether it falls short of it.

    A move may raise at most STEP_LIMIT units of the groups below the MSB and
    drop at most as many, as the binary search does. A farther target is
    approached through the level that changes only its first differing bit
    (upward) or first clears the lower bits that it must lose (downward).
    """
    rising, falling = _motion(previous, target)
    if rising <= STEP_LIMIT and falling <= STEP_LIMIT:
        return target, False
    differing = (previous ^ target) & BELOW_MSB
    lower = (1 << (differing.bit_length() - 1)) - 1
    if target & BELOW_MSB > previous & BELOW_MSB:
        return target & ~lower, True
    return previous & ~(previous & ~target & lower), True


def _end(trials, low, result, last_code):
    """The search's end: the plates go to the bracket's low end unless that move is beyond the step limit."""
    _, limited = _limit(trials[-1], low)
    return Search(trials, result, last_code, trials[-1] if limited else low)


def search(code, mode, config=Config(), last_code=None):
    """Trial codes, result on DOUT and the last code after one conversion of code.

    last_code is None after PD, when the logic holds 128 but does not use it.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0 to 255")
    if mode not in (RESOLUTION, THRESHOLD, BINS, LAST):
        mode = FULL
    edges = [config.threshold] if mode == THRESHOLD else list(config.edges)
    decisions = 8 if mode == FULL else config.resolution

    trials = []
    trial = MID_SCALE
    low, high = 0, CODES
    gallop, upward, step, limited = last_code is not None, False, 0, False
    while True:
        trials.append(trial)
        keep = code >= trial
        if keep:
            low = trial
        else:
            high = trial

        if mode in (FULL, RESOLUTION):
            if len(trials) == decisions:
                return _end(trials, low, low, low if mode == FULL else last_code)
            target = (low + high) // 2

        elif mode in (THRESHOLD, BINS):
            # edges that the bracket settles, and the middle one of those left
            settled = sum(1 for edge in edges if edge <= low)
            below = sum(1 for edge in edges if edge < high)
            middle = (settled + below) // 2
            if settled >= below or not low < edges[middle] < high:
                return _end(trials, low, settled, last_code)
            target = edges[middle]

        else:
            # from the last code: step out 1, 2, 4 ... from it until the input
            # is bracketed, then bisect. a trial that falls short of its target
            # leaves the stepping where it was
            if len(trials) == 1 and last_code == low:
                # a last code at the bracket's low end is decided already
                upward, step = True, 1
            elif len(trials) > 1 and gallop and not limited:
                if step == 0:
                    upward, step = keep, 1
                elif keep == upward:
                    step *= 2
                else:
                    gallop = False
            pending = None if last_code is None else last_code if step == 0 else last_code + step if upward else last_code - step
            gallop = gallop and pending is not None and low < pending < high
            if gallop:
                target = pending
            else:
                target = (low + high) // 2
                if target == low:
                    return _end(trials, low, low, low)

        trial, limited = _limit(trial, target)


def top_swing_lsb(code, trials):
    """Largest distance in LSB of a trial level from the input's code, TOP's swing from VDD."""
    return max(abs(trial - code) for trial in trials)
