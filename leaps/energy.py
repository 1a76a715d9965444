"""Energy per conversion of the search modes: the run's schedule, its windows and the logic's power.

The macro runs once in ngspice with the RTL under d_cosim, which gives each
supply port's charge in each conversion window. The logic core's share comes
from OpenSTA on the gate-level netlist, with the activity of a zero-delay
Icarus run of the same input sequence, one VCD a window.
"""

import math
import re
from dataclasses import dataclass

from . import modes
from .frontend import SUPPLIES
from .measure import BITS, MeasureError

# a window runs from just before its launch edge to just before the next, so
# each launch edge's switching falls in the conversion that it starts
WINDOW_LEAD = 10e-9
DEC_DELAY = 5e-9
SPLIT_TOLERANCE = 0.02


@dataclass(frozen=True)
class Conversion:
    """One conversion of the run, its launch counted in clock rises."""

    name: str
    mode: int
    code: int
    launch: int
    search: modes.Search

    @property
    def decisions(self):
        return [1 if self.code >= trial else 0 for trial in self.search.trials]

    @property
    def done(self):
        """The rise that takes the last decision and raises DONE."""
        return self.launch + modes.LEAD_CYCLES + len(self.search.trials)

    @property
    def end(self):
        """The next launch edge, with START held high."""
        return self.launch + self.search.cycles


def schedule(requests, config, first_launch, last_code=None):
    """Back-to-back conversions of (name, mode, code), the first launched at rise first_launch."""
    conversions = []
    launch = first_launch
    for name, mode, code in requests:
        search = modes.search(code, mode, config, last_code)
        conversions.append(Conversion(name, mode, code, launch, search))
        launch += search.cycles
        last_code = search.last_code
    return conversions


@dataclass(frozen=True)
class Clock:
    origin: float
    period: float

    def rise(self, cycle):
        return self.origin + cycle * self.period

    def middle(self, cycle):
        """Half a period after a rise, where no input or output changes."""
        return self.rise(cycle) + self.period / 2


def windows(conversions, clock, lead=WINDOW_LEAD):
    """(start, stop) of each conversion, from its launch edge to the next, both less lead."""
    return [(clock.rise(item.launch) - lead, clock.rise(item.end) - lead) for item in conversions]


def input_changes(conversions, config, clock, writes_from):
    """Changes of each input of the logic as (time, value) lists, from 0 at the start.

    The register file is written at consecutive rises from writes_from, START
    rises in the cycle before the first launch and stays high, and each
    conversion's MODE is set in cycle 1 of the one before it, once that one's
    mode has been taken. DEC follows each decision just after the fall that
    evaluates it.
    """
    registers = config.registers()
    first = conversions[0]
    if writes_from + len(registers) > first.launch:
        raise MeasureError("the register writes run into the first launch")
    changes = {"start": [(clock.middle(first.launch - 1), 1)],
               "cfg_we": [(clock.middle(writes_from - 1), 1),
                          (clock.middle(writes_from + len(registers) - 1), 0)],
               "cfg_addr": [], "cfg_data": [], "mode": [], "dec": []}
    for index, (address, value) in enumerate(registers):
        changes["cfg_addr"].append((clock.middle(writes_from + index - 1), address))
        changes["cfg_data"].append((clock.middle(writes_from + index - 1), value))

    changes["mode"].append((0.0, first.mode))
    for before, item in zip(conversions, conversions[1:]):
        changes["mode"].append((clock.middle(before.launch + 1), item.mode))

    for item in conversions:
        for index, decision in enumerate(item.decisions):
            changes["dec"].append((clock.middle(item.launch + modes.LEAD_CYCLES + index) + DEC_DELAY, decision))
    return changes


@dataclass(frozen=True)
class Probe:
    """An output level expected at a time, named for the deck's measure."""

    name: str
    node: str
    time: float
    value: int


