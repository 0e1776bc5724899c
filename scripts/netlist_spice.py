#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")

TOKEN_PATTERN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<identifier>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+|\d+)
  | (?P<symbol>[()\[\]:;,.{}#=])
    """,
    re.VERBOSE | re.DOTALL,
)


class NetlistError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(Token("identifier", value[1:], line))
        elif kind not in ("space", "comment", "attribute"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def read_library(path):
    cells = {}
    statements = []
    with open(path) as handle:
        for raw in handle:
            if raw.startswith("+") and statements:
                statements[-1] += " " + raw[1:].strip()
            else:
                statements.append(raw.strip())
    for statement in statements:
        fields = statement.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1].lower()] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


END = Token("end", "", 0)


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return END
        return self.tokens[self.index]

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is END:
            raise NetlistError("unexpected end of netlist")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            wanted = text if text is not None else kind
            raise NetlistError(f"line {token.line}: expected {wanted}, found {token.text!r}")
        self.index += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token is not END and token.text == text:
            self.index += 1
            return True
        return False

    def skip_statement(self):
        start = self.peek()
        words = []
        while self.peek() is not END and self.peek().text != ";":
            words.append(self.take().text)
        return f"line {start.line}: unparsed statement '{' '.join(words[:8])}'"

    def parse_range(self):
        if not self.accept("["):
            return None
        left = int(self.take(kind="constant").text)
        self.take(":")
        right = int(self.take(kind="constant").text)
        self.take("]")
        step = 1 if right >= left else -1
        return list(range(left, right + step, step))

    def parse_modules(self):
        modules = []
        while self.peek() is not END:
            token = self.take(kind="identifier")
            if token.text != "module":
                raise NetlistError(f"line {token.line}: expected module, found {token.text!r}")
            modules.append(self.parse_module())
        return modules

    def parse_module(self):
        module = {"name": self.take(kind="identifier").text, "ports": [],
                  "directions": {}, "nets": {}, "instances": []}
        self.take("(")
        if not self.accept(")"):
            while True:
                module["ports"].append(self.take(kind="identifier").text)
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")

        while True:
            token = self.peek()
            if token is END:
                raise NetlistError(f"module {module['name']}: missing endmodule")
            if token.text == "endmodule":
                self.take()
                return module
            if token.text in ("input", "output", "inout", "wire"):
                self.parse_declaration(module)
            elif token.kind == "identifier" and token.text not in ("assign", "reg", "parameter",
                                                                    "localparam", "always", "supply0",
                                                                    "supply1", "tri", "generate"):
                self.parse_instance(module)
            else:
                raise NetlistError(self.skip_statement())

    def parse_declaration(self, module):
        keyword = self.take().text
        self.accept("signed")
        bits = self.parse_range()
        while True:
            name = self.take(kind="identifier").text
            if name in module["nets"] and module["nets"][name] != bits:
                raise NetlistError(f"net {name} declared with two widths")
            module["nets"][name] = bits
            if keyword != "wire":
                module["directions"][name] = keyword
            if self.accept(";"):
                return
            self.take(",")

    def parse_instance(self, module):
        cell = self.take(kind="identifier")
        if self.peek().text == "#":
            raise NetlistError(f"line {cell.line}: parameter override on {cell.text} is not supported")
        name = self.take(kind="identifier").text
        self.take("(")
        connections = {}
        if not self.accept(")"):
            while True:
                if self.peek().text != ".":
                    raise NetlistError(f"line {cell.line}: {name} uses positional connections")
                self.take(".")
                pin = self.take(kind="identifier").text
                if pin in connections:
                    raise NetlistError(f"line {cell.line}: {name} connects pin {pin} twice")
                self.take("(")
                connections[pin] = self.parse_net(name, pin)
                self.take(")")
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        module["instances"].append({"cell": cell.text, "name": name,
                                    "connections": connections, "line": cell.line})

    def parse_net(self, instance, pin):
        token = self.peek()
        if token.text == ")":
            return None
        if token.kind == "constant":
            raise NetlistError(f"line {token.line}: {instance}.{pin} is tied to constant {token.text}, "
                               "map constants to tie cells first")
        if token.kind != "identifier":
            raise NetlistError(f"line {token.line}: {instance}.{pin} connects to an expression")
        name = self.take().text
        if not self.accept("["):
            return (name, None)
        bit = int(self.take(kind="constant").text)
        if self.peek().text != "]":
            raise NetlistError(f"line {token.line}: {instance}.{pin} connects to a part select")
        self.take("]")
        return (name, bit)


def spice_name(name, bit):
    legal = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return legal if bit is None else f"{legal}{bit}"


class NameTable:
    # spice node names are case-insensitive, so two verilog nets may collide
    def __init__(self):
        self.used = {}

    def claim(self, spice, verilog):
        key = spice.lower()
        if key in self.used and self.used[key] != verilog:
            raise NetlistError(f"{verilog} and {self.used[key]} both map to SPICE name {spice}")
        self.used[key] = verilog
        return spice


def convert(module, library, source):
    nodes = NameTable()
    for rail in SUPPLY_PINS:
        nodes.claim(rail, f"supply {rail}")

    def node(reference):
        name, bit = reference
        if name not in module["nets"]:
            raise NetlistError(f"net {name} is not declared")
        bits = module["nets"][name]
        if bit is None and bits is not None and len(bits) > 1:
            raise NetlistError(f"bus {name} connected as a whole")
        if bit is not None and (bits is None or bit not in bits):
            raise NetlistError(f"{name}[{bit}] is out of the declared range")
        if bit is None and bits is not None:
            bit = bits[0]
        label = name if bit is None else f"{name}[{bit}]"
        return nodes.claim(spice_name(name, bit), label), label

    # subcircuit ports
    port_nodes = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
        bits = module["nets"][port]
        for bit in bits if bits is not None else [None]:
            port_nodes.append(node((port, bit)))

    # cell instances
    lines = []
    instance_names = NameTable()
    touched = set()
    for instance in module["instances"]:
        pins = library.get(instance["cell"].lower())
        if pins is None:
            raise NetlistError(f"line {instance['line']}: cell {instance['cell']} is not in the library")
        for pin in instance["connections"]:
            if pin not in pins:
                raise NetlistError(f"line {instance['line']}: {instance['cell']} has no pin {pin}")
        terminals = []
        for pin in pins:
            reference = instance["connections"].get(pin)
            if reference is None and pin in SUPPLY_PINS and pin not in instance["connections"]:
                terminals.append(pin)
                continue
            if reference is None:
                raise NetlistError(f"line {instance['line']}: pin {pin} of {instance['name']} is unconnected")
            spice, label = node(reference)
            touched.add(label)
            terminals.append(spice)
        label = "X" + spice_name(instance["name"], None)
        instance_names.claim(label, instance["name"])
        lines.append(" ".join([label] + terminals + [instance["cell"]]))

    # ports without a cell behind them
    for spice, label in port_nodes:
        if label not in touched:
            raise NetlistError(f"port {label} is connected to no cell")

    header = [spice for spice, _ in port_nodes] + list(SUPPLY_PINS)
    text = [f"* generated by scripts/netlist_spice.py from {source}, do not edit",
            f".subckt {module['name']} {' '.join(header)}"]
    text += lines
    text.append(f".ends {module['name']}")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Convert a flat gate-level Verilog netlist to a SPICE subcircuit.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--library", help="standard-cell SPICE file, default from PDK_ROOT")
    arguments = parser.parse_args()

    library_path = arguments.library
    if library_path is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("netlist_spice: PDK_ROOT is not set and no --library given")
        library_path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                                    "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

    try:
        library = read_library(library_path)
        with open(arguments.verilog) as handle:
            modules = Parser(tokenize(handle.read())).parse_modules()
        if len(modules) != 1:
            raise NetlistError(f"expected one flat module, found {len(modules)}")
        text = convert(modules[0], library, arguments.verilog)
    except (NetlistError, OSError, ValueError) as error:
        sys.exit(f"netlist_spice: {arguments.verilog}: {error}")

    with open(arguments.spice, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
