"""In-place decks of the whole macro: decisions of the front end and whole conversions.

The front end runs inside the top level. For decisions the logic is replaced
by a timed sequence through kit buffers on vddl, so a run stops after the
decision of one trial code. Whole conversions run the RTL under d_cosim.
"""

from dataclasses import dataclass

from . import measure, search
from .spice import COSIM_LOGIC, TOP_LEVEL, kit_cells, nodesets, run_deck, run_log
from .stress import read_waveforms, value_at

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

# search mode and register file pins, in the order of the top level
CONFIG_PINS = (["mode2", "mode1", "mode0", "cfg_we", "cfg_addr2", "cfg_addr1", "cfg_addr0"]
               + [f"cfg_data{k}" for k in range(7, -1, -1)])
CONFIG_NODES = " ".join(CONFIG_PINS)
# pins that a bench does not drive share one node tied low
CONFIG_LOW = "config_low"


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
            ".subckt sar_ctrl clk start rst_n dec " + CONFIG_NODES,
            "+ track sample ckc d7 d6 d5 d4 d3 d2 d1 d0",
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


def pin_drivers(vdd, trim, pd_points=None, clk_start=None, start_points=None, vin_source=None,
                config_points=None):
    """Bench sources, through kit buffers on a bench supply apart from vdd.

    config_points maps a mode or register file pin to its PWL points; the
    pins left out share one node tied low (CONFIG_LOW).
    """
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
    # the mode and register file pins reach the logic alone, so a source
    # through 1 kOhm drives each, with no kit cells to add to every time step
    lines.append(f"r{CONFIG_LOW} {CONFIG_LOW} 0 1k")
    for name, points in (config_points or {}).items():
        lines.append(f"v{name} {name}_s 0 {pwl(points)}")
        lines.append(f"r{name} {name}_s {name} 1k")
    return "\n".join(lines)


def config_nodes(driven=()):
    """The DUT's mode and register file nodes: its own for a driven pin, else CONFIG_LOW."""
    return " ".join(name if name in driven else CONFIG_LOW for name in CONFIG_PINS)


def dut(driven=()):
    return (f"xdut vdd 0 vin clk start pd {config_nodes(driven)} trim4 trim3 trim2 trim1 trim0 "
            "dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready leaps_adc")


DUT = dut()

