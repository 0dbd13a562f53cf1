#!/usr/bin/env python3
"""Gate netlist to SPICE for the test controller."""

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "VIN", "VPB": "VIN", "VGND": "VSS", "VNB": "VSS"}
DEFAULT_PORTS = "RST_N TSCK TSDI MUX_EN SEL1 SEL0 CHOP_DIS"
DEVICE_PREFIXES = ("X", "M", "R", "C", "D", "Q", "L")
TIE_CELL = re.compile(r"sky130_fd_sc_hd__conb_\d+$")
TIE_PINS = {"HI": "VIN", "LO": "VSS"}


class NetlistError(Exception):
    pass


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --cells file was given")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read_cells(path):
    """Return {cell: (pins, device_count)} from a cell library's SPICE."""
    cells = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[current] = [pins, 0]
        elif keyword == ".ends":
            current = None
        elif current and words[0][0].upper() in DEVICE_PREFIXES:
            cells[current][1] += 1
    return {name: tuple(value) for name, value in cells.items()}


# Verilog reader

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=\#])
""", re.VERBOSE)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group(0)), text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", lambda match: re.sub(r"[^\n]", " ", match.group(0)), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def tokenize(text):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else ("end", "", -1)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of file")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            want = value if value is not None else kind
            raise NetlistError(f"line {token[2]}: expected {want!r}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value:
            self.index += 1
            return True
        return False

    def number(self):
        token = self.take(kind="number")
        if "'" in token[1]:
            raise NetlistError(f"line {token[2]}: expected an index, found {token[1]!r}")
        return int(token[1])

    def bits(self, widths):
        """Bits of an expression, MSB first: ('net', name) or ('const', '0'/'1')."""
        token = self.peek()
        if token[1] == "{":
            self.take()
            result = self.bits(widths)
            while self.accept(","):
                result += self.bits(widths)
            self.take("}")
            return result
        if token[0] == "number":
            self.take()
            if "'" not in token[1]:
                raise NetlistError(f"line {token[2]}: unsized constant {token[1]!r}")
            size, value = token[1].split("'")
            base, digits = value[0].lower(), value[1:].replace("_", "").lower()
            if base != "b" or any(digit not in "01" for digit in digits):
                raise NetlistError(f"line {token[2]}: constant {token[1]!r} is not binary 0 and 1")
            width = int(size) if size else len(digits)
            digits = digits.rjust(width, "0")[-width:]
            return [("const", digit) for digit in digits]
        name = self.take(kind="name")[1]
        if self.accept("["):
            msb = self.number()
            lsb = self.number() if self.accept(":") else msb
            self.take("]")
        elif widths.get(name):
            msb, lsb = widths[name]
        else:
            return [("net", name)]
        step = -1 if msb >= lsb else 1
        return [("net", f"{name}[{bit}]") for bit in range(msb, lsb + step, step)]


def parse_verilog(text, top=None):
    """Return (ports, instances, assigns) of one module."""
    parser = Parser(tokenize(strip_comments(text)))
    modules = {}
    while parser.peek()[0] != "end":
        parser.take("module")
        name = parser.take(kind="name")[1]
        modules[name] = parse_module(parser)
    if not modules:
        raise NetlistError("no module in the netlist")
    if top is None:
        if len(modules) > 1:
            raise NetlistError("several modules; give --top")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    return modules[top]


def parse_module(parser):
    header = []
    if parser.accept("("):
        while not parser.accept(")"):
            header.append(parser.take(kind="name")[1])
            parser.accept(",")
    parser.take(";")

    directions = {}
    ranges = {}
    instances = []
    assigns = []
    while True:
        token = parser.peek()
        if token[1] == "endmodule":
            parser.take()
            break
        if token[0] != "name":
            raise NetlistError(f"line {token[2]}: unexpected {token[1]!r}")
        keyword = token[1]

        # Declarations
        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            bits = None
            if parser.accept("["):
                msb = parser.number()
                parser.take(":")
                lsb = parser.number()
                parser.take("]")
                bits = (msb, lsb)
            while True:
                name = parser.take(kind="name")[1]
                ranges[name] = bits
                if keyword != "wire":
                    directions[name] = keyword
                if not parser.accept(","):
                    break
            parser.take(";")

        # Continuous assignments
        elif keyword == "assign":
            parser.take()
            left = parser.bits(ranges)
            parser.take("=")
            right = parser.bits(ranges)
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError(f"line {token[2]}: assignment of {len(right)} bits to {len(left)}")
            if any(bit[0] != "net" for bit in left):
                raise NetlistError(f"line {token[2]}: assignment to a constant")
            assigns.extend((bit[1], value) for bit, value in zip(left, right))

        # Cell instances
        else:
            cell = parser.take()[1]
            if parser.accept("#"):
                raise NetlistError(f"line {token[2]}: parameters on {cell} are not supported")
            instance = parser.take(kind="name")[1]
            parser.take("(")
            pins = {}
            while not parser.accept(")"):
                parser.take(".")
                pin_token = parser.take(kind="name")
                parser.take("(")
                if parser.peek()[1] == ")":
                    pins[pin_token[1]] = None
                else:
                    value = parser.bits(ranges)
                    if len(value) != 1:
                        raise NetlistError(f"line {pin_token[2]}: pin {pin_token[1]} takes {len(value)} bits")
                    pins[pin_token[1]] = value[0]
                parser.take(")")
                if not parser.accept(","):
                    parser.take(")")
                    break
            parser.take(";")
            instances.append((cell, instance, pins, token[2]))

    missing = [name for name in header if name not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    ports = []
    for name in header:
        bits = ranges[name]
        if bits is None:
            ports.append(name)
        else:
            step = -1 if bits[0] >= bits[1] else 1
            ports.extend(f"{name}[{bit}]" for bit in range(bits[0], bits[1] + step, step))
    return ports, instances, assigns


# SPICE writer

def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))


def port_spice_name(net):
    match = re.fullmatch(r"(.*)\[(\d+)\]", net)
    return spice_name(match.group(1)) + match.group(2) if match else spice_name(net)


def convert(verilog_text, cells, top=None, port_order=DEFAULT_PORTS, source="netlist"):
    ports, instances, assigns = parse_verilog(verilog_text, top)
    order = port_order.split()

    # Map every port bit to its SPICE pin
    port_map = {}
    for bit in ports:
        name = port_spice_name(bit).upper()
        if name not in order:
            raise NetlistError(f"port {bit} ({name}) is not in the port order {port_order!r}")
        port_map[bit] = name
    unused = sorted(set(order) - set(port_map.values()))
    if unused:
        raise NetlistError(f"ports {', '.join(unused)} are not in the netlist")

    # Merge nets joined by assignments
    alias = {}

    def find(net):
        while net in alias:
            net = alias[net]
        return net

    shorts = []
    for left, right in assigns:
        a = find(left)
        b = find(right[1]) if right[0] == "net" else ("VIN" if right[1] == "1" else "VSS")
        if a == b:
            continue
        if a in port_map or a in ("VIN", "VSS"):
            if b in port_map or b in ("VIN", "VSS"):
                shorts.append((a, b))
                continue
            alias[b] = a
        else:
            alias[a] = b

    # Tie cells become rail connections. Their poly resistors are
    # sky130_fd_pr__res_generic_po, which the kit's combined models lack.
    ties = 0
    for cell, instance, pins, line_number in instances:
        if not TIE_CELL.match(cell):
            continue
        ties += 1
        for pin, rail in TIE_PINS.items():
            bit = pins.get(pin)
            if bit is None:
                continue
            if bit[0] != "net":
                raise NetlistError(f"line {line_number}: {instance}.{pin} is tied to a constant")
            root = find(bit[1])
            if root in ("VIN", "VSS"):
                if root != rail:
                    raise NetlistError(f"line {line_number}: {instance}.{pin} shorts VIN to VSS")
            elif root in port_map:
                shorts.append((root, rail))
                alias[root] = rail
            else:
                alias[root] = rail

    used_names = {name.lower() for name in order} | {"vin", "vss"}
    node_names = {}

    def node(bit):
        if bit[0] == "const":
            return "VIN" if bit[1] == "1" else "VSS"
        net = find(bit[1])
        if net in ("VIN", "VSS"):
            return net
        if net in port_map:
            return port_map[net]
        if net not in node_names:
            base = spice_name(net)
            candidate = base
            suffix = 1
            while candidate.lower() in used_names:
                candidate = f"{base}_{suffix}"
                suffix += 1
            used_names.add(candidate.lower())
            node_names[net] = candidate
        return node_names[net]

    lines = []
    dropped = {}
    warnings = []
    instance_names = set()
    for cell, instance, pins, line_number in instances:
        if TIE_CELL.match(cell):
            continue
        if cell not in cells:
            raise NetlistError(f"line {line_number}: cell {cell} ({instance}) is not in the cell library")
        cell_pins, devices = cells[cell]
        if devices == 0:
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        unknown = [pin for pin in pins if pin not in cell_pins]
        if unknown:
            raise NetlistError(f"line {line_number}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in cell_pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pins.get(pin) is None:
                floating = f"nc_{spice_name(instance)}_{pin}"
                warnings.append(f"{instance}.{pin} is unconnected")
                nodes.append(floating)
            else:
                nodes.append(node(pins[pin]))
        # Keep instance names unique once sanitised
        base = f"X{spice_name(instance)}"
        name = base
        suffix = 1
        while name.lower() in instance_names:
            name = f"{base}_{suffix}"
            suffix += 1
        instance_names.add(name.lower())
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    # Write the subcircuit
    out = [
        f"* {top or 'lonchop_tctl'} gate netlist",
        f"* Generated by flow/netlist_spice.py from {source}. Do not edit.",
        "* Power pins: VPWR and VPB on VIN, VGND and VNB on VSS.",
    ]
    if dropped:
        listed = ", ".join(f"{cell} ({count})" for cell, count in sorted(dropped.items()))
        out.append(f"* Dropped, no devices in the cell library: {listed}")
    if ties:
        out.append(f"* Tie cells on the rails: {ties}")
    out.append(f"* Cell instances: {len(lines)}")
    out.append("")
    out.append(f".subckt {top or 'lonchop_tctl'} VIN VSS {' '.join(order)}")
    out.extend(lines)
    for index, (a, b) in enumerate(shorts):
        a_node = port_map.get(a, a)
        b_node = port_map.get(b, b)
        out.append(f"Vshort{index} {a_node} {b_node} 0")
    out.append(f".ends {top or 'lonchop_tctl'}")
    return "\n".join(out) + "\n", len(lines), warnings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist (Verilog)")
    parser.add_argument("-o", "--output", default="build/flow/lonchop_tctl.sp")
    parser.add_argument("--top", default="lonchop_tctl")
    parser.add_argument("--cells", help="cell library SPICE (default: the kit's sky130_fd_sc_hd.spice)")
    parser.add_argument("--ports", default=DEFAULT_PORTS, help="SPICE port order after VIN VSS")
    args = parser.parse_args(argv)

    try:
        cells = read_cells(args.cells or kit_spice_path())
        with open(args.netlist) as handle:
            text, count, warnings = convert(handle.read(), cells, args.top, args.ports, args.netlist)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    for warning in warnings:
        print(f"netlist_spice: warning: {warning}", file=sys.stderr)
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"netlist_spice: {count} cells from {args.netlist} to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
