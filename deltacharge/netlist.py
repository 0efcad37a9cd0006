"""Conversion of a gate netlist (Yosys or OpenROAD) into a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vdd", "vss")
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd")
SPICE_LIBRARY = KIT_CELLS / "spice/sky130_fd_sc_hd.spice"
LIBERTY = KIT_CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

TOKEN = re.compile(
    r"\s*(?:(?P<escaped>\\\S+)|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)|(?P<symbol>[()\[\];:,.={}#]))"
)


class NetlistError(Exception):
    """A netlist, library or cell that cannot be converted."""


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell library cannot be found")
    return Path(root) / relative


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{what} {path} does not exist")
    return path.read_text()


# Kit libraries

def read_spice_library(path):
    """Return {cell: (pins, definition text)} from a SPICE file of .subckt blocks."""
    cells = {}
    current = None
    for number, line in enumerate(read_text(path, "SPICE library").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current[0]}")
            if len(fields) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            pins = [field for field in fields[2:] if "=" not in field]
            current = (fields[1], pins, [line])
        elif current is not None:
            current[2].append(line)
            if keyword == ".ends":
                name, pins, lines = current
                cells[name] = (pins, "\n".join(lines))
                current = None
    if current is not None:
        raise NetlistError(f"{path}: {current[0]} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def read_liberty_directions(path):
    """Return {cell: {pin: direction}} from a Liberty file."""
    text = read_text(path, "Liberty file")
    group = re.compile(r'(\w+)\s*\(([^)]*)\)\s*\{|(\})|direction\s*:\s*"?(\w+)"?\s*;')
    directions = {}
    stack = []
    for match in group.finditer(text):
        kind, name, close, direction = match.groups()
        if close:
            if stack:
                stack.pop()
        elif kind:
            stack.append((kind, name.strip().strip('"')))
        elif direction and len(stack) >= 2 and stack[-1][0] == "pin" and stack[-2][0] == "cell":
            directions.setdefault(stack[-2][1], {})[stack[-1][1]] = direction
    if not directions:
        raise NetlistError(f"{path}: no cell pins found")
    return directions


# Verilog reader

def tokenize(text, source):
    """Split Yosys Verilog into (kind, value, line) tokens without comments."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            rest = text[position:].lstrip()
            if not rest:
                break
            line += text[position:len(text) - len(rest)].count("\n")
            raise NetlistError(f"{source}:{line}: cannot read {rest.splitlines()[0]!r}")
        line += text[position:match.start(match.lastgroup)].count("\n")
        tokens.append((match.lastgroup, match.group(match.lastgroup), line))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None, self.last_line())

    def last_line(self):
        return self.tokens[-1][2] if self.tokens else 1

    def fail(self, message):
        raise NetlistError(f"{self.source}:{self.peek()[2]}: {message}")

    def take(self, expected=None):
        kind, value, line = self.peek()
        if kind is None:
            self.fail("unexpected end of file")
        if expected is not None and value != expected:
            self.fail(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value, line

    def identifier(self):
        kind, value, _ = self.peek()
        if kind not in ("name", "escaped"):
            self.fail(f"expected a name, found {value!r}")
        self.index += 1
        return value[1:] if kind == "escaped" else value

    def integer(self):
        kind, value, _ = self.peek()
        if kind != "number" or not value.isdigit():
            self.fail(f"expected an integer, found {value!r}")
        self.index += 1
        return int(value)

    def bit(self):
        """Read a net reference: name or name[index]."""
        kind, value, _ = self.peek()
        if kind == "number":
            self.fail(f"constant {value} on a net; map constants to tie cells")
        if value == "{":
            self.fail("concatenation is not supported")
        name = self.identifier()
        if self.peek()[1] == "[":
            self.take("[")
            index = self.integer()
            if self.peek()[1] == ":":
                self.fail(f"part select of {name} is not supported")
            self.take("]")
            return (name, index)
        return (name, None)


def parse_verilog(text, source):
    """Return the one module of a flat Yosys netlist as a dict."""
    parser = Parser(tokenize(text, source), source)
    modules = []
    while parser.peek()[0] is not None:
        parser.take("module")
        module = {"name": parser.identifier(), "ports": [], "widths": {}, "directions": {},
                  "instances": [], "assigns": []}
        parser.take("(")
        while parser.peek()[1] != ")":
            module["ports"].append(parser.identifier())
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        while parser.peek()[1] != "endmodule":
            parse_statement(parser, module)
        parser.take("endmodule")
        modules.append(module)
    if len(modules) != 1:
        raise NetlistError(f"{source}: expected one flat module, found {len(modules)}")
    module = modules[0]
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"{source}: port {port} has no direction")
    return module


