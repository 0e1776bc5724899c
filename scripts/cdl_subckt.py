#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line at the start")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_library(text):
    cells = {}
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            cells[fields[1].lower()] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError("no .subckt in the cell library")
    return cells


def read_cdl(text):
    """Returns (name, ports, instances) of the one subcircuit in a CDL netlist, where each
    instance is (name, nets, master)."""
    subckt = None
    instances = []
    ended = False
    for line in logical_lines(text):
        fields = [field for field in line.split() if field != "/"]
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise NetlistError("more than one .subckt")
            if len(fields) < 2:
                raise NetlistError("unnamed .subckt")
            subckt = (fields[1], fields[2:])
        elif keyword == ".ends":
            if subckt is None or ended:
                raise NetlistError(".ends without its .subckt")
            ended = True
        elif keyword.startswith("x") and subckt is not None and not ended:
            if len(fields) < 3:
                raise NetlistError(f"instance line too short: {line!r}")
            instances.append((fields[0], fields[1:-1], fields[-1]))
        else:
            raise NetlistError(f"unexpected line: {line!r}")
    if subckt is None or not ended:
        raise NetlistError("no complete .subckt")
    if not instances:
        raise NetlistError(f"{subckt[0]} has no instances")
    return subckt[0], subckt[1], instances


def flat_name(net):
    bus = re.fullmatch(r"([A-Za-z_]\w*)\[(\d+)\]", net)
    if bus:
        return f"{bus.group(1)}{bus.group(2)}"
    return re.sub(r"\W", "_", net)


def convert(cdl_text, library_text, ports):
    """Rewrites the routed design's CDL as a SPICE subcircuit with flat net names and the
    given port order, checking every instance against the cell library."""
    name, cdl_ports, instances = read_cdl(cdl_text)
    library = read_library(library_text)

    names = {}
    used = {}

    def rename(net):
        if net not in names:
            flat = flat_name(net)
            if flat.lower() in used and used[flat.lower()] != net:
                raise NetlistError(f"{net} and {used[flat.lower()]} both become {flat}")
            used[flat.lower()] = net
            names[net] = flat
        return names[net]

    flat_ports = [rename(port) for port in cdl_ports]
    if sorted(flat_ports) != sorted(ports):
        extra = sorted(set(flat_ports) - set(ports))
        absent = sorted(set(ports) - set(flat_ports))
        raise NetlistError(f"ports differ, in the CDL only: {extra}, wanted but absent: {absent}")
    for supply in SUPPLIES:
        if supply not in flat_ports:
            raise NetlistError(f"no {supply} port")

    lines = []
    for instance, nets, master in instances:
        pins = library.get(master.lower())
        if pins is None:
            raise NetlistError(f"{instance}: {master} is not in the cell library")
        if len(pins) != len(nets):
            raise NetlistError(f"{instance}: {len(nets)} nets on {master}, which has {len(pins)} pins")
        for pin, net in zip(pins, nets):
            if pin in SUPPLIES and net != pin:
                raise NetlistError(f"{instance}: supply pin {pin} is on {net}")
        lines.append(" ".join([instance, *(rename(net) for net in nets), master]))

    connected = {net for line in lines for net in line.split()[1:-1]}
    loose = [port for port in ports if port not in connected]
    if loose:
        raise NetlistError(f"ports on no cell: {' '.join(loose)}")

    text = [f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"]
    return "\n".join(text) + "\n", len(lines)


def main():
    parser = argparse.ArgumentParser(description="Turn a CDL netlist from OpenROAD into a SPICE subcircuit.")
    parser.add_argument("cdl")
    parser.add_argument("spice")
    parser.add_argument("--ports", required=True, help="port order of the subcircuit, space separated")
    arguments = parser.parse_args()

    library_path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                                "spice", "sg13g2_stdcell.spice")
    try:
        with open(arguments.cdl) as handle:
            cdl_text = handle.read()
        with open(library_path) as handle:
            library_text = handle.read()
        text, count = convert(cdl_text, library_text, arguments.ports.split())
    except (NetlistError, OSError) as error:
        sys.exit(f"cdl_subckt: {arguments.cdl}: {error}")

    with open(arguments.spice, "w") as handle:
        handle.write(f"* routed {os.path.basename(arguments.cdl)}, {count} cells, written by scripts/cdl_subckt.py\n")
        handle.write(text)


if __name__ == "__main__":
    main()
