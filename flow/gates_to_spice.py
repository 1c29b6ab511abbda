#!/usr/bin/env python3
# ============================================================================
# gates_to_spice.py    Yosys gate netlist to a kit-cell SPICE subcircuit
# ============================================================================

import argparse
import pathlib
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class ConversionError(RuntimeError):
    pass


# ---------------------------------------------------------------- kit subcircuits
def read_kit(text):
    """Pin order of every .subckt in a SPICE library, keyed by cell name."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    return cells


# ---------------------------------------------------------------- Verilog tokens
_TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};,.=:])
""", re.X)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return found
        match = _TOKEN.match(text, position)
        if not match:
            raise ConversionError(f"cannot read the netlist near: {text[position:position + 40]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            value, kind = value[1:], "name"
        found.append((kind, value))
        position = match.end()


class Stream:
    def __init__(self, items):
        self.items = items
        self.index = 0

    def peek(self):
        return self.items[self.index][1] if self.index < len(self.items) else None

    def take(self, expected=None):
        if self.index == len(self.items):
            raise ConversionError("netlist ends early")
        kind, value = self.items[self.index]
        if expected is not None and value != expected:
            raise ConversionError(f"expected {expected!r} in the netlist, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise ConversionError(f"expected a name in the netlist, found {value!r}")
        return value


# ---------------------------------------------------------------- netlist
class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.widths = {}
        self.directions = {}
        self.instances = []
        self.assigns = []

    def bits(self, wire):
        """Bits of a whole wire, most significant first, as Yosys declares them."""
        if wire not in self.widths:
            raise ConversionError(f"undeclared net {wire!r}")
        span = self.widths[wire]
        if span is None:
            return [wire]
        high, low = span
        step = -1 if high >= low else 1
        return [f"{wire}[{index}]" for index in range(high, low + step, step)]


def _range(stream):
    if stream.peek() != "[":
        return None
    stream.take("[")
    high = int(stream.take()[1])
    stream.take(":")
    low = int(stream.take()[1])
    stream.take("]")
    return high, low


def _expression(stream, module):
    """Single bits of an expression: a net, a bit select or a concatenation."""
    if stream.peek() == "{":
        stream.take("{")
        bits = []
        while True:
            bits += _expression(stream, module)
            if stream.peek() == ",":
                stream.take(",")
                continue
            stream.take("}")
            return bits
    kind, value = stream.take()
    if kind == "constant":
        raise ConversionError(f"constant {value} in the netlist; map it to a tie cell (hilomap)")
    if kind != "name":
        raise ConversionError(f"unexpected {value!r} in a connection")
    if stream.peek() == "[":
        stream.take("[")
        index = int(stream.take()[1])
        if stream.peek() == ":":
            raise ConversionError(f"part select of {value!r}; split the nets first")
        stream.take("]")
        if module.widths.get(value) is None:
            raise ConversionError(f"bit select of scalar or undeclared net {value!r}")
        return [f"{value}[{index}]"]
    return module.bits(value)


def read_netlist(text):
    stream = Stream(tokens(text))
    modules = []
    while stream.peek() is not None:
        if stream.peek() != "module":
            raise ConversionError(f"expected a module, found {stream.peek()!r}")
        stream.take("module")
        module = Module(stream.name())
        stream.take("(")
        while stream.peek() != ")":
            module.ports.append(stream.name())
            if stream.peek() == ",":
                stream.take(",")
        stream.take(")")
        stream.take(";")

        while stream.peek() != "endmodule":
            word = stream.name()
            if word in ("input", "output", "inout", "wire"):
                span = _range(stream)
                while True:
                    wire = stream.name()
                    module.widths[wire] = span
                    if word != "wire":
                        module.directions[wire] = word
                    if stream.peek() != ",":
                        break
                    stream.take(",")
                stream.take(";")
            elif word == "assign":
                left = _expression(stream, module)
                stream.take("=")
                right = _expression(stream, module)
                stream.take(";")
                if len(left) != len(right):
                    raise ConversionError(f"assign of {len(right)} bits to {len(left)} bits")
                module.assigns += list(zip(left, right))
            else:
                instance = stream.name()
                stream.take("(")
                pins = {}
                while stream.peek() != ")":
                    stream.take(".")
                    pin = stream.name()
                    stream.take("(")
                    if stream.peek() == ")":
                        raise ConversionError(f"pin {pin} of {instance} ({word}) is left open")
                    bits = _expression(stream, module)
                    stream.take(")")
                    if len(bits) != 1:
                        raise ConversionError(f"pin {pin} of {instance} ({word}) takes {len(bits)} bits")
                    if pin in pins:
                        raise ConversionError(f"pin {pin} of {instance} ({word}) connected twice")
                    pins[pin] = bits[0]
                    if stream.peek() == ",":
                        stream.take(",")
                stream.take(")")
                stream.take(";")
                module.instances.append((word, instance, pins))
        stream.take("endmodule")
        undeclared = [port for port in module.ports if port not in module.directions]
        if undeclared:
            raise ConversionError(f"ports without a direction: {', '.join(undeclared)}")
        modules.append(module)
    return modules


# ---------------------------------------------------------------- node names
def _spice_name(bit):
    return re.sub(r"[^A-Za-z0-9_]", "_", bit.replace("[", "").replace("]", "")
                  if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*\[\d+\]", bit) else bit)


def node_names(module, renames):
    """SPICE node of every net bit: ports by name (bus bits as mid9), the rest
    by their cleaned Yosys name, with assign aliases merged."""
    parent = {}

    def root(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        parent[root(left)] = root(right)

    port_bits = {}
    for port in module.ports:
        base = renames.get(port, port)
        for bit in module.bits(port):
            port_bits[bit] = base + bit[len(port):].replace("[", "").replace("]", "")

    classes = {}
    bits = set(parent)
    for _, _, pins in module.instances:
        bits.update(pins.values())
    bits.update(port_bits)
    for bit in bits:
        classes.setdefault(root(bit), []).append(bit)

    names = {}
    taken = {}
    for members in classes.values():
        ports = sorted(bit for bit in members if bit in port_bits)
        if len(ports) > 1:
            raise ConversionError(f"ports {', '.join(ports)} are one net; give each its own buffer (insbuf)")
        node = port_bits[ports[0]] if ports else _spice_name(min(members, key=lambda bit: (bit.startswith("_"), bit)))
        key = node.lower()
        if key in ("vdd", "vss", "0") or key in taken:
            raise ConversionError(f"node {node} would be shared by {members[0]} and {taken.get(key, 'a supply')}")
        taken[key] = members[0]
        for bit in members:
            names[bit] = node
    return names, port_bits


# ---------------------------------------------------------------- conversion
def convert(netlist_text, kit_text, subckt, top=None, renames=None, source=None):
    renames = renames or {}
    kit = read_kit(kit_text)
    modules = read_netlist(netlist_text)
    if top is None:
        if len(modules) != 1:
            raise ConversionError("several modules in the netlist; name the top")
        module = modules[0]
    else:
        matching = [module for module in modules if module.name == top]
        if not matching:
            raise ConversionError(f"no module {top} in the netlist")
        module = matching[0]
    unknown = set(renames) - set(module.ports)
    if unknown:
        raise ConversionError(f"renamed ports not in the module: {', '.join(sorted(unknown))}")

    names, port_bits = node_names(module, renames)

    lines = []
    used = set()
    for cell, instance, pins in module.instances:
        if cell not in kit:
            raise ConversionError(f"cell {cell} of {instance} is not in the kit library")
        order = kit[cell]
        for pin in pins:
            if pin not in order:
                raise ConversionError(f"pin {pin} of {instance} is not a pin of {cell} ({' '.join(order)})")
            if pin in SUPPLIES:
                raise ConversionError(f"supply pin {pin} of {instance} is in the netlist; supplies are added here")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(names[pins[pin]])
                used.add(names[pins[pin]])
            else:
                raise ConversionError(f"pin {pin} of {instance} ({cell}) is not connected")
        lines.append(f"X{_spice_name(instance)} {' '.join(nodes)} {cell}")

    idle = [node for node in port_bits.values() if node not in used]
    if idle:
        raise ConversionError(f"ports that reach no cell: {', '.join(idle)}")

    ports = [port_bits[bit] for port in module.ports for bit in module.bits(port)] + ["vdd", "vss"]
    header = [f".subckt {subckt}"]
    for index in range(0, len(ports), 12):
        header.append("+ " + " ".join(ports[index:index + 12]))
    rule = "* " + "=" * 76
    banner = [rule, f"* {module.name}.spice    {module.name} as sg13g2_stdcell instances", rule]
    if source:
        banner.append(f"* Written by gates_to_spice.py from {source}; do not edit.")
    return "\n".join(banner + [""] + header + lines + [f".ends {subckt}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys gate netlist to a SPICE subcircuit of kit cells")
    parser.add_argument("netlist")
    parser.add_argument("kit", help="SPICE library of the standard cells")
    parser.add_argument("output")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--top")
    parser.add_argument("--rename", action="append", default=[], metavar="PORT=NAME")
    arguments = parser.parse_args(argv)

    renames = {}
    for item in arguments.rename:
        port, _, name = item.partition("=")
        if not port or not name:
            parser.error(f"bad --rename {item!r}")
        renames[port] = name
    try:
        text = convert(pathlib.Path(arguments.netlist).read_text(), pathlib.Path(arguments.kit).read_text(),
                       arguments.subckt, arguments.top, renames, pathlib.Path(arguments.netlist).name)
    except ConversionError as problem:
        sys.exit(f"gates_to_spice: {problem}")
    pathlib.Path(arguments.output).write_text(text)


if __name__ == "__main__":
    main()