def parse_statement(parser, module):
    kind, word, line = parser.peek()
    if word in ("input", "output", "inout", "wire"):
        parser.take()
        width = None
        if parser.peek()[1] == "[":
            parser.take("[")
            msb = parser.integer()
            parser.take(":")
            lsb = parser.integer()
            parser.take("]")
            width = (msb, lsb)
        while True:
            name = parser.identifier()
            if word != "wire":
                module["directions"][name] = word
            if width is not None:
                module["widths"][name] = width
            if parser.peek()[1] != ",":
                break
            parser.take(",")
        parser.take(";")
    elif word == "assign":
        parser.take()
        left = parser.bit()
        parser.take("=")
        right = parser.bit()
        parser.take(";")
        module["assigns"].append((left, right, line))
    elif kind in ("name", "escaped"):
        cell = parser.identifier()
        if parser.peek()[1] == "#":
            parser.fail(f"parameters on {cell} are not supported")
        name = parser.identifier()
        parser.take("(")
        pins = {}
        while parser.peek()[1] != ")":
            parser.take(".")
            pin = parser.identifier()
            parser.take("(")
            if parser.peek()[1] == ")":
                pins[pin] = None
            else:
                pins[pin] = parser.bit()
            parser.take(")")
            if parser.peek()[1] == ",":
                parser.take(",")
            elif parser.peek()[1] != ")":
                parser.fail(f"expected ',' or ')' after pin {pin} of {name}")
        parser.take(")")
        parser.take(";")
        module["instances"].append({"cell": cell, "name": name, "pins": pins, "line": line})
    else:
        parser.fail(f"unexpected {word!r}")


# Conversion

def expand(bit, module, source):
    """Check a net reference against the declared widths."""
    name, index = bit
    width = module["widths"].get(name)
    if width is None and index is not None:
        raise NetlistError(f"{source}: {name}[{index}] selects a bit of a scalar net")
    if width is not None:
        if index is None:
            raise NetlistError(f"{source}: vector {name} used as one bit")
        low, high = sorted(width)
        if not low <= index <= high:
            raise NetlistError(f"{source}: {name}[{index}] is outside [{width[0]}:{width[1]}]")
    return bit


def spice_name(bit):
    name, index = bit
    text = name if index is None else f"{name}[{index}]"
    return re.sub(r"[^A-Za-z0-9_]", "_", text.replace("[", "_").replace("]", ""))


