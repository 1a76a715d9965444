"""In-place decks of the whole macro: decisions of the front end and whole conversions.

The front end runs inside the top level. For decisions the logic is replaced
by a timed sequence through kit buffers on vddl, so a run stops after the
decision of one trial code. Whole conversions run the RTL under d_cosim.
"""

from dataclasses import dataclass

from . import measure, search
from .spice import COSIM_LOGIC, TOP_LEVEL, kit_cells, nodesets, run_deck, run_log

PERIOD = 1 / 1.2e6
EDGE = 0.1e-9
START_TIME = 200e-9
TRIM_MIDDLE = 16
# the code that bpswitch holds on the trim plates while the tgs are on
TRIM_SAMPLED = 21
TRIM_CODES = 32
FLIP_TOLERANCE_LSB = 0.1
DECISION_LEAD = 50e-9
DECISION_WINDOW = 50e-9
INTEGRATION_DROP = 0.1
MSB_TRIAL = 0b1000_0000

DOUT = [f"dout{k}" for k in range(7, -1, -1)]
D_BITS = [f"d{k}" for k in range(7, -1, -1)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def pulse_points(level, windows, stop):
    """Pulses of level in the windows; a window that begins before 0 is high from the start."""
    points = [(0.0, 0.0)]
    for begin, end in windows:
        if begin <= 0:
            points = [(0.0, level)]
        else:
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


def search_path(code):
    """Trial codes of a search that reaches code, from the msb trial to that of code's lowest set bit.

    The bits above the lowest set bit are those of code, as if each had been
    decided so.
    """
    if not isinstance(code, int) or not 0 < code < measure.CODES:
        raise measure.MeasureError(f"trial code must be from 1 to {measure.CODES - 1}, got {code!r}")
    lowest = (code & -code).bit_length() - 1
    return tuple((code >> bit << bit) | (1 << bit) for bit in range(measure.BITS - 1, lowest - 1, -1))


@dataclass
class Sequence:
    """Timing of a front-end run, counted in clock rises from the first track edge.

    The first trial code is loaded with sample at rise 2 and decided in cycle
    3; each later one is loaded at the next rise and decided in its own cycle,
    as sar_ctrl does.
    """
    vdd: float
    trials: tuple = (MSB_TRIAL,)
    stop_cycle: float = 4.0
    origin: float = START_TIME

    def rise(self, cycle):
        """Time of a clock rise, counted from rise 0 at origin."""
        return self.origin + cycle * PERIOD

    @property
    def stop(self):
        return self.rise(self.stop_cycle)

    @property
    def compare_cycles(self):
        return tuple(3 + index for index in range(len(self.trials)))

    def stand_in(self):
        """sar_ctrl replaced by bench sources and kit buffers on vddl."""
        vdd = self.vdd
        stop = self.stop
        lines = [
            ".subckt sar_ctrl clk start rst_n dec track sample ckc d7 d6 d5 d4 d3 d2 d1 d0",
            "+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready vddl vss",
            f"vtrack track_s vss {pwl(pulse_points(vdd, [(self.rise(0), self.rise(3))], stop))}",
            f"vsample sample_s vss {pwl(pulse_points(vdd, [(self.rise(2), stop)], stop))}",
        ]
        windows = [(self.rise(c) + PERIOD / 2, self.rise(c + 1)) for c in self.compare_cycles]
        lines.append(f"vckc ckc_s vss {pwl(pulse_points(vdd, windows, stop))}")
        loads = [self.rise(2)] + [self.rise(c) for c in self.compare_cycles[1:]]
        steps = list(zip(loads, self.trials))
        for bit, name in enumerate(D_BITS):
            lines.append(f"v{name} {name}_s vss {pwl(step_points(vdd, steps, 7 - bit, stop))}")
        for name in ["track", "sample", "ckc"] + D_BITS:
            lines.append(f"x{name} {name} {name}_s vddl vss sg13g2_buf_2")
        # dout, done and ready only reach the pins and the clamps, so they are left undriven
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
        lines.append(f"vtrim{bit} trim{bit}_s 0 {vdd if (trim >> bit) & 1 else 0.0}")
        lines.append(f"xtrim{bit} trim{bit} trim{bit}_s vbench 0 sg13g2_buf_1")
    pd = pwl(pd_points) if pd_points else "0"
    lines.append(f"vpd pd_s 0 {pd}")
    lines.append("xpd pd pd_s vbench 0 sg13g2_buf_1")
    # the stand-in sequence reads neither clk nor start
    if clk_start is not None:
        lines.append(f"vclk clk_s 0 pulse(0 {vdd} {clk_start:.6g} {EDGE} {EDGE} "
                     f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
        lines.append(f"vstart start_s 0 {pwl(start_points) if start_points else '0'}")
        lines.append("xclk clk clk_s vbench 0 sg13g2_buf_1")
        lines.append("xstart start start_s vbench 0 sg13g2_buf_1")
    return "\n".join(lines)


DUT = ("xdut vdd 0 vin clk start pd trim4 trim3 trim2 trim1 trim0 "
       "dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready leaps_adc")

# the core's supply ports, each fed from vdd through a 0 v bench source
SUPPLIES = ("reference", "switch", "comparator", "power")
CORE_DUT = ("xdut " + " ".join(f"vdd_{name}" for name in SUPPLIES) + " 0 vin clk start pd "
            "trim4 trim3 trim2 trim1 trim0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready leaps_core")
SUPPLY_METERS = "\n".join(f"v{name} vdd vdd_{name} 0" for name in SUPPLIES)


def deck(title, corner, body, logic, saves, analysis, prints, dut=DUT):
    control = ["set num_threads=1", f"save {' '.join(saves)}", analysis] + prints
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {kit_cells()}",
        f".include {TOP_LEVEL}",
        logic,
        body,
        dut,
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
        self.nodesets = None

    @property
    def lsb(self):
        return self.corner.vdd / measure.CODES

    def probe_deck(self, vin, trim, sequence, analysis, prints, saves):
        """Deck of one decision, with the settled track phase as its operating point."""
        vdd = self.corner.vdd
        body = pin_drivers(vdd, trim, vin_source=f"vin vin_src 0 {vin:.9g}")
        if self.nodesets:
            body += "\n" + self.nodesets
        return deck("leaps front-end decision", self.corner, body, sequence.stand_in(),
                    saves, analysis, prints)

    def sequence(self, code=MSB_TRIAL):
        """The search path to a trial code, ending a decision window after its decision."""
        sequence = Sequence(vdd=self.corner.vdd, trials=search_path(code),
                            origin=DECISION_LEAD - 2 * PERIOD)
        sequence.stop_cycle = sequence.compare_cycles[-1] + 0.5 + DECISION_WINDOW / PERIOD
        return sequence

    def settle(self):
        """Nodesets from the operating point at mid-scale, shared by every probe.

        Without them each probe's operating point takes some 1,400 Newton
        iterations of gmin stepping. Every search path is the same up to
        rise 2, so one set serves all trial codes.
        """
        text = self.probe_deck(self.corner.vdd / 2, TRIM_MIDDLE, self.sequence(), "op",
                               ["print all"], ["all"])
        self.nodesets = nodesets(run_log(self.folder, "operating_point", text))

    def probe(self, vin, trim, code=MSB_TRIAL):
        """The decision at a trial code at vin (1 keeps the bit) and the integration lead.

        The run begins just before rise 2 and ends once the decision is
        latched. The lead is the time by which int_n reaches a drop of a
        tenth of vdd after int_p.
        """
        if self.nodesets is None:
            self.settle()
        vdd = self.corner.vdd
        sequence = self.sequence(code)
        decide = sequence.rise(sequence.compare_cycles[-1]) + PERIOD / 2
        level = (1 - INTEGRATION_DROP) * vdd
        prints = measure_at("dec", "xdut.xcore.dec", sequence.stop - 1e-9)
        for side in ("p", "n"):
            prints.append(f"meas tran t_{side} when v(xdut.xcore.xcomp.int_{side})={level:.6g} fall=1 from={decide:.6g}")
        # the difference is taken in ngspice, because echo keeps only six digits of each time
        prints += ["let lead_ps = (t_n - t_p) * 1e12", 'echo "lead_ps = $&lead_ps"']
        self.runs += 1
        text = self.probe_deck(vin, trim, sequence, f"tran 1n {sequence.stop:.6g} 0 20n", prints,
                               ["v(xdut.xcore.dec)", "v(xdut.xcore.xcomp.int_p)", "v(xdut.xcore.xcomp.int_n)"])
        folder = self.folder / (f"trim{trim}" if code == MSB_TRIAL else f"trim{trim}_code{code}")
        values = run_deck(folder, f"decision_{self.runs}", text, ["dec", "lead_ps"])
        return measure.logic_level(values["dec"], vdd), values["lead_ps"] * 1e-12

    def flip(self, trim, guess, last=None, code=MSB_TRIAL):
        """Input level at which the decision at a trial code flips, at one trim code."""
        return search.flip_level(
            lambda vin: self.probe(vin, trim, code), guess, step=self.lsb,
            tolerance=FLIP_TOLERANCE_LSB * self.lsb,
            figure_at_flip=last.figure if last else 0.0, slope=last.slope if last else None)

    def offset_v(self, trim):
        """Input level at which the msb decision flips, less vdd / 2."""
        return self.flip(trim, self.corner.vdd / 2).level - self.corner.vdd / 2

    def trim_search(self):
        """Trim code of least in-place offset, with the offsets measured on the way.

        Starts at code 16, predicts the code from half an LSB a step, and walks
        to the two codes that bracket zero.
        """
        return search.trim_search(self.flip, self.corner.vdd / 2, TRIM_CODES,
                                  self.lsb / 2, TRIM_MIDDLE)


def conversions(corner, folder, levels, trim, tag):
    """Back-to-back conversions with the RTL under d_cosim; returns the codes.

    START stays high, so each conversion follows the last. Late in cycle 2,
    after the input switches have opened, the input jumps to the rail
    farther from the next level, and the code must not see it. At rise 11
    it moves to the next level, a change of most of full scale.
    """
    vdd = corner.vdd
    clk_start = 400e-9
    launch = [clk_start + (2 + 12 * k) * PERIOD for k in range(len(levels))]
    reads = [time + 11 * PERIOD + PERIOD / 2 for time in launch]
    stop = reads[-1] + 10e-9

    points = [(0, levels[0])]
    for k, vin in enumerate(levels):
        following = levels[k + 1] if k + 1 < len(levels) else vin
        far = 0.0 if following > vdd / 2 else vdd
        jump = launch[k] + 2.85 * PERIOD
        points += [(jump, vin), (jump + 1e-9, far)]
        if k + 1 < len(levels):
            points += [(reads[k], far), (reads[k] + 1e-9, following)]
    points.append((stop, points[-1][1]))

    body = pin_drivers(vdd, trim, pd_points=[(0, vdd), (100e-9, vdd), (100e-9 + EDGE, 0), (stop, 0)],
                       clk_start=clk_start, start_points=[(0, vdd), (stop, vdd)],
                       vin_source=f"vin vin_src 0 {pwl(points)}")
    prints = []
    names = []
    for k, read in enumerate(reads):
        for name in DOUT:
            prints += measure_at(f"{name}_{k}", name, read)
            names.append(f"{name}_{k}")
    text = deck("leaps conversion", corner, body, f".include {COSIM_LOGIC}",
                [f"v({name})" for name in DOUT], f"tran 1n {stop:.6g} 0 20n", prints)
    values = run_deck(folder / tag, "conversion", text, names)
    return [measure.bits_to_code([measure.logic_level(values[f"{name}_{k}"], vdd) for name in DOUT])
            for k in range(len(levels))]
