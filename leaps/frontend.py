"""In-place decks of the whole macro: decisions of the front end and whole conversions.

The front end runs inside the top level. For decisions the logic is replaced
by a timed sequence through kit buffers on vddl, so a run stops after the msb
decision. Whole conversions run the RTL under d_cosim.
"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import measure
from .spice import COSIM_LOGIC, TOP_LEVEL, SimulationError, kit_cells, run_deck

PERIOD = 1 / 1.2e6
EDGE = 0.1e-9
START_TIME = 200e-9
TRIM_MIDDLE = 16
TRIM_CODES = 32
SEARCH_SPAN_LSB = 12
BISECTIONS = 8
DECISION_TRACK_CYCLES = 1.0
WORKERS = 2

DOUT = [f"dout{k}" for k in range(7, -1, -1)]
D_BITS = [f"d{k}" for k in range(7, -1, -1)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def pulse_points(level, windows, stop):
    points = [(0.0, 0.0)]
    for begin, end in windows:
        points += [(begin, 0.0), (begin + EDGE, level)]
        if end + EDGE < stop:
            points += [(end, level), (end + EDGE, 0.0)]
    if points[-1][0] < stop:
        points.append((stop, points[-1][1]))
    return points


def step_points(level, steps, bit, stop):
    """Levels of one bit of a code that changes at the given (time, code) steps."""
    points = [(0.0, 0.0)]
    for time, code in steps:
        value = level if (code >> bit) & 1 else 0.0
        if value != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, value)]
    points.append((stop, points[-1][1]))
    return points


@dataclass
class Sequence:
    """Timing of a front-end run, counted in clock rises from the first track edge."""
    vdd: float
    code: int = 0b1000_0000
    sample_end: float = None
    compare_cycles: tuple = (3,)
    stop_cycle: float = 4.0
    reads: dict = field(default_factory=dict)
    track_cycles: float = 2.0

    def rise(self, cycle):
        """Time of a clock rise; a shortened track phase moves every rise from 2 on."""
        if cycle < 2:
            return START_TIME + cycle * PERIOD * self.track_cycles / 2
        return START_TIME + (cycle - 2 + self.track_cycles) * PERIOD

    @property
    def stop(self):
        return self.rise(self.stop_cycle)

    def stand_in(self):
        """sar_ctrl replaced by bench sources and kit buffers on vddl."""
        vdd = self.vdd
        stop = self.stop
        sample_end = self.sample_end if self.sample_end is not None else stop
        lines = [
            ".subckt sar_ctrl clk start rst_n dec track sample ckc d7 d6 d5 d4 d3 d2 d1 d0",
            "+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vddl vss",
            f"vtrack track_s vss {pwl(pulse_points(vdd, [(self.rise(0), self.rise(3))], stop))}",
            f"vsample sample_s vss {pwl(pulse_points(vdd, [(self.rise(2), sample_end)], stop))}",
        ]
        windows = [(self.rise(c) + PERIOD / 2, self.rise(c + 1)) for c in self.compare_cycles]
        lines.append(f"vckc ckc_s vss {pwl(pulse_points(vdd, windows, stop))}")
        steps = self.code if isinstance(self.code, list) else [(self.rise(2), self.code)]
        for bit, name in enumerate(D_BITS):
            lines.append(f"v{name} {name}_s vss {pwl(step_points(vdd, steps, 7 - bit, stop))}")
        for name in ["track", "sample", "ckc"] + D_BITS:
            lines.append(f"x{name} {name} {name}_s vddl vss sg13g2_buf_2")
        for name in DOUT + ["done", "ready"]:
            lines.append(f"x{name} {name} vddl vss sg13g2_tielo")
        lines.append(".ends sar_ctrl")
        return "\n".join(lines)


def pin_drivers(vdd, trim, pd_points=None, clk_start=None, start_points=None, vin_source=None):
    """Bench sources, through kit buffers on a bench supply apart from vdd."""
    lines = [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}"]
    lines.append(vin_source)
    # source impedance and 10 pF of pad and board: the capacitance also keeps the vin node
    # from stalling the time step when a tg opens
    lines.append("rsource vin_src vin 1k")
    lines.append("cpad vin 0 10p")
    for bit in range(5):
        if isinstance(trim, list):
            lines.append(f"vtrim{bit} trim{bit}_s 0 {pwl(step_points(vdd, trim, bit, trim[-1][0] + 1e-6))}")
        else:
            lines.append(f"vtrim{bit} trim{bit}_s 0 {vdd if (trim >> bit) & 1 else 0.0}")
        lines.append(f"xtrim{bit} trim{bit} trim{bit}_s vbench 0 sg13g2_buf_1")
    pd = pwl(pd_points) if pd_points else "0"
    lines.append(f"vpd pd_s 0 {pd}")
    lines.append("xpd pd pd_s vbench 0 sg13g2_buf_1")
    if clk_start is None:
        lines.append("vclk clk_s 0 0")
    else:
        lines.append(f"vclk clk_s 0 pulse(0 {vdd} {clk_start:.6g} {EDGE} {EDGE} "
                     f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
    lines.append(f"vstart start_s 0 {pwl(start_points) if start_points else '0'}")
    lines.append("xclk clk clk_s vbench 0 sg13g2_buf_1")
    lines.append("xstart start start_s vbench 0 sg13g2_buf_1")
    return "\n".join(lines)


DUT = ("xdut vdd 0 vin clk start pd trim4 trim3 trim2 trim1 trim0 "
       "dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready leaps_adc")


def deck(title, corner, body, logic, saves, analysis, prints):
    control = ["set num_threads=1", f"save {' '.join(saves)}", analysis] + prints
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {kit_cells()}",
        f".include {TOP_LEVEL}",
        logic,
        ".option method=gear reltol=1e-4",
        body,
        DUT,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def measure_at(name, node, time):
    return [f"meas tran {name} find v({node}) at={time:.6g}", f'echo "{name} = $&{name}"']


class FrontEnd:
    """Decisions of the front end in place, at one corner and sample."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        self.runs = 0

    def decision(self, vin, trim, tag):
        """1 if the msb decision keeps the bit (vin above the threshold)."""
        vdd = self.corner.vdd
        # one cycle of tracking settles the array to a few uV from 0 V at
        # ss_cold; sampling to decision keeps the timing of the logic
        sequence = Sequence(vdd=vdd, track_cycles=DECISION_TRACK_CYCLES)
        read = sequence.rise(4) - 30e-9
        self.runs += 1
        text = deck(
            "leaps front-end decision", self.corner,
            pin_drivers(vdd, trim, vin_source=f"vin vin_src 0 {vin:.9g}"),
            sequence.stand_in(), ["v(xdut.dec)"],
            f"tran 1n {sequence.stop:.6g} 0 20n",
            measure_at("dec", "xdut.dec", read))
        values = run_deck(self.folder / tag, f"decision_{self.runs}", text, ["dec"])
        return measure.logic_level(values["dec"], vdd)

    def offset_v(self, trim, tag):
        """Input level at which the msb decision flips, less vdd / 2."""
        vdd = self.corner.vdd
        lsb = vdd / measure.CODES
        low, high = vdd / 2 - SEARCH_SPAN_LSB * lsb, vdd / 2 + SEARCH_SPAN_LSB * lsb
        if self.decision(low, trim, tag) or not self.decision(high, trim, tag):
            raise SimulationError(f"offset at trim {trim} lies outside {SEARCH_SPAN_LSB} LSB")
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if self.decision(middle, trim, tag):
                high = middle
            else:
                low = middle
        return (low + high) / 2 - vdd / 2

    def trim_search(self):
        """Trim code of least in-place offset, with the offsets around it.

        Bisects the code on the decision at vdd / 2, then measures the level at
        the two codes that bracket zero and keeps the smaller.
        """
        vdd = self.corner.vdd
        low, high = 0, TRIM_CODES - 1
        if not self.decision(vdd / 2, low, "search"):
            bracket = [low]
        elif self.decision(vdd / 2, high, "search"):
            bracket = [high]
        else:
            while high - low > 1:
                middle = (low + high) // 2
                if self.decision(vdd / 2, middle, "search"):
                    low = middle
                else:
                    high = middle
            bracket = [low, high]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            offsets = list(pool.map(lambda code: self.offset_v(code, f"level_{code}"), bracket))
        index, residual = measure.nearest_to_zero(offsets)
        return bracket[index], residual, dict(zip(bracket, offsets))