def convert(module, cells, directions, source, single_load=()):
    """Return the subcircuit lines and the list of kit cells that it uses."""
    # Join nets named by assign statements
    parent = {}

    def find(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right, line in module["assigns"]:
        left = expand(left, module, f"{source}:{line}")
        right = expand(right, module, f"{source}:{line}")
        parent[find(left)] = find(right)

    # Name each joined net, preferring the port name
    ports = module["ports"]
    for port in ports:
        if port in module["widths"]:
            raise NetlistError(f"{source}: vector port {port} is not supported")
        if port.lower() in SUPPLIES:
            raise NetlistError(f"{source}: port {port} collides with a supply pin")
    names = {}
    for port in ports:
        root = find((port, None))
        if root in names:
            raise NetlistError(f"{source}: ports {names[root]} and {port} are shorted")
        names[root] = port

    used_names = {name: None for name in names.values()}

    def net_of(bit):
        root = find(bit)
        if root not in names:
            name = spice_name(root)
            if name.lower() in SUPPLIES or name in used_names and used_names[name] != root:
                raise NetlistError(f"{source}: net {root[0]} maps to {name}, which is already taken")
            names[root] = name
            used_names[name] = root
        return names[root]

    # Map the instances
    lines = []
    drivers = {}
    readers = {}
    used = []
    for port in ports:
        direction = module["directions"][port]
        if direction == "input":
            drivers.setdefault(port, []).append(f"input {port}")
        elif direction == "output":
            readers.setdefault(port, []).append(f"output {port}")
        else:
            raise NetlistError(f"{source}: {direction} port {port} is not supported")
    instance_names = set()
    for instance in module["instances"]:
        where = f"{source}:{instance['line']}: {instance['name']} ({instance['cell']})"
        cell = instance["cell"]
        # Tap, fill and decap cells have only supply pins and no Liberty pins
        supplies_only = cell in cells and all(pin in POWER_PINS for pin in cells[cell][0])
        if cell not in cells or (cell not in directions and not supplies_only):
            raise NetlistError(f"{where}: unknown cell, not in the kit's SPICE and Liberty libraries")
        pins, _ = cells[cell]
        extra = set(instance["pins"]) - set(pins)
        if extra:
            raise NetlistError(f"{where}: no pin {', '.join(sorted(extra))} on this cell")
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                if pin in instance["pins"]:
                    raise NetlistError(f"{where}: supply pin {pin} is connected in the netlist")
                nodes.append(POWER_PINS[pin])
                continue
            direction = directions[cell].get(pin)
            if direction is None:
                raise NetlistError(f"{where}: pin {pin} has no direction in the Liberty file")
            bit = instance["pins"].get(pin)
            if bit is None:
                if direction == "output":
                    nodes.append(f"open_{spice_name((instance['name'], None))}_{pin}")
                    continue
                raise NetlistError(f"{where}: input {pin} is unconnected")
            net = net_of(expand(bit, module, where))
            nodes.append(net)
            record = drivers if direction == "output" else readers
            record.setdefault(net, []).append(f"{instance['name']}.{pin}")
        name = "x" + spice_name((instance["name"], None))
        if name in instance_names:
            raise NetlistError(f"{where}: instance name {name} is used twice")
        instance_names.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")
        if cell not in used:
            used.append(cell)

    # Check that every port is used and every net driven once
    for port in ports:
        if module["directions"][port] == "input" and port not in readers:
            raise NetlistError(f"{source}: input port {port} is not connected to any cell")
        if module["directions"][port] == "output" and port not in drivers:
            raise NetlistError(f"{source}: output port {port} is not driven by any cell")
    for net, sinks in readers.items():
        if net not in drivers:
            raise NetlistError(f"{source}: net {net} read by {', '.join(sinks)} has no driver")
    for net, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"{source}: net {net} has several drivers: {', '.join(sources)}")

    # Check the inputs that must see a single buffer
    for port in single_load:
        if module["directions"].get(port) != "input":
            raise NetlistError(f"{source}: {port} is not an input port")
        if len(readers.get(port, [])) != 1:
            sinks = ", ".join(readers.get(port, [])) or "nothing"
            raise NetlistError(f"{source}: input {port} must drive one cell pin, but drives {sinks}")
    return lines, used


def order_ports(module, ports, source):
    """Return the module's ports in the order given, which must name each once."""
    if not ports:
        return module["ports"]
    if sorted(ports) != sorted(module["ports"]):
        raise NetlistError(
            f"{source}: port order {' '.join(ports)} does not match the ports "
            f"{' '.join(module['ports'])}"
        )
    return list(ports)


def render(module, lines, used, cells, source, library, ports):
    header = [
        f"* Generated by deltacharge.netlist from {source}; do not edit",
        f"* Cell definitions copied from {library.name} (SkyWater PDK, Apache-2.0)",
        "* Simulate with reltol=1e-4 or tighter. At the default 1e-3, ngspice drops or adds",
        "* clock edges in these flip-flops.",
        "",
        f".subckt {module['name']} {' '.join(ports)} vdd vss",
    ]
    body = lines + [f".ends {module['name']}", ""]
    definitions = [cells[cell][1] + "\n" for cell in sorted(used)]
    return "\n".join(header + body + definitions)


def build(source, output, library=None, liberty=None, ports=None, single_load=()):
    """Convert one gate netlist file and write the SPICE subcircuit."""
    library = Path(library) if library else kit_path(SPICE_LIBRARY)
    liberty = Path(liberty) if liberty else kit_path(LIBERTY)
    print(f"netlist: reading {source}")
    module = parse_verilog(read_text(source, "netlist"), source)
    ports = order_ports(module, ports, source)
    print(f"netlist: reading {library}")
    cells = read_spice_library(library)
    print(f"netlist: reading {liberty}")
    directions = read_liberty_directions(liberty)
    lines, used = convert(module, cells, directions, source, single_load)
    text = render(module, lines, used, cells, source, library, ports)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    print(f"netlist: wrote {len(lines)} instances of {len(used)} cells to {output}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist from Yosys or OpenROAD write_verilog")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--library", help="SPICE cell library (default: the kit's sky130_fd_sc_hd)")
    parser.add_argument("--liberty", help="Liberty file for pin directions (default: the kit's tt file)")
    parser.add_argument("--ports", help="order of the subcircuit's ports, separated by spaces")
    parser.add_argument("--single-load", action="append", default=[], metavar="PORT",
                        help="input port that must drive exactly one cell pin")
    args = parser.parse_args(argv)
    ports = args.ports.split() if args.ports else None
    try:
        build(args.netlist, args.output, args.library, args.liberty, ports, args.single_load)
    except NetlistError as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