def probes(conversions, clock):
    """Levels that pin each conversion to its edges and its result.

    TRACK is low half a period before the launch and high half a period
    after it. DONE rises at the expected edge, with DOUT holding the result,
    and is low again after the next launch.
    """
    checks = []
    for index, item in enumerate(conversions):
        checks += [
            Probe(f"track_before_{index}", "track", clock.middle(item.launch - 1), 0),
            Probe(f"track_after_{index}", "track", clock.middle(item.launch), 1),
            Probe(f"done_before_{index}", "done", clock.middle(item.done - 1), 0),
            Probe(f"done_after_{index}", "done", clock.middle(item.done), 1),
            Probe(f"done_cleared_{index}", "done", clock.middle(item.end), 0),
        ]
        for bit in range(BITS - 1, -1, -1):
            checks.append(Probe(f"dout{bit}_{index}", f"dout{bit}", clock.middle(item.done),
                                (item.search.result >> bit) & 1))
    return checks


def decision_probes(conversions, clock, lead=20e-9):
    """DEC just before each rise that takes a decision."""
    checks = []
    for index, item in enumerate(conversions):
        for number, decision in enumerate(item.decisions):
            taken = item.launch + modes.LEAD_CYCLES + number + 1
            checks.append(Probe(f"dec_{index}_{number}", "dec", clock.rise(taken) - lead, decision))
    return checks


def misses(checks, levels):
    """Descriptions of the probes whose level (0, 1 or None) differs from the expected one."""
    found = []
    for probe in checks:
        if probe.name not in levels:
            found.append(f"{probe.name}: not measured")
        elif levels[probe.name] != probe.value:
            found.append(f"{probe.name}: {probe.node} is {levels[probe.name]} at {probe.time * 1e6:.4f} us, "
                         f"{probe.value} expected")
    return found


# energy from charge

def window_energies(charges, vdd):
    """Energy in pJ of the pin and of each share from their charges in C.

    The pin's source delivers the current, so its charge is negative, while
    each share's source carries current from the pin and has a positive one.
    The shares must add up to the pin within SPLIT_TOLERANCE.
    """
    for name in ("pin", *SUPPLIES):
        if name not in charges or not math.isfinite(charges[name]):
            raise MeasureError(f"charge of {name} missing or not a number: {charges.get(name)!r}")
    energies = {"pin": -charges["pin"] * vdd * 1e12}
    energies.update({name: charges[name] * vdd * 1e12 for name in SUPPLIES})
    if energies["pin"] <= 0:
        raise MeasureError(f"the pin delivered {energies['pin']:.4g} pJ, no positive energy")
    parts = sum(energies[name] for name in SUPPLIES)
    if abs(parts - energies["pin"]) > SPLIT_TOLERANCE * energies["pin"]:
        raise MeasureError(f"the shares sum to {parts:.4f} pJ against {energies['pin']:.4f} pJ at the pin")
    return energies


# gate-level run

WIDTHS = {"clk": 1, "start": 1, "rst_n": 1, "dec": 1, "mode": 3, "cfg_we": 1, "cfg_addr": 3, "cfg_data": 8}
TICK = 1e-12


def testbench(changes, clock, cycles, reset_release, checks, stop, top="energy_tb"):
    """Icarus testbench that replays the inputs on the gate-level netlist and dumps it whole.

    The clock runs from its origin for the given cycles, and each probe's
    level is printed as 'name = level'.
    """
    unknown = set(changes) - set(WIDTHS)
    if unknown:
        raise MeasureError(f"no input of the logic named {', '.join(sorted(unknown))}")
    events = []
    for cycle in range(cycles):
        events += [(clock.rise(cycle), "clk = 1'b1;"), (clock.middle(cycle), "clk = 1'b0;")]
    events.append((reset_release, "rst_n = 1'b1;"))
    for pin, pin_changes in changes.items():
        for time, value in pin_changes:
            if not 0 <= value < 1 << WIDTHS[pin]:
                raise MeasureError(f"{pin} cannot take {value}")
            events.append((time, f"{pin} = {WIDTHS[pin]}'d{value};"))
    for probe in checks:
        node = re.sub(r"^dout(\d)$", r"dout[\1]", probe.node)
        events.append((probe.time, f'$display("{probe.name} = %b", {node});'))
    if any(time > stop for time, _ in events):
        raise MeasureError("an input change or probe falls after the end of the run")
    events.append((stop, "$finish;"))
    events.sort(key=lambda event: event[0])

    lines = ["`timescale 1ps/1ps", f"module {top};"]
    lines += [f"    reg {'' if width == 1 else f'[{width - 1}:0] '}{name} = 0;" for name, width in WIDTHS.items()]
    lines += ["    wire track, sample, ckc, done, ready;", "    wire [7:0] d, dout;", "",
              "    sar_ctrl dut (.clk(clk), .start(start), .rst_n(rst_n), .dec(dec), .mode(mode),",
              "        .cfg_we(cfg_we), .cfg_addr(cfg_addr), .cfg_data(cfg_data), .track(track),",
              "        .sample(sample), .ckc(ckc), .d(d), .dout(dout), .done(done), .ready(ready));", "",
              "    initial begin", '        $dumpfile("gates.vcd");', "        $dumpvars(0, dut);"]
    now = 0
    for time, statement in events:
        tick = round(time / TICK)
        if tick < now:
            raise MeasureError(f"event before the start of the run: {statement}")
        lines.append(f"        #{tick - now} {statement}")
        now = tick
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


