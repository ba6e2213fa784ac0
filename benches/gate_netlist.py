#!/usr/bin/env python3
# ============================================================================
# gate_netlist.py   SPICE subcircuit of a synthesised gate netlist
# ============================================================================
# The kit's SPICE cells put their outputs first (sg13g2_nand2_1 Y A B VDD
# VSS), so every instance takes its pin order from the kit's .subckt lines
# and never from the netlist's connection order.

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

SUPPLY_PINS = ("VDD", "VSS")

# kit tie cells for constants that the netlist leaves without one
TIE_CELLS = {
    "1": ("sg13g2_tiehi", "L_HI", "tie_high"),
    "0": ("sg13g2_tielo", "L_LO", "tie_low"),
}

# An output pin may stay open, as Yosys leaves an unused Q_N; an open
# input would float in SPICE, so it stops the conversion.
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}

# ngspice folds case, and these names are the rails or ground
RESERVED_NODES = {"0", "gnd", "vdd", "vss"}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def kit_cells(text):
    cells = {}
    lines = re.sub(r"\n\+", " ", text).split("\n")
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        ports = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = ports
    if not cells:
        raise NetlistError("the kit file holds no .subckt line")
    return cells


# ----------------------------------------------------------------------------
# Verilog tokens
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<attribute>\(\*.*?\*\))
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{};:,.=\#])
""", re.X | re.S)


class Token:

    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"'{self.text}' at line {self.line}"


def tokens(text):
    result   = []
    position = 0
    line     = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"garbled netlist at line {line}: '{text[position:position + 20]}'")
        kind = match.lastgroup
        if kind == "escaped":
            result.append(Token("name", match[kind][1:], line))
        elif kind not in ("space", "comment", "attribute"):
            result.append(Token(kind, match[kind], line))
        line    += match[0].count("\n")
        position = match.end()
    return result


class Reader:

    def __init__(self, items):
        self.items    = items
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.items[index] if index < len(self.items) else None

    def take(self, kind=None, text=None):
        token = self.peek()
        if token is None:
            raise NetlistError(f"the netlist ends early, where {text or kind} is expected")
        if (kind and token.kind != kind) or (text and token.text != text):
            raise NetlistError(f"garbled netlist: {token}, where {text or kind} is expected")
        self.position += 1
        return token

    def take_if(self, text):
        token = self.peek()
        if token is not None and token.kind == "symbol" and token.text == text:
            self.position += 1
            return True
        return False


# ----------------------------------------------------------------------------
# Module
# ----------------------------------------------------------------------------

class Module:

    def __init__(self, name):
        self.name       = name
        self.port_names = []
        self.directions = {}
        self.ranges     = {}
        self.declared   = set()
        self.instances  = []
        self.assigns    = []

    def bits_of(self, name, line):
        if name not in self.declared:
            raise NetlistError(f"net {name} at line {line} is not declared")
        if name not in self.ranges:
            return [(name, None)]
        first, last = self.ranges[name]
        step = -1 if first > last else 1
        return [(name, index) for index in range(first, last + step, step)]

    def bit(self, name, index, line):
        if name not in self.declared:
            raise NetlistError(f"net {name} at line {line} is not declared")
        if name not in self.ranges:
            raise NetlistError(f"net {name} at line {line} is no vector")
        first, last = self.ranges[name]
        if not min(first, last) <= index <= max(first, last):
            raise NetlistError(f"bit {name}[{index}] at line {line} is outside [{first}:{last}]")
        return (name, index)


def parse_range(reader):
    if not reader.take_if("["):
        return None
    first = int(reader.take("number").text)
    reader.take("symbol", ":")
    last = int(reader.take("number").text)
    reader.take("symbol", "]")
    return first, last


def parse_declaration(reader, module, keyword):
    following = reader.peek()
    if keyword.text in ("input", "output", "inout") and following is not None and following.text == "wire":
        reader.take()
    span = parse_range(reader)
    while True:
        name = reader.take("name").text
        if keyword.text in ("input", "output", "inout"):
            if name not in module.port_names:
                raise NetlistError(f"{keyword.text} {name} at line {keyword.line} is not in the port list")
            module.directions[name] = keyword.text
        if span is not None:
            if name in module.ranges and module.ranges[name] != span:
                raise NetlistError(f"net {name} at line {keyword.line} is declared with two ranges")
            module.ranges[name] = span
        module.declared.add(name)
        if not reader.take_if(","):
            break
    reader.take("symbol", ";")


BASE_BITS = {"b": 1, "o": 3, "h": 4}


def constant_bits(token):
    size, _, digits = token.text.partition("'")
    digits = digits.lstrip("sS")
    base, digits = digits[0].lower(), digits[1:].replace("_", "").lower()
    if "x" in digits or "z" in digits:
        raise NetlistError(f"constant {token.text} at line {token.line} holds x or z")
    try:
        if base == "d":
            bits = format(int(digits, 10), "b")
        else:
            bits = "".join(format(int(digit, 16), "b").rjust(BASE_BITS[base], "0") for digit in digits)
    except ValueError:
        raise NetlistError(f"constant {token.text} at line {token.line} is garbled") from None
    width = int(size) if size else 32
    bits = bits[-width:].rjust(width, "0")
    return [(bit, "constant") for bit in bits]


# a net expression as its bits, most significant first
def parse_expression(reader, module):
    token = reader.peek()
    if token is None:
        raise NetlistError("the netlist ends early, in a net expression")
    if token.kind == "constant":
        reader.take()
        return constant_bits(token)
    if token.kind == "symbol" and token.text == "{":
        reader.take()
        bits = []
        while True:
            bits += parse_expression(reader, module)
            if not reader.take_if(","):
                break
        reader.take("symbol", "}")
        return bits

    name = reader.take("name")
    if not reader.take_if("["):
        return module.bits_of(name.text, name.line)
    first = int(reader.take("number").text)
    if reader.take_if(":"):
        last = int(reader.take("number").text)
        reader.take("symbol", "]")
        step = -1 if first > last else 1
        return [module.bit(name.text, index, name.line) for index in range(first, last + step, step)]
    reader.take("symbol", "]")
    return [module.bit(name.text, first, name.line)]


def parse_assign(reader, module, keyword):
    left = parse_expression(reader, module)
    reader.take("symbol", "=")
    right = parse_expression(reader, module)
    reader.take("symbol", ";")
    if len(left) != len(right):
        raise NetlistError(f"assign at line {keyword.line} joins {len(left)} bits to {len(right)}")
    if any(kind == "constant" for _, kind in left):
        raise NetlistError(f"assign at line {keyword.line} drives a constant")
    module.assigns += list(zip(left, right))


def parse_instance(reader, module, cell):
    if reader.take_if("#"):
        raise NetlistError(f"cell {cell.text} at line {cell.line} has parameters, which kit cells do not take")
    name = reader.take("name")
    reader.take("symbol", "(")
    pins = {}
    if not reader.take_if(")"):
        while True:
            if not reader.take_if("."):
                raise NetlistError(f"instance {name.text} at line {name.line} connects by position, not by pin name")
            pin = reader.take("name").text
            reader.take("symbol", "(")
            bits = [] if reader.take_if(")") else None
            if bits is None:
                bits = parse_expression(reader, module)
                reader.take("symbol", ")")
            if len(bits) > 1:
                raise NetlistError(f"pin {pin} of {name.text} at line {name.line} takes {len(bits)} bits")
            if pin in pins:
                raise NetlistError(f"pin {pin} of {name.text} at line {name.line} is connected twice")
            pins[pin] = bits[0] if bits else None
            if not reader.take_if(","):
                break
        reader.take("symbol", ")")
    reader.take("symbol", ";")
    module.instances.append((cell.text, name.text, name.line, pins))


def parse_module(reader):
    name   = reader.take("name")
    module = Module(name.text)
    reader.take("symbol", "(")
    if not reader.take_if(")"):
        while True:
            port = reader.take("name")
            if port.text in ("input", "output", "inout"):
                raise NetlistError(f"module {name.text} declares its ports in the header, which is not read")
            module.port_names.append(port.text)
            if not reader.take_if(","):
                break
        reader.take("symbol", ")")
    reader.take("symbol", ";")

    while True:
        keyword = reader.take("name")
        if keyword.text == "endmodule":
            break
        if keyword.text in ("input", "output", "inout", "wire"):
            parse_declaration(reader, module, keyword)
        elif keyword.text == "assign":
            parse_assign(reader, module, keyword)
        elif keyword.text in ("reg", "always", "initial", "module", "supply0", "supply1", "parameter"):
            raise NetlistError(f"'{keyword.text}' at line {keyword.line} has no place in a gate netlist")
        else:
            parse_instance(reader, module, keyword)

    missing = [port for port in module.port_names if port not in module.directions]
    if missing:
        raise NetlistError(f"port {missing[0]} of {module.name} has no direction")
    return module


def parse_verilog(text, top=None):
    reader  = Reader(tokens(text))
    modules = {}
    while reader.peek() is not None:
        keyword = reader.take("name")
        if keyword.text != "module":
            raise NetlistError(f"garbled netlist: {keyword}, where module is expected")
        module = parse_module(reader)
        modules[module.name] = module
    if not modules:
        raise NetlistError("the netlist holds no module")

    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"the netlist holds {len(modules)} modules; name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"the netlist holds no module {top}")

    # hierarchy is not flattened here; the flow writes one flat module
    for cell, instance, line, _ in modules[top].instances:
        if cell in modules:
            raise NetlistError(f"instance {instance} at line {line} is of module {cell}; flatten the netlist")
    return modules[top]


# ----------------------------------------------------------------------------
# SPICE names
# ----------------------------------------------------------------------------

BIT_NAME = re.compile(r"^(.*)\[(\d+)\]$")


def spice_name(name, index=None):
    if index is None:
        match = BIT_NAME.match(name)
        if match:
            name, index = match[1], int(match[2])
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if index is None else f"{name}_{index}"


# bits joined by assign statements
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

    def groups(self):
        result = {}
        for bit in list(self.parent):
            result.setdefault(self.find(bit), []).append(bit)
        return result


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------

def port_bits(module):
    bits = []
    for port in module.port_names:
        bits += module.bits_of(port, 0)
    return bits


def bit_label(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def is_constant(bit):
    return bit[1] == "constant"


# SPICE node of every bit, and the added tie cells
def name_nets(module, cells):
    nets  = Nets()
    ports = port_bits(module)
    for bit in ports:
        nets.find(bit)

    # constants are not joined, so two nets tied alike stay apart
    tied = {}
    for left, right in module.assigns:
        if is_constant(right):
            tied.setdefault(nets.find(left), set()).add(right[0])
        else:
            nets.join(left, right)
    for _, _, _, pins in module.instances:
        for bit in pins.values():
            if bit is not None and not is_constant(bit):
                nets.find(bit)

    names, ties, owners = {}, [], {}
    port_set = set(ports)
    shared   = {}
    for root, bits in nets.groups().items():
        in_ports = [bit for bit in bits if bit in port_set]
        values   = set().union(*(tied.get(bit, set()) for bit in bits))
        if len(in_ports) > 1:
            labels = " and ".join(bit_label(bit) for bit in in_ports)
            raise NetlistError(f"assign joins ports {labels}; the netlist needs a buffer between them")
        if len(values) > 1:
            raise NetlistError(f"assign ties net {bit_label(bits[0])} to both 1 and 0")
        if values and in_ports and module.directions[in_ports[0][0]] != "output":
            raise NetlistError(f"input {bit_label(in_ports[0])} is tied to a constant")

        owner = root
        if in_ports:
            name = spice_name(*in_ports[0])
        elif values:
            value = next(iter(values))
            name  = TIE_CELLS[value][2]
            owner = ("tie", value)
        else:
            name = min(spice_name(*bit) for bit in bits)
        if values and in_ports:
            ties.append((TIE_CELLS[next(iter(values))][0], name, f"Xtie_{name}"))
        elif values:
            shared[value] = name

        if name.lower() in RESERVED_NODES:
            raise NetlistError(f"net {bit_label(bits[0])} would be named {name}, a rail or ground in SPICE")
        other = owners.setdefault(name.lower(), (owner, bits[0]))
        if other[0] != owner:
            raise NetlistError(f"nets {bit_label(other[1])} and {bit_label(bits[0])} both become {name} in SPICE")
        for bit in bits:
            names[bit] = name

    # constants on cell pins share one tie cell of each value
    for _, _, _, pins in module.instances:
        for bit in pins.values():
            if bit is not None and is_constant(bit):
                value = bit[0]
                name  = TIE_CELLS[value][2]
                other = owners.setdefault(name.lower(), (("tie", value), bit))
                if other[0] != ("tie", value):
                    raise NetlistError(f"net {bit_label(other[1])} becomes {name}, the tie net, in SPICE")
                names[bit] = name
                shared[value] = name
    ties += [(TIE_CELLS[value][0], name, f"X{name}") for value, name in sorted(shared.items())]

    for cell, _, _ in ties:
        if cell not in cells:
            raise NetlistError(f"the kit holds no tie cell {cell}")
    return names, ties


def instance_line(cell, instance, line, pins, cells, names):
    if cell not in cells:
        raise NetlistError(f"cell {cell} of {instance} at line {line} is not in the kit")
    kit_pins = cells[cell]
    for pin in pins:
        if pin not in kit_pins:
            raise NetlistError(f"cell {cell} has no pin {pin} ({instance}, line {line})")
        if pin in SUPPLY_PINS:
            raise NetlistError(f"{instance} at line {line} connects {pin}, which the subcircuit's rails take")

    nodes = []
    for pin in kit_pins:
        if pin in SUPPLY_PINS:
            nodes.append(pin)
            continue
        bit = pins.get(pin)
        if bit is not None:
            nodes.append(names[bit])
        elif pin in OUTPUT_PINS:
            nodes.append(f"open_{spice_name(instance)}_{pin}")
        else:
            raise NetlistError(f"pin {pin} of {instance} ({cell}, line {line}) is not connected")
    return f"X{spice_name(instance)} {' '.join(nodes)} {cell}"


def subcircuit(module, cells, source):
    names, ties = name_nets(module, cells)
    ports = [names[bit] for bit in port_bits(module)]

    body, seen = [], set()
    for cell, instance, line, pins in module.instances:
        text = instance_line(cell, instance, line, pins, cells, names)
        key  = text.split()[0].lower()
        if key in seen:
            raise NetlistError(f"two instances become {text.split()[0]} in SPICE")
        seen.add(key)
        body.append(text)

    for cell, node, name in ties:
        if name.lower() in seen:
            raise NetlistError(f"instance {name} of the netlist clashes with an added tie cell")
        seen.add(name.lower())
        body.append(f"{name} {node} VDD VSS {cell}")

    return "\n".join([
        f"* generated by benches/gate_netlist.py from {source}; make gates rewrites it",
        f"* {len(body)} kit cells, VDD and VSS on the logic supply",
        f".subckt {module.name} {' '.join(ports)} {' '.join(SUPPLY_PINS)}",
        *body,
        f".ends {module.name}",
    ]) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def default_kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out a gate netlist as a SPICE subcircuit.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--kit", type=Path, default=None, help="the kit's standard-cell SPICE file")
    parser.add_argument("--top", default=None)
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args(argv)

    kit = arguments.kit or default_kit()
    try:
        cells  = kit_cells(kit.read_text())
        module = parse_verilog(arguments.netlist.read_text(), arguments.top)
        text   = subcircuit(module, cells, arguments.netlist)
    except (NetlistError, OSError) as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"gate_netlist: {len(module.instances)} cells of {module.name} in {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