def conversion(corner, folder, vin, trim, tag, step_to=None):
    """One whole conversion with the RTL under d_cosim; returns the code.

    With step_to, the input jumps there late in cycle 2, after the input
    switches have opened, and the code must not see it.
    """
    vdd = corner.vdd
    clk_start = 400e-9
    launch = clk_start + 2 * PERIOD
    read = launch + 11 * PERIOD + PERIOD / 2
    stop = read + 10e-9
    if step_to is None:
        source = f"vin vin_src 0 {vin:.9g}"
    else:
        jump = launch + 2.85 * PERIOD
        source = f"vin vin_src 0 {pwl([(0, vin), (jump, vin), (jump + 1e-9, step_to), (stop, step_to)])}"
    body = pin_drivers(vdd, trim, pd_points=[(0, vdd), (100e-9, vdd), (100e-9 + EDGE, 0), (stop, 0)],
                       clk_start=clk_start, start_points=[(0, vdd), (stop, vdd)], vin_source=source)
    prints = []
    for name in DOUT:
        prints += measure_at(name, name, read)
    text = deck("leaps conversion", corner, body, f".include {COSIM_LOGIC}",
                [f"v({name})" for name in DOUT], f"tran 1n {stop:.6g} 0 20n", prints)
    values = run_deck(folder / tag, "conversion", text, DOUT)
    return measure.bits_to_code([measure.logic_level(values[name], vdd) for name in DOUT])


def top_samples(corner, folder, tag, sequence, vin, trim, reads):
    """Run the front end with the stand-in sequence and read top at the given times."""
    prints = []
    for name, time in reads.items():
        prints += measure_at(name, "xdut.top", time)
    text = deck("leaps front-end top plate", corner,
                pin_drivers(corner.vdd, trim, vin_source=f"vin vin_src 0 {vin:.9g}"),
                sequence.stand_in(), ["v(xdut.top)"],
                f"tran 1n {sequence.stop:.6g} 0 20n", prints)
    return run_deck(folder / tag, tag, text, list(reads))