def read_levels(output, checks):
    """Levels printed by the testbench for the probes: 0, 1 or None for an unknown."""
    names = {probe.name for probe in checks}
    levels = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            if name.strip() in levels:
                raise MeasureError(f"probe {name.strip()} printed twice")
            value = value.strip().lower()
            if value not in ("0", "1", "x", "z"):
                raise MeasureError(f"probe {name.strip()}: unparsed level {value!r}")
            levels[name.strip()] = int(value) if value in "01" else None
    return levels


# value change dumps

def vcd_tick(text):
    """Seconds per time unit of a dump."""
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not match:
        raise MeasureError("vcd has no readable $timescale")
    scale = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[match.group(2)]
    return int(match.group(1)) * scale


def _timestamp(token, number):
    try:
        return int(token[1:])
    except ValueError as error:
        raise MeasureError(f"vcd line {number}: bad time {token!r}") from error


def split_vcd(text, bounds):
    """The dump cut into one dump a window of (start, stop) in the dump's time units.

    Each piece has the original header, its window's start as its first time
    with every variable's value there as initial values, the changes after
    the start up to and including the stop, and the stop as its last time,
    so a reader takes the window's length from the piece alone.
    """
    head, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise MeasureError("vcd has no $enddefinitions")
    body_start = body.find("$end")
    if body_start < 0:
        raise MeasureError("vcd $enddefinitions has no $end")
    header = head + marker + body[:body_start + 4] + "\n"
    identifiers = set(re.findall(r"\$var\s+\S+\s+\d+\s+(\S+)\s", head))
    if not identifiers:
        raise MeasureError("vcd declares no variables")

    # changes as (time, identifier, value text)
    changes = []
    time = None
    comment = False
    for number, line in enumerate(body[body_start + 4:].splitlines(), 1):
        tokens = line.split()
        position = 0
        while position < len(tokens):
            token = tokens[position]
            position += 1
            if comment or token == "$comment":
                comment = token != "$end"
            elif token.startswith("#"):
                time = _timestamp(token, number)
            elif token.startswith("$"):
                continue
            elif token[0] in "bBrR":
                if position >= len(tokens):
                    raise MeasureError(f"vcd line {number}: vector value without identifier")
                changes.append((time, tokens[position], token))
                position += 1
            elif token[0] in "01xXzZ":
                changes.append((time, token[1:], token[0]))
            else:
                raise MeasureError(f"vcd line {number}: unparsed token {token!r}")
    if any(when is None for when, *_ in changes):
        raise MeasureError("vcd has a value before its first time")
    unknown = {identifier for _, identifier, _ in changes} - identifiers
    if unknown:
        raise MeasureError(f"vcd changes undeclared variables: {', '.join(sorted(unknown))}")
    if any(later[0] < earlier[0] for earlier, later in zip(changes, changes[1:])):
        raise MeasureError("vcd times run backwards")
    if not changes:
        raise MeasureError("vcd holds no values")

    pieces = []
    for start, stop in bounds:
        if not start < stop:
            raise MeasureError(f"empty window {start} to {stop}")
        if stop > time:
            raise MeasureError(f"window {start} to {stop} ends after the dump ({time})")
        state = {}
        inside = []
        for when, identifier, value in changes:
            if when <= start:
                state[identifier] = value
            elif when <= stop:
                inside.append((when, identifier, value))
        missing = identifiers - set(state)
        if missing:
            raise MeasureError(f"window from {start}: no value yet for {len(missing)} variables")
        lines = [header.rstrip("\n"), f"#{start}", "$dumpvars"]
        lines += [_value_line(identifier, state[identifier]) for identifier in sorted(state)]
        lines.append("$end")
        last = None
        for when, identifier, value in inside:
            if when != last:
                lines.append(f"#{when}")
                last = when
            lines.append(_value_line(identifier, value))
        if last != stop:
            lines.append(f"#{stop}")
        pieces.append("\n".join(lines) + "\n")
    return pieces


