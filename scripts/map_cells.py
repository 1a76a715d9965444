#!/usr/bin/env python3
"""Rewrite a Yosys write_spice netlist so that every kit cell instance
follows the port order of the kit's own cell netlist."""

import argparse
import re
import sys
from pathlib import Path

POWER_PINS = ("VDD", "VSS")


class MapError(Exception):
    pass


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MapError(f"continuation line without a statement: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_kit_cells(text):
    cells = {}
    for line in spice_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise MapError(f"kit .subckt line without a name: {line!r}")
            cells[fields[1]] = fields[2:]
    return cells


def read_yosys_cells(text):
    # port order of the modules that Yosys read, as written by write_verilog -blackboxes
    cells = {}
    pattern = re.compile(r"\bmodule\s+(\\?\S+?)\s*\((.*?)\)\s*;", re.S)
    for match in pattern.finditer(text):
        name = match.group(1).lstrip("\\")
        ports = [port.strip() for port in match.group(2).split(",") if port.strip()]
        cells[name] = ports
    return cells


def net_name(net, port_bits):
    if net in port_bits:
        return port_bits[net]
    if re.fullmatch(r"\d+", net):
        return "n" + net
    return net.replace(".", "_")


class Union:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, keep, drop):
        self.parent[self.find(drop)] = self.find(keep)


def map_netlist(netlist, yosys_cells, kit_cells, supply="vddl", ground="vss",
                source="", tool="scripts/map_cells.py"):
    lines = spice_lines(netlist)

    subckt = [line.split() for line in lines if line.split()[0].lower() == ".subckt"]
    if len(subckt) != 1:
        raise MapError(f"expected exactly one .subckt in the Yosys netlist, found {len(subckt)}")
    name = subckt[0][1]
    yosys_ports = subckt[0][2:]

    # bus bits d.7 become d7 on the subcircuit
    port_bits = {port: port.replace(".", "") for port in yosys_ports}
    ports = [port_bits[port] for port in yosys_ports]
    if len(set(ports)) != len(ports):
        raise MapError(f"port names collide after removing bus dots: {ports}")
    for rail in (supply, ground):
        if rail in ports:
            raise MapError(f"supply net {rail} is already a port of {name}")

    # 0 V jumpers only alias nets, so merge them
    aliases = Union()
    port_set = set(yosys_ports)
    instances = []
    for line in lines:
        fields = line.split()
        head = fields[0]
        if head.lower() in (".subckt", ".ends", ".end"):
            continue
        if head[0] in "Vv" and len(fields) == 5 and fields[3].upper() == "DC" and float(fields[4]) == 0:
            first, second = fields[1], fields[2]
            if first in port_set and second in port_set:
                raise MapError(f"jumper {head} joins two ports ({first}, {second})")
            if second in port_set:
                aliases.join(second, first)
            else:
                aliases.join(first, second)
            continue
        if head[0] not in "Xx":
            raise MapError(f"unexpected element in the Yosys netlist: {line!r}")
        instances.append(fields)

    renamed = {}

    def net(original):
        root = aliases.find(original)
        if root in (supply, ground):
            return root
        mapped = net_name(root, port_bits)
        previous = renamed.setdefault(mapped, root)
        if previous != root:
            raise MapError(f"nets {previous} and {root} both map to {mapped}")
        return mapped

    body = []
    for fields in instances:
        instance, nets, cell = fields[0], fields[1:-1], fields[-1]
        if cell not in yosys_cells:
            raise MapError(f"{instance}: no Yosys definition of cell {cell}")
        if cell not in kit_cells:
            raise MapError(f"{instance}: cell {cell} is not defined in the kit netlist")
        order = yosys_cells[cell]
        if len(order) != len(nets):
            raise MapError(f"{instance}: {cell} has {len(order)} ports in its Yosys definition "
                           f"but {len(nets)} nets in the instance")
        kit_order = kit_cells[cell]
        for pin in order:
            if pin not in kit_order:
                raise MapError(f"{instance}: port {pin} of {cell} is not a port of the kit cell "
                               f"({' '.join(kit_order)})")
            if pin in POWER_PINS:
                raise MapError(f"{instance}: Yosys connects power pin {pin} of {cell}")
        by_pin = dict(zip(order, nets))
        connected = []
        for pin in kit_order:
            if pin == "VDD":
                connected.append(supply)
            elif pin == "VSS":
                connected.append(ground)
            elif pin in by_pin:
                connected.append(net(by_pin[pin]))
            else:
                raise MapError(f"{instance}: kit port {pin} of {cell} has no net in the Yosys netlist")
        body.append(" ".join([instance, *connected, cell]))

    out = [f"* generated by {tool} from {source or 'a Yosys write_spice netlist'}, do not edit",
           f".subckt {name} {' '.join(ports)} {supply} {ground}",
           *body,
           ".ends",
           ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys write_spice output")
    parser.add_argument("--yosys-cells", type=Path, required=True,
                        help="cell modules as Yosys read them (write_verilog -blackboxes)")
    parser.add_argument("--kit", type=Path, required=True, help="kit standard cell SPICE netlist")
    parser.add_argument("--supply", default="vddl")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--source", default="", help="description of the source for the header")
    args = parser.parse_args(argv)

    try:
        text = map_netlist(args.netlist.read_text(),
                           read_yosys_cells(args.yosys_cells.read_text()),
                           read_kit_cells(args.kit.read_text()),
                           supply=args.supply, ground=args.ground,
                           source=args.source or args.netlist.name)
    except (MapError, OSError, ValueError) as error:
        print(f"map_cells: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