# the core's supply ports, each fed from vdd through a 0 v bench source
SUPPLIES = ("reference", "switch", "comparator", "power")
CORE_DUT = ("xdut " + " ".join(f"vdd_{name}" for name in SUPPLIES) + f" 0 vin clk start pd {config_nodes()} "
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


@dataclass
class ModeConversion:
    """One conversion of a mode run.

    writes are (address, data) pairs for the register file, taken in order
    at the idle edges just before the launch edge and at the launch edge
    itself. decisions is the count that the search must take, which sets
    the edge of DONE.
    """
    vin: float
    mode: int
    writes: tuple = ()
    decisions: int = 8


# the synchroniser raises READY after two clock edges, so the third can launch
READY_EDGES = 2


class ModeSchedule:
    """Clock cycles of a mode run, counted from the first clock rise.

    START stays high, so each conversion launches at the edge that ends the
    last one's DONE cycle. Where a conversion needs more than one write,
    START drops for the extra edges. Pins change half a cycle before the
    edge that takes them.
    """

    def __init__(self, conversions, clk_start=400e-9):
        if not conversions:
            raise measure.MeasureError("no conversions to schedule")
        self.conversions = list(conversions)
        self.clk_start = clk_start
        self.launches, self.dones, self.start_low = [], [], []
        end = None
        for conversion in self.conversions:
            if not 0 <= conversion.mode < 8 or conversion.decisions < 1:
                raise measure.MeasureError(f"mode {conversion.mode} with {conversion.decisions} decisions")
            for address, data in conversion.writes:
                if not (0 <= address < 8 and 0 <= data < 256):
                    raise measure.MeasureError(f"register write {address}, {data} out of range")
            extra = max(0, len(conversion.writes) - 1)
            if end is None:
                launch = max(READY_EDGES, extra)
                if launch > READY_EDGES:
                    self.start_low.append((0.0, launch - 0.5))
            else:
                launch = end + extra
                if extra:
                    self.start_low.append((end - 0.5, launch - 0.5))
            self.launches.append(launch)
            self.dones.append(launch + 3 + conversion.decisions)
            end = self.dones[-1] + 1

    def time(self, cycles):
        return self.clk_start + cycles * PERIOD

    def setup(self, edge):
        """When a pin taken at an edge changes; for the first edge, once PD has fallen."""
        return max(self.time(edge - 0.5), self.clk_start / 2)

    @property
    def stop(self):
        return self.time(self.dones[-1] + 0.5) + 10e-9

    def writes(self):
        """(edge, address, data) of every register write."""
        edges = []
        for launch, conversion in zip(self.launches, self.conversions):
            first = launch - len(conversion.writes) + 1
            edges += [(first + index, address, data) for index, (address, data) in enumerate(conversion.writes)]
        return edges

    def expected(self, last):
        """Expected TRACK and DONE levels in the middle of each cycle from 0 to last."""
        track = [0] * (last + 1)
        done = [0] * (last + 1)
        for launch, finish in zip(self.launches, self.dones):
            for cycle in range(launch, launch + 3):
                if cycle <= last:
                    track[cycle] = 1
            if finish <= last:
                done[finish] = 1
        return track, done

    def drivers(self, vdd):
        """Input points and the points of every register and MODE pin that goes high."""
        stop = self.stop
        vin = [(0.0, self.conversions[0].vin)]
        mode_steps = [(self.setup(0), self.conversions[0].mode)]
        for done, conversion in zip(self.dones, self.conversions[1:]):
            moved = self.time(done + 0.5)
            vin += [(moved, vin[-1][1]), (moved + 1e-9, conversion.vin)]
            mode_steps.append((moved, conversion.mode))
        vin.append((stop, vin[-1][1]))

        pins = {}
        for bit in range(3):
            pins[f"mode{bit}"] = step_points(vdd, mode_steps, bit, stop)
        writes = self.writes()
        address_steps = [(self.setup(edge), address) for edge, address, _ in writes]
        data_steps = [(self.setup(edge), data) for edge, _, data in writes]
        for bit in range(3):
            pins[f"cfg_addr{bit}"] = step_points(vdd, address_steps, bit, stop)
        for bit in range(8):
            pins[f"cfg_data{bit}"] = step_points(vdd, data_steps, bit, stop)
        windows = []
        for edge, _, _ in writes:
            if windows and windows[-1][1] == self.setup(edge):
                windows[-1] = (windows[-1][0], self.time(edge + 0.5))
            else:
                windows.append((self.setup(edge), self.time(edge + 0.5)))
        pins["cfg_we"] = pulse_points(vdd, windows, stop)
        driven = {name: points for name, points in pins.items() if any(level > 0 for _, level in points)}

        high, begin = [], 0.0
        for low_from, low_to in self.start_low:
            if low_from > begin:
                high.append((self.time(begin) if begin else 0.0, self.time(low_from)))
            begin = low_to
        high.append((self.time(begin) if begin else 0.0, stop + PERIOD))
        return vin, driven, pulse_points(vdd, high, stop)


def timeline_error(expected_track, expected_done, track, done):
    """What differs between the expected and the read TRACK and DONE cycles, or None."""
    if len(track) != len(expected_track) or len(done) != len(expected_done):
        return f"{len(track)} cycles read against {len(expected_track)} expected"
    problems = []
    for name, expected, read in (("TRACK", expected_track, track), ("DONE", expected_done, done)):
        wrong = [cycle for cycle, (a, b) in enumerate(zip(expected, read)) if a != b]
        if wrong:
            high = [cycle for cycle, level in enumerate(read) if level]
            wanted = [cycle for cycle, level in enumerate(expected) if level]
            problems.append(f"{name} high in cycles {high}, expected {wanted}")
    return "; ".join(problems) or None


MODE_WAVES = "mode_waves.txt"
TRACK = "xdut.xcore.track"


def mode_conversions(corner, folder, conversions, trim, tag, nodes=()):
    """Codes on DOUT of back-to-back conversions in their modes, with the RTL under d_cosim.

    Each conversion must launch and raise DONE at the edges that its ideal
    search gives, or the run fails: its set-up went wrong, or a wrong result
    moved a later search (a last code). nodes are saved beside those read,
    for tracing a conversion.
    """
    vdd = corner.vdd
    schedule = ModeSchedule(conversions)
    stop = schedule.stop
    vin, driven, start = schedule.drivers(vdd)
    body = pin_drivers(vdd, trim, pd_points=[(0, vdd), (100e-9, vdd), (100e-9 + EDGE, 0), (stop, 0)],
                       clk_start=schedule.clk_start, start_points=start,
                       vin_source=f"vin vin_src 0 {pwl(vin)}", config_points=driven)
    vectors = [f"v({name})" for name in ["done", TRACK] + DOUT + list(nodes)]
    prints = ["set wr_singlescale", "set wr_vecnames", f"wrdata {MODE_WAVES} {' '.join(vectors)}"]
    text = deck("leaps conversions in search modes", corner, body, f".include {COSIM_LOGIC}",
                vectors, f"tran 1n {stop:.6g} 0 20n", prints, dut=dut(driven))

    run_folder = folder / tag
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / MODE_WAVES).unlink(missing_ok=True)
    run_deck(run_folder, "conversion", text, [])
    times, voltages = read_waveforms(run_folder / MODE_WAVES)
    missing = [name for name in ["done", TRACK] + DOUT if name not in voltages]
    if missing:
        raise measure.MeasureError(f"{tag}: no waveform of {', '.join(missing)}")
    if times[-1] < stop * 0.999:
        raise measure.MeasureError(f"{tag}: waveforms end at {times[-1]:.6g} s, before {stop:.6g} s")

    def level(name, cycles):
        return measure.logic_level(value_at(times, voltages[name], schedule.time(cycles)), vdd)

    last = schedule.dones[-1]
    track = [level(TRACK, cycle + 0.5) for cycle in range(last + 1)]
    done = [level("done", cycle + 0.5) for cycle in range(last + 1)]
    def code(finish):
        return measure.bits_to_code([level(name, finish + 0.5) for name in DOUT])

    problem = timeline_error(*schedule.expected(last), track, done)
    if problem:
        seen = [code(cycle) for cycle, high in enumerate(done) if high]
        raise measure.MeasureError(f"{tag}: conversions out of step, {problem}, DOUT {seen} in the DONE cycles read")
    return [code(finish) for finish in schedule.dones]
