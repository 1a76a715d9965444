"""Input-referred noise of the comparator, estimated from .noise of its input pair and tail.

ngspice has no periodic noise analysis, so the white density of the pair and
tail is taken through the integration window of a transient of the same
devices. Flicker noise below the conversion rate acts as a slow offset and is
left out.
"""

import math
import re
from pathlib import Path

from .measure import CODES
from .spice import read_wrdata, run_deck, run_log

NETLIST = Path(__file__).resolve().parent.parent / "ip" / "comparator.spice"
BOLTZMANN = 1.380649e-23

WHITE_FREQUENCY = 50e6
DRAIN_SHARE = 0.9
LOAD_OHMS = 1e3
THRESHOLD = 0.35

# device, the nodes the decks drive it by
DEVICES = {"xtail": ("tail", "ckc", "vss", "vss"),
           "xin_p": ("int_p", "inp", "tail", "vss"),
           "xin_n": ("int_n", "inn", "tail", "vss"),
           "xcap_p": ("vss", "int_p", "vss", "vss"),
           "xcap_n": ("vss", "int_n", "vss", "vss")}


class NoiseError(RuntimeError):
    """A netlist line or simulated value the estimate needs is missing."""


def read_devices(path):
    """Instance lines of the devices in DEVICES, from the comparator subcircuit."""
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)

    inside = False
    found = {}
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "comparator"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0] in DEVICES:
            if words[0] in found:
                raise NoiseError(f"{path}: {words[0]} is given twice")
            found[words[0]] = parse_instance(path, words)

    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise NoiseError(f"{path}: no line for {', '.join(missing)} in subckt comparator")
    return found


def parse_instance(path, words):
    name = words[0]
    if len(words) < 6:
        raise NoiseError(f"{path}: can't parse the line of {name}: {' '.join(words)}")
    nodes, model = tuple(words[1:5]), words[5]
    parameters = {}
    for word in words[6:]:
        match = re.fullmatch(r"([a-z_]\w*)=(\S+)", word)
        if not match:
            raise NoiseError(f"{path}: can't parse {word!r} on the line of {name}")
        parameters[match.group(1)] = match.group(2)
    for key in ("w", "l"):
        if key not in parameters:
            raise NoiseError(f"{path}: {name} has no {key}")
    if nodes != DEVICES[name]:
        raise NoiseError(f"{path}: {name} connects {' '.join(nodes)}, "
                         f"the decks drive it as {' '.join(DEVICES[name])}")
    return {"nodes": nodes, "model": model, "parameters": parameters}


def instance_line(name, device):
    sizes = " ".join(f"{key}={value}" for key, value in device["parameters"].items())
    return f"{name} {' '.join(device['nodes'])} {device['model']} {sizes}"


def noise_deck(head, vdd, devices):
    # the loads are written noisy=0 so that only the pair and tail reach the output sum
    return "\n".join([
        "comparator input pair noise",
        *head,
        "vclock ckc vdd 0",
        "vinp inp vdd dc 0 ac 1",
        "vinn inn vdd 0",
        f"vbias bias vss {DRAIN_SHARE * vdd:.6g}",
        f"rload_p bias int_p {LOAD_OHMS:g} noisy=0",
        f"rload_n bias int_n {LOAD_OHMS:g} noisy=0",
        *(instance_line(name, devices[name]) for name in ("xtail", "xin_p", "xin_n")),
        ".control",
        "set num_threads=1",
        "noise v(int_p,int_n) vinp dec 20 1k 10g",
        "setplot noise1",
        "wrdata inoise.dat inoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def integration_deck(head, vdd, devices):
    # the reset devices are left out, and .ic holds the int nodes at vdd through the operating point instead
    return "\n".join([
        "comparator integration time",
        *head,
        f"vclock ckc vss pulse(0 {vdd} 1n 100p 100p 500n 1u)",
        "vinp inp vdd 0",
        "vinn inn vdd 0",
        *(instance_line(name, devices[name]) for name in DEVICES),
        f".ic v(int_p)={vdd} v(int_n)={vdd}",
        ".control",
        "set num_threads=1",
        "tran 10p 200n",
        f"meas tran clock_edge when v(ckc)={vdd / 2:.6g} rise=1",
        f"meas tran threshold_reached when v(int_p)={vdd - THRESHOLD:.6g} fall=1",
        "let integration = threshold_reached - clock_edge",
        'echo "integration_time = $&integration"',
        ".endc",
        ".end",
        "",
    ])


def density_at(frequencies, values, frequency):
    """Log-log interpolation of a spectrum at one frequency."""
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low <= frequency <= high:
            share = math.log(frequency / low) / math.log(high / low)
            first, second = values[index - 1], values[index]
            if first <= 0 or second <= 0:
                break
            return math.exp(math.log(first) + share * math.log(second / first))
    raise NoiseError(f"no positive input noise density around {frequency:g} Hz")


def estimate(head, vdd, devices, folder):
    """White density, integration time and sigma at the comparator input.

    head holds the deck lines after the title: models, options, temperature
    and the supply between vdd and vss.
    """
    spectrum = folder / "inoise.dat"
    spectrum.unlink(missing_ok=True)
    run_log(folder, "noise", noise_deck(head, vdd, devices))
    frequencies, (density,) = read_wrdata(spectrum, 1)
    white = density_at(frequencies, density, WHITE_FREQUENCY)

    values = run_deck(folder, "integration", integration_deck(head, vdd, devices),
                      ["integration_time"])
    time = values["integration_time"]
    if not math.isfinite(time) or time <= 0:
        raise NoiseError(f"integration time {time} s")
    sigma = math.sqrt(white ** 2 / (2 * time))
    return {"white": white, "time": time, "sigma": sigma, "sigma_lsb": sigma / (vdd / CODES)}


def bench_sigma(corner, folder):
    """Comparator noise sigma in volts at a signoff corner, with its models and sample."""
    folder.mkdir(parents=True, exist_ok=True)
    head = [f".include {corner.header}", f"vsupply vdd vss {corner.vdd}", "vground vss 0 0"]
    return estimate(head, corner.vdd, read_devices(NETLIST), folder)["sigma"]