def _value_line(identifier, value):
    if value[0] in "bBrR":
        return f"{value} {identifier}"
    return f"{value}{identifier}"


# liberty

def _block_end(text, start):
    """Index just past the brace block that opens at or after start."""
    opening = text.find("{", start)
    if opening < 0:
        raise MeasureError(f"liberty: no block after offset {start}")
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise MeasureError(f"liberty: block from offset {start} is not closed")


PIN_GROUP = re.compile(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{")
POWER_GROUP = re.compile(r"\binternal_power\s*\(\s*\)\s*\{")
WHEN = re.compile(r'\bwhen\s*:\s*"([^"]*)"\s*;')
DIRECTION = re.compile(r'\bdirection\s*:\s*"?(\w+)"?\s*;')
RELATED = re.compile(r'\brelated_pin\s*:\s*"?(\w+)"?\s*;')


def exclusive_defaults(text):
    """The library with each pin's unconditional internal power confined to the states its conditions leave.

    In liberty the group without a when condition holds for the states that
    no conditional group of the same pin names, but opensta adds it to all of
    them, which counted a flip-flop's clock energy more than twice. The group
    therefore gets the complement of the others as its own condition.
    Returns the new text and the number of groups changed.
    """
    insertions = []
    for pin in PIN_GROUP.finditer(text):
        end = _block_end(text, pin.start())
        direction = DIRECTION.search(text, pin.end(), end)
        if not direction or direction.group(1) != "input":
            continue
        groups = {}
        position = pin.end()
        while True:
            group = POWER_GROUP.search(text, position, end)
            if not group:
                break
            group_end = _block_end(text, group.start())
            when = WHEN.search(text, group.end(), group_end)
            related = RELATED.search(text, group.end(), group_end)
            groups.setdefault(related.group(1) if related else None, []).append(
                (group.end(), when.group(1) if when else None))
            position = group_end
        for related, entries in groups.items():
            conditions = [when for _, when in entries if when is not None]
            defaults = [place for place, when in entries if when is None]
            if conditions and defaults:
                if len(defaults) > 1:
                    raise MeasureError(f"liberty: pin {pin.group(1)} has {len(defaults)} unconditional internal powers")
                complement = "!(" + " + ".join(f"({condition})" for condition in conditions) + ")"
                insertions.append((defaults[0], f'\n        when : "{complement}";'))
    for place, line in reversed(insertions):
        text = text[:place] + line + text[place:]
    return text, len(insertions)


# opensta's power report

POWER_ROW = re.compile(r"^\s*(Sequential|Combinational|Clock|Macro|Pad|Total)\s+"
                       r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")
INSTANCE_ROW = re.compile(r"^\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+(\S+)\s*$")
COLUMNS = ("internal", "switching", "leakage", "total")


def _numbers(fields, line):
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise MeasureError(f"power report: unparsed numbers in {line.strip()!r}") from error
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasureError(f"power report: negative or non-finite power in {line.strip()!r}")
    return dict(zip(COLUMNS, values))


def design_power(text):
    """The Total row of report_power, in W, checked against the sum of its groups."""
    rows = {}
    for line in text.splitlines():
        match = POWER_ROW.match(line)
        if match:
            if match.group(1) in rows:
                raise MeasureError(f"power report: two {match.group(1)} rows")
            rows[match.group(1)] = _numbers(match.groups()[1:], line)
    missing = [name for name in ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
               if name not in rows]
    if missing:
        raise MeasureError(f"power report: no {', '.join(missing)} row")
    total = rows.pop("Total")
    groups = sum(row["total"] for row in rows.values())
    if not math.isclose(groups, total["total"], rel_tol=1e-3, abs_tol=1e-15):
        raise MeasureError(f"power report: groups sum to {groups:.6g} W against a total of {total['total']:.6g} W")
    return total


def instance_power(text):
    """Each instance's row of report_power -instances, in W, by name."""
    rows = {}
    for line in text.splitlines():
        match = INSTANCE_ROW.match(line)
        if match:
            name = match.group(5).replace("\\", "")
            if name in rows:
                raise MeasureError(f"power report: instance {name} listed twice")
            rows[name] = _numbers(match.groups()[:4], line)
    if not rows:
        raise MeasureError("power report: no instance rows")
    return rows


def unannotated_count(text):
    """The count that report_activity_annotation gives, which must come with an empty list."""
    counts = re.findall(r"^\s*unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise MeasureError(f"activity report: {len(counts)} unannotated counts, one expected")
    listed = text.split("Unannotated pins:", 1)
    if len(listed) != 2:
        raise MeasureError("activity report: no list of unannotated pins")
    pins = [line.strip() for line in listed[1].splitlines() if line.startswith(" ") and line.strip()]
    count = int(counts[0])
    if count != len(pins):
        raise MeasureError(f"activity report: {count} unannotated pins counted, {len(pins)} listed")
    return count


def power_script(library, netlist, count, period):
    """OpenSTA script that reports the power of each window's dump, window_K.vcd, with '== name' headings.

    The output buffers are found as the drivers of the output ports.
    """
    lines = [f"read_liberty {library}", f"read_verilog {netlist}", "link_design sar_ctrl",
             f"create_clock -name clk -period {period * 1e9:.6f} [get_ports clk]",
             "set buffers {}",
             "foreach port [all_outputs] {",
             '    foreach pin [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == output"] {',
             "        lappend buffers [get_cells -of_objects $pin]",
             "    }",
             "}",
             'puts "== outputs [llength [all_outputs]]"',
             'foreach cell $buffers { puts "[get_full_name $cell] [get_property $cell ref_name]" }']
    for index in range(count):
        lines += [f'puts "== read {index}"', f"read_vcd -scope energy_tb/dut window_{index}.vcd",
                  f'puts "== annotation {index}"', "report_activity_annotation -report_unannotated",
                  f'puts "== design {index}"', "report_power -digits 6",
                  f'puts "== buffers {index}"', "report_power -instances $buffers -digits 6"]
    lines.append('puts "== end"')
    return "\n".join(lines) + "\n"


def sections(text):
    """Output of the power script, split at its '== name' lines."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


# opensta checks each clock pin's toggle rate in the dump against the sdc
# clock, and the gated clocks toggle less by design
CLOCK_WARNINGS = ("vcd period", "has no vcd transitions")


def core_energies(log, bounds):
    """Energy in pJ of the logic without its output buffers in each window of (start, stop) in s."""
    problems = [line.strip() for line in log.splitlines()
                if line.lstrip().lower().startswith(("warning", "error"))
                and not any(text in line for text in CLOCK_WARNINGS)]
    if problems:
        raise MeasureError("sta: " + "; ".join(problems[:4]))
    found = sections(log)
    if "end" not in found:
        raise MeasureError("sta did not reach the end of its script")
    outputs = [key for key in found if key.startswith("outputs ")]
    if len(outputs) != 1 or not outputs[0].split()[1].isdigit():
        raise MeasureError("sta did not count the outputs")
    buffers = [line.split() for line in found[outputs[0]].splitlines() if line.strip()]
    if (len(buffers) != int(outputs[0].split()[1]) or any(len(fields) != 2 for fields in buffers)
            or len({fields[0] for fields in buffers}) != len(buffers)
            or not all(fields[1].startswith("sg13g2_buf_") for fields in buffers)):
        raise MeasureError("the netlist's outputs are not each driven by a kit buffer of their own")
    names = {name for name, _ in buffers}

    energies = []
    for index, (start, stop) in enumerate(bounds):
        if not re.search(r"Annotated [1-9]\d* pin activities", found.get(f"read {index}", "")):
            raise MeasureError(f"window {index}: sta read no activity")
        if unannotated_count(found.get(f"annotation {index}", "")) != 0:
            raise MeasureError(f"window {index}: sta left pins without activity")
        total = design_power(found.get(f"design {index}", ""))
        rows = instance_power(found.get(f"buffers {index}", ""))
        if set(rows) != names:
            raise MeasureError(f"window {index}: the buffer report does not list the output buffers")
        core = total["total"] - sum(row["total"] for row in rows.values())
        energies.append(core * (stop - start) * 1e12)
    return energies
