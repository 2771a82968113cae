# ==================================================================
# gates.py  Gate-level Verilog to kit-cell SPICE subcircuit
# ==================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
DEFAULT_CELLS = f"{KIT}/spice/sky130_fd_sc_hd.spice"
DEFAULT_LIBERTY = f"{KIT}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

POWER = "vddd"
GROUND = "vss"
SUPPLY_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------
# Kit views
# ------------------------------------------------------------------

def read_subckt_ports(text):
    """Port order of every .subckt in a SPICE library."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("no .subckt found in the cell library")
    return ports


def read_pin_directions(text):
    """Signal pin directions of every cell in a Liberty file."""
    directions = {}
    cell = pin = None
    pattern = r'\b(cell|pin|pg_pin|bus)\s*\(\s*"?([^")]*?)"?\s*\)|\bdirection\s*:\s*"?(\w+)'
    for match in re.finditer(pattern, text):
        group, name, direction = match.groups()
        if group == "cell":
            cell, pin = name, None
            directions[cell] = {}
        elif group == "pin" and cell is not None:
            pin = name
        elif group in ("pg_pin", "bus"):
            pin = None
        elif direction and pin is not None:
            directions[cell].setdefault(pin, direction)
            pin = None
    if not directions:
        raise NetlistError("no cell found in the Liberty file")
    return directions


# ------------------------------------------------------------------
# Verilog reader
# ------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE | re.DOTALL)


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    comments: list = field(default_factory=list)


def tokenize(text, origin):
    tokens, comments = [], []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{origin}:{line}: cannot parse '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "comment":
            comments.append(value)
        elif kind == "escaped":
            tokens.append(Token(kind, value[1:], line))
        elif kind != "space":
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens, comments


class Parser:
    def __init__(self, text, origin):
        self.origin = origin
        self.tokens, self.comments = tokenize(text, origin)
        self.index = 0

    def fail(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else "end"
        raise NetlistError(f"{self.origin}:{line}: {message}")

    def peek(self, ahead=0):
        position = self.index + ahead
        return self.tokens[position] if position < len(self.tokens) else None

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if text and not self.matches(token, text):
            self.fail(f"expected {text}, found '{token.text}'", token)
        if kind == "name" and token.kind not in ("name", "escaped"):
            self.fail(f"expected a name, found '{token.text}'", token)
        if kind == "number" and token.kind != "number":
            self.fail(f"expected a number, found '{token.text}'", token)
        self.index += 1
        return token

    @staticmethod
    def matches(token, text):
        return token.kind != "escaped" and token.text == text

    def accept(self, text):
        token = self.peek()
        if token is not None and self.matches(token, text):
            self.index += 1
            return True
        return False

    def modules(self):
        found = []
        while self.peek() is not None:
            found.append(self.module())
        if not found:
            raise NetlistError(f"{self.origin}: no module found")
        return found

    def module(self):
        self.take("module")
        module = Module(self.take(kind="name").text, [])
        module.comments = self.comments
        if self.accept("("):
            if not self.accept(")"):
                module.ports.append(self.take(kind="name").text)
                while self.accept(","):
                    module.ports.append(self.take(kind="name").text)
                self.take(")")
        self.take(";")

        while not self.accept("endmodule"):
            token = self.peek()
            if token is None:
                self.fail("missing endmodule")
            if token.kind == "name" and token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.kind == "name" and token.text == "assign":
                self.assignment(module)
            elif token.kind in ("name", "escaped"):
                self.instance(module)
            else:
                self.fail(f"unexpected '{token.text}'")
        return module

    def declaration(self, module):
        kind = self.take().text
        bits = None
        if self.accept("["):
            high = int(self.take(kind="number").text)
            self.take(":")
            low = int(self.take(kind="number").text)
            self.take("]")
            bits = (high, low)
        while True:
            name = self.take(kind="name").text
            if kind != "wire":
                module.directions[name] = kind
            previous = module.ranges.get(name, bits)
            if previous != bits:
                self.fail(f"'{name}' declared with two widths")
            module.ranges[name] = bits
            if not self.accept(","):
                break
        self.take(";")

    def assignment(self, module):
        line = self.take("assign").line
        target = self.expression()
        self.take("=")
        source = self.expression()
        self.take(";")
        module.assigns.append((target, source, line))

    def instance(self, module):
        cell = self.take(kind="name")
        instance = Instance(cell.text, self.take(kind="name").text, cell.line)
        self.take("(")
        if not self.accept(")"):
            while True:
                if self.peek() is None or not self.matches(self.peek(), "."):
                    self.fail(f"instance {instance.name}: only named pin connections are supported")
                self.take(".")
                pin = self.take(kind="name").text
                self.take("(")
                expression = None if self.accept(")") else self.expression()
                if expression is not None:
                    self.take(")")
                if pin in instance.pins:
                    self.fail(f"instance {instance.name}: pin {pin} connected twice")
                instance.pins[pin] = expression
                if not self.accept(","):
                    break
            self.take(")")
        self.take(";")
        module.instances.append(instance)

    def expression(self):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if self.accept("{"):
            parts = [self.expression()]
            while self.accept(","):
                parts.append(self.expression())
            self.take("}")
            return ("concat", parts, token.line)
        if token.kind == "constant":
            self.index += 1
            return ("constant", token.text, token.line)
        name = self.take(kind="name").text
        if self.accept("["):
            high = int(self.take(kind="number").text)
            low = int(self.take(kind="number").text) if self.accept(":") else high
            self.take("]")
            return ("slice", (name, high, low), token.line)
        return ("net", name, token.line)


# ------------------------------------------------------------------
# Net resolution
# ------------------------------------------------------------------

def constant_bits(text):
    size, value = re.match(r"(\d*)\s*'[sS]?([bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)", text).groups()
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[value[0].lower()]
    digits = value[1:].strip().replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        return None
    number = int(digits, base)
    width = int(size) if size else max(number.bit_length(), 1)
    return [str((number >> bit) & 1) for bit in reversed(range(width))]


def expand(module, expression, origin):
    """Bits of an expression, most significant first; constants as '0'/'1'."""
    kind, value, line = expression
    if kind == "concat":
        return [bit for part in value for bit in expand(module, part, origin)]
    if kind == "constant":
        bits = constant_bits(value)
        if bits is None:
            raise NetlistError(f"{origin}:{line}: undefined constant {value}")
        return [("constant", bit) for bit in bits]

    name = value if kind == "net" else value[0]
    if name not in module.ranges:
        raise NetlistError(f"{origin}:{line}: net '{name}' is not declared")
    bits = module.ranges[name]
    if kind == "net":
        if bits is None:
            return [(name, None)]
        high, low = bits
        step = -1 if high >= low else 1
        return [(name, index) for index in range(high, low + step, step)]

    _, high, low = value
    if bits is None:
        raise NetlistError(f"{origin}:{line}: '{name}' is not a bus")
    top, bottom = max(bits), min(bits)
    if not (bottom <= high <= top and bottom <= low <= top):
        raise NetlistError(f"{origin}:{line}: {name}[{high}:{low}] is out of range")
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def legal(name):
    name = clean(name)
    return name if name[:1].isalpha() else "n" + name


def port_node(bit):
    name, index = bit
    return name if index is None else name.replace("_", "") + str(index)


def internal_node(bit):
    name, index = bit
    return legal(name if index is None else f"{name}_{index}")


# ------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------

@dataclass
class Subcircuit:
    name: str
    pins: list
    instances: list
    cells: dict
    header: list


def convert(verilog, subckts, directions, top=None, origin="netlist"):
    modules = Parser(verilog, origin).modules()
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{origin}: {len(modules)} modules found, name the top one")
        module = modules[0]
    else:
        chosen = [module for module in modules if module.name == top]
        if not chosen:
            raise NetlistError(f"{origin}: module {top} not found")
        module = chosen[0]

    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"{origin}: port {port} has no direction")
        if module.directions[port] == "inout":
            raise NetlistError(f"{origin}: inout port {port} is not supported")

    def bits_of(name):
        bits = module.ranges[name]
        if bits is None:
            return [(name, None)]
        return [(name, index) for index in range(min(bits), max(bits) + 1)]

    nets = Nets()
    for target, source, line in module.assigns:
        left = expand(module, target, origin)
        right = expand(module, source, origin)
        if len(left) != len(right):
            raise NetlistError(f"{origin}:{line}: assignment of {len(right)} bits to {len(left)}")
        for first, second in zip(left, right):
            if first[0] == "constant" or second[0] == "constant":
                raise NetlistError(f"{origin}:{line}: constant in an assignment; "
                                   "map constants to tie cells before conversion")
            nets.join(first, second)

    # Cell pins
    drivers, readers, placed = {}, {}, []
    for instance in module.instances:
        where = f"{origin}:{instance.line}: instance {instance.name}"
        if instance.cell not in subckts:
            raise NetlistError(f"{where}: unknown cell {instance.cell}")
        if instance.cell not in directions:
            raise NetlistError(f"{where}: cell {instance.cell} has no Liberty entry")
        pins = subckts[instance.cell]
        pin_directions = directions[instance.cell]
        for pin in instance.pins:
            if pin not in pins:
                raise NetlistError(f"{where}: cell {instance.cell} has no pin {pin}")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"{where}: supply pin {pin} is connected in the netlist")

        connections = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                connections.append(("supply", SUPPLY_PINS[pin]))
                continue
            direction = pin_directions.get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"{where}: pin {pin} of {instance.cell} is neither "
                                   "a supply nor a Liberty input or output")
            expression = instance.pins.get(pin)
            if expression is None:
                if direction == "input":
                    raise NetlistError(f"{where}: input pin {pin} is missing")
                connections.append(("open", f"nc_{clean(instance.name)}_{pin}"))
                continue
            bits = expand(module, expression, origin)
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} takes {len(bits)} bits")
            if bits[0][0] == "constant":
                raise NetlistError(f"{where}: constant on pin {pin}; "
                                   "map constants to tie cells before conversion")
            root = nets.find(bits[0])
            table = drivers if direction == "output" else readers
            table.setdefault(root, []).append(f"{instance.name}.{pin}")
            connections.append(("net", bits[0]))
        placed.append((instance, connections))

    # Ports
    pins, names, outputs = [], {}, []
    for port in module.ports:
        for bit in bits_of(port):
            root = nets.find(bit)
            node = port_node(bit)
            if root in names:
                raise NetlistError(f"{origin}: ports {names[root]} and {node} are the same net")
            names[root] = node
            pins.append(node)
            if module.directions[port] == "input":
                drivers.setdefault(root, []).append(f"input {node}")
            else:
                outputs.append(root)

    # Connectivity
    for root in outputs:
        if root not in drivers:
            raise NetlistError(f"{origin}: output {names[root]} is unconnected (no cell drives it)")
    for root, found in drivers.items():
        if len(found) > 1:
            raise NetlistError(f"{origin}: net {names.get(root) or internal_node(root)} has "
                               f"more than one driver ({', '.join(found)})")
    for root, found in readers.items():
        if root not in drivers:
            raise NetlistError(f"{origin}: net {internal_node(root)} is read by "
                               f"{', '.join(found)} but never driven")

    # Node names
    members = {}
    for bit in list(nets.parent):
        members.setdefault(nets.find(bit), []).append(bit)
    taken = {name.lower(): name for name in list(names.values()) + [POWER, GROUND]}
    if len(taken) != len(names) + 2:
        raise NetlistError(f"{origin}: port names collide with each other or with {POWER}/{GROUND}")

    def node_of(bit):
        root = nets.find(bit)
        if root not in names:
            group = sorted(members.get(root, [bit]),
                           key=lambda item: (item[0].startswith("_"), item[0], item[1] or 0))
            name = internal_node(group[0])
            if name.lower() in taken:
                raise NetlistError(f"{origin}: node name {name} is used twice")
            names[root] = name
            taken[name.lower()] = name
        return names[root]

    instances, cells = [], {}
    for instance, connections in placed:
        nodes = []
        for kind, value in connections:
            if kind == "net":
                nodes.append(node_of(value))
            else:
                if kind == "open" and value.lower() in taken:
                    raise NetlistError(f"{origin}: node name {value} is used twice")
                nodes.append(value)
        label = "X" + clean(instance.name)
        instances.append((label, nodes, instance.cell))
        cells[instance.cell] = cells.get(instance.cell, 0) + 1

    labels = [label.lower() for label, _, _ in instances]
    if len(set(labels)) != len(labels):
        raise NetlistError(f"{origin}: instance names collide after conversion")

    header = [comment.strip("/* \n") for comment in module.comments[:1]]
    return Subcircuit(module.name, pins + [POWER, GROUND], instances, cells, header)


def render(subcircuit, command, source, netlist, title="Gate netlist as kit cell instances"):
    generator = subcircuit.header[0] if subcircuit.header else "unknown tool"
    generator = re.sub(r"^Generated by\s+", "", generator)
    lines = [
        f"* Generated by {command}, do not edit.",
        f"* Source: {source}",
        f"* Gate netlist: {netlist} ({generator}), converted by daysine.gates",
        "* ==================================================================",
        f"* {subcircuit.name}.spice  {title}",
        "* ==================================================================",
        "",
        f"* Cells ({sum(subcircuit.cells.values())})",
    ]
    width = max(len(cell) for cell in subcircuit.cells)
    for cell in sorted(subcircuit.cells):
        lines.append(f"*   {cell:<{width}}  {subcircuit.cells[cell]:>3}")
    lines.append("")

    lines.append(f".subckt {subcircuit.name} " + " ".join(subcircuit.pins))
    width = max(len(label) for label, _, _ in subcircuit.instances)
    for label, nodes, cell in subcircuit.instances:
        lines.append(f"{label:<{width}} " + " ".join(nodes) + f" {cell}")
    lines.append(f".ends {subcircuit.name}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysine.gates",
                                     description="Turn a gate-level Verilog netlist of "
                                                 "sky130_fd_sc_hd cells into a SPICE subcircuit.")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top")
    parser.add_argument("--cells", help="kit SPICE library (default: the hd library under PDK_ROOT)")
    parser.add_argument("--liberty", help="kit Liberty file (default: the hd tt library under PDK_ROOT)")
    parser.add_argument("--source", default="the RTL")
    parser.add_argument("--command", default="python3 -m daysine.gates")
    parser.add_argument("--title", default="Gate netlist as kit cell instances")
    options = parser.parse_args(arguments)

    root = os.environ.get("PDK_ROOT")
    if (options.cells is None or options.liberty is None) and not root:
        sys.exit("gates: PDK_ROOT is not set and --cells or --liberty is missing")
    cells_path = options.cells or os.path.join(root, DEFAULT_CELLS)
    liberty_path = options.liberty or os.path.join(root, DEFAULT_LIBERTY)

    try:
        with open(options.netlist) as handle:
            verilog = handle.read()
        with open(cells_path) as handle:
            subckts = read_subckt_ports(handle.read())
        with open(liberty_path) as handle:
            directions = read_pin_directions(handle.read())
        subcircuit = convert(verilog, subckts, directions, options.top, options.netlist)
        text = render(subcircuit, options.command, options.source, options.netlist,
                      options.title)
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"gates: {error}")
    except NetlistError as error:
        sys.exit(f"gates: {error}")

    with open(options.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
