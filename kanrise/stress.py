import re

import numpy as np

from . import MeasurementError

# the kit's limit on every terminal pair of a low-voltage MOSFET
LIMIT = 1.6
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))


def subcircuits(text):
    """Subcircuit bodies of a netlist by lower-case name: (ports, instance lines)."""
    found = {}
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    current = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            found[current] = ([f.lower() for f in fields[2:] if "=" not in f], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            found[current][1].append([f.lower() for f in fields])
    return found


def devices(text, instance):
    """Every low-voltage MOSFET below one instance line of the deck (such as the fixture's
    'XFIX DATA_SRC ... 0 kanrise_fixture'), with the ngspice node of each terminal:
    [(path, {d, g, s, b: node})]. Subcircuits not defined in text (standard cells) are not entered."""
    circuits = subcircuits(text)
    placed = []

    def walk(fields, path, node, depth):
        nets = [f for f in fields[1:] if "=" not in f]
        model, nets = nets[-1], nets[:-1]
        if model in DEVICES:
            if len(nets) != 4:
                raise MeasurementError(f"{path}: {len(nets)} terminals on {model}")
            placed.append((path, dict(zip("dgsb", (node(n) for n in nets)))))
            return
        if model not in circuits:
            return
        if depth > 20:
            raise MeasurementError(f"subcircuit nesting too deep at {path}")
        ports, body = circuits[model]
        if len(ports) != len(nets):
            raise MeasurementError(f"{path}: {len(nets)} nets for {len(ports)} ports of {model}")
        outer = {port: node(net) for port, net in zip(ports, nets)}

        def inner(net):
            if net in outer:
                return outer[net]
            return "0" if net in ("0", "gnd") else f"{path}.{net}"

        for child in body:
            walk(child, f"{path}.{child[0]}", inner, depth + 1)

    fields = [f.lower() for f in instance.split()]
    if len(fields) < 2 or fields[-1] not in circuits:
        raise MeasurementError(f"instance {instance!r} names no subcircuit of the netlist")
    walk(fields, fields[0], lambda net: net, 0)
    if not placed:
        raise MeasurementError(f"no MOSFET below {instance}")
    return placed


def terminal_stress(placed, voltages):
    """Largest terminal-pair difference of each device over a run: [(path, pair, volts)], largest first.
    voltages maps node to its waveform; '0' is ground."""
    results = []
    for path, terminals in placed:
        waves = {}
        for terminal, node in terminals.items():
            if node == "0":
                continue
            if node not in voltages:
                raise MeasurementError(f"{path}: no waveform for node {node}")
            wave = np.asarray(voltages[node], dtype=float)
            if wave.size == 0 or not np.all(np.isfinite(wave)):
                raise MeasurementError(f"{path}: empty or non-finite waveform at {node}")
            waves[terminal] = wave
        length = {w.size for w in waves.values()}
        if len(length) > 1:
            raise MeasurementError(f"{path}: waveforms of unequal length")
        zero = np.zeros(length.pop() if length else 1)
        worst = max(((a + b, float(np.max(np.abs(waves.get(a, zero) - waves.get(b, zero))))) for a, b in PAIRS),
                    key=lambda item: item[1])
        results.append((path, *worst))
    return sorted(results, key=lambda item: -item[2])


def over_limit(results, limit=LIMIT):
    """Devices whose largest terminal difference exceeds the limit."""
    return [item for item in results if item[2] > limit]


def probe_nodes(placed):
    """Sorted nodes to save for terminal_stress, ground left out."""
    return sorted({node for _, terminals in placed for node in terminals.values() if node != "0"})


def node_name(node):
    """ngspice vector name of a node."""
    if not re.fullmatch(r"[\w.#\[\]<>:-]+", node):
        raise MeasurementError(f"node name {node!r} can't be saved")
    return f"v({node})"
