#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_v2spice.py : gate-level Verilog to a SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY  = {"VDD": "VDDD", "VSS": "VSS"}
RESERVED = {"vddd", "vss", "0", "gnd"}
ASSIGN_OHMS = 1

# Estimated wire load on every signal node of the unrouted netlist: a short
# local route of about 10 um at 0.1 fF/um, and 0.5 fF of via and branch per
# pin that the net reaches. The cells' own pins and junctions are in their
# transistors already.
WIRE_FF = 1.0
WIRE_PIN_FF = 0.5

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+\s*'[bBhHdDoO][0-9a-fA-F_xXzZ?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]:;,.={}])
""", re.VERBOSE)
BLANKED = re.compile(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", re.DOTALL)
BASES   = {"b": 2, "o": 8, "d": 10, "h": 16}


class NetlistError(Exception):
    pass


# ==============================================================================
# Cell library
# ==============================================================================

def read_library(path):
    """Port order of every .subckt, and whether it holds any device."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)

    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": [word for word in words[2:] if "=" not in word], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# ==============================================================================
# Verilog tokens and parser
# ==============================================================================

def tokenize(text, source):
    # comments and attributes become blanks, keeping line numbers
    text = BLANKED.sub(lambda match: re.sub(r"[^\n]", " ", match.group(0)), text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise NetlistError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:

    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source
        self.nets = {}
        self.directions = {}
        self.ports = []
        self.assigns = []
        self.instances = []

    def fail(self, message):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 1
        raise NetlistError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else ("end", "", 0)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end" or (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind or "more text"
            self.fail(f"expected {wanted}, found {token[1] or 'the end of the file'!r}")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[0] == "symbol" and self.peek()[1] == value:
            self.index += 1
            return True
        return False

    # ---- Module ----
    def module(self):
        self.take("name", "module")
        self.name = self.take("name")
        self.take("symbol", "(")
        if not self.accept(")"):
            self.ports.append(self.take("name"))
            while self.accept(","):
                self.ports.append(self.take("name"))
            self.take("symbol", ")")
        self.take("symbol", ";")

        while True:
            keyword = self.take("name")
            if keyword == "endmodule":
                break
            if keyword in ("input", "output", "inout", "wire"):
                self.declaration(keyword)
            elif keyword == "assign":
                self.assign()
            else:
                self.instance(keyword)
        if self.peek()[0] != "end":
            self.fail("one module is expected, found more text after endmodule")

        for port in self.ports:
            if port not in self.directions:
                self.fail(f"port {port} has no direction")

    def declaration(self, keyword):
        width = self.range() if self.peek()[1] == "[" else None
        while True:
            name = self.take("name")
            if name in self.nets and self.nets[name] != width:
                self.fail(f"{name} is declared twice with different widths")
            self.nets[name] = width
            if keyword != "wire":
                if name not in self.ports:
                    self.fail(f"{name} is declared {keyword} but is not in the port list")
                self.directions[name] = keyword
            if not self.accept(","):
                break
        self.take("symbol", ";")

    def range(self):
        self.take("symbol", "[")
        left = int(self.take("number"))
        self.take("symbol", ":")
        right = int(self.take("number"))
        self.take("symbol", "]")
        return left, right

    def assign(self):
        target = self.expression()
        self.take("symbol", "=")
        value = self.expression()
        self.take("symbol", ";")
        if any(bit[0] == "constant" for bit in target):
            self.fail("a constant cannot be assigned to")
        if len(target) != len(value):
            self.fail(f"assign of {len(value)} bits to {len(target)}")
        self.assigns.extend(zip(target, value))

    def instance(self, cell):
        name = self.take("name")
        self.take("symbol", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"instance {name} connects by position, not by name")
                pin = self.take("name")
                self.take("symbol", "(")
                if self.peek()[1] == ")":
                    self.fail(f"pin {pin} of instance {name} is left open")
                bits = self.expression()
                self.take("symbol", ")")
                if len(bits) != 1:
                    self.fail(f"pin {pin} of instance {name} gets {len(bits)} bits")
                if pin in pins:
                    self.fail(f"pin {pin} of instance {name} is connected twice")
                pins[pin] = bits[0]
                if not self.accept(","):
                    break
            self.take("symbol", ")")
        self.take("symbol", ";")
        self.instances.append((cell, name, pins))

    # ---- Bits, most significant first ----
    def expression(self):
        kind, value, _ = self.peek()
        if kind == "symbol" and value == "{":
            self.index += 1
            bits = self.expression()
            while self.accept(","):
                bits += self.expression()
            self.take("symbol", "}")
            return bits
        if kind == "constant":
            self.index += 1
            return constant_bits(value, self.fail)
        name = self.take("name")
        if name not in self.nets:
            self.fail(f"{name} is not declared")
        width = self.nets[name]
        if self.peek()[1] != "[":
            if width is None:
                return [("net", name, None)]
            left, right = width
            step = -1 if left >= right else 1
            return [("net", name, index) for index in range(left, right + step, step)]
        if width is None:
            self.fail(f"{name} is not a bus")
        self.take("symbol", "[")
        index = int(self.take("number"))
        if self.accept(":"):
            self.fail(f"part select of {name}")
        self.take("symbol", "]")
        if not min(width) <= index <= max(width):
            self.fail(f"{name}[{index}] is outside [{width[0]}:{width[1]}]")
        return [("net", name, index)]


def constant_bits(text, fail):
    size, value = text.replace(" ", "").split("'")
    digits = value[1:].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        fail(f"constant {text} holds x or z")
    try:
        number = int(digits, BASES[value[0].lower()])
    except ValueError:
        fail(f"cannot read constant {text}")
    width = int(size)
    if width < 1 or number >> width:
        fail(f"constant {text} does not fit its width")
    return [("constant", (number >> shift) & 1, None) for shift in range(width - 1, -1, -1)]


# ==============================================================================
# Nets and instances
# ==============================================================================

def spice_name(name, index=None):
    clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return clean if index is None else f"{clean}{index}"


def port_bits(parser):
    bits = []
    for port in parser.ports:
        width = parser.nets[port]
        if width is None:
            bits.append((port, None))
        else:
            bits.extend((port, index) for index in range(min(width), max(width) + 1))
    return bits


def resolve(parser):
    """SPICE node of every bit, and the resistors that join port to port."""
    keys = {}
    for name, width in parser.nets.items():
        indices = [None] if width is None else range(min(width), max(width) + 1)
        for index in indices:
            node = spice_name(name, index)
            if node.lower() in RESERVED:
                raise NetlistError(f"net {name} would become the reserved node {node}")
            if node.lower() in keys:
                raise NetlistError(f"nets {keys[node.lower()]} and {name} both become {node}")
            keys[node.lower()] = name

    parent = {}

    def find(key):
        while parent.get(key, key) != key:
            key = parent[key]
        return key

    def key_of(bit):
        if bit[0] == "constant":
            return "VDDD" if bit[1] else "VSS"
        return spice_name(bit[1], bit[2])

    touched = []
    for target, value in parser.assigns:
        touched += [key_of(target), key_of(value)]
        parent[find(key_of(target))] = find(key_of(value))

    ports = [spice_name(name, index) for name, index in port_bits(parser)]
    classes = {}
    for node in ports + touched:
        members = classes.setdefault(find(node), [])
        if node not in members:
            members.append(node)

    # Assigns merge nets. Two ports of one subcircuit, or a port and a supply,
    # cannot share a node, so the later port is joined by a 1 Ohm resistor.
    nodes = {}
    resistors = []
    for members in classes.values():
        supplies = [node for node in ("VDDD", "VSS") if node in members]
        if len(supplies) == 2:
            raise NetlistError(f"assigns tie VDDD to VSS through {', '.join(members)}")
        joined = [node for node in ports if node in members]
        if supplies:
            head, tied = supplies[0], joined
        elif joined:
            head, tied = joined[0], joined[1:]
        else:
            head, tied = sorted(members, key=lambda node: (node.startswith("_"), node))[0], []
        for node in members:
            nodes[node] = node if node in tied else head
        resistors.extend((node, head) for node in tied)
    return (lambda bit: nodes.get(key_of(bit), key_of(bit))), resistors


def convert(netlist, library):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise NetlistError(f"{netlist}: {error.strerror}") from None
    parser = Parser(tokenize(text, netlist), netlist)
    parser.module()
    cells = read_library(library)
    node_of, resistors = resolve(parser)

    lines = []
    names = set()
    pin_count = {}
    for cell, name, pins in parser.instances:
        if cell not in cells:
            raise NetlistError(f"{netlist}: instance {name} is of unknown cell {cell}")
        if cells[cell]["devices"] == 0:
            continue
        ports = cells[cell]["ports"]
        for pin in pins:
            if pin not in ports:
                raise NetlistError(f"{netlist}: {cell} has no pin {pin} (instance {name})")
            if pin in SUPPLY:
                raise NetlistError(f"{netlist}: instance {name} connects its supply pin {pin}")
        nodes = []
        for port in ports:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
            elif port in pins:
                nodes.append(node_of(pins[port]))
            else:
                raise NetlistError(f"{netlist}: pin {port} of instance {name} ({cell}) is not connected")
        for node in nodes:
            if node not in SUPPLY.values():
                pin_count[node] = pin_count.get(node, 0) + 1
        instance = "X" + spice_name(name)
        if instance.lower() in names:
            raise NetlistError(f"{netlist}: two instances become {instance}")
        names.add(instance.lower())
        lines.append(" ".join([instance, *nodes, cell]))

    for number, (port, node) in enumerate(resistors, 1):
        lines.append(f"RASSIGN{number} {port} {node} {ASSIGN_OHMS}")

    for number, node in enumerate(sorted(pin_count), 1):
        farads = WIRE_FF + WIRE_PIN_FF * pin_count[node]
        lines.append(f"CWIRE{number} {node} VSS {farads:g}f")

    header = " ".join([spice_name(name, index) for name, index in port_bits(parser)] + ["VDDD", "VSS"])
    title = f"{parser.name}.spice"
    return "\n".join([
        "* " + "-" * 76,
        f"* {title} : {parser.name} gates on the kit's standard cells",
        "* " + "-" * 76,
        f"* Generated by tools/pigra_v2spice.py from {netlist}; edit the source, not this file.",
        f"* CWIRE: estimated wire load, {WIRE_FF:g} fF and {WIRE_PIN_FF:g} fF per pin on the net.",
        "",
        f".subckt {parser.name} {header}",
        *lines,
        f".ends {parser.name}",
        "",
    ])


def main(arguments):
    parser = argparse.ArgumentParser(description="Convert a flat gate-level Verilog netlist to SPICE.")
    parser.add_argument("netlist", help="Yosys write_verilog netlist with one module")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--library", help="standard-cell SPICE (default: the kit's under $PDK_ROOT)")
    options = parser.parse_args(arguments)

    library = options.library
    if library is None:
        if not os.environ.get("PDK_ROOT"):
            print("pigra_v2spice: PDK_ROOT is not set and no --library given", file=sys.stderr)
            return 1
        library = os.path.join(os.environ["PDK_ROOT"], LIBRARY)

    try:
        text = convert(options.netlist, library)
    except NetlistError as error:
        print(f"pigra_v2spice: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
