#!/usr/bin/env python3
"""Yosys gate netlist (write_verilog -noattr) to a SPICE subcircuit on the kit's cell netlists."""

import pathlib
import re
import sys

CELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(RuntimeError):
    pass


def cell_ports(path):
    ports = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path}: no subcircuits")
    return ports


def spice_net(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    if name in ("1'h0", "1'b0"):
        return "VSS"
    if name in ("1'h1", "1'b1"):
        return "VDD"
    return re.sub(r"\[(\d+)\]$", r"_\1", name).replace(".", "_")


def widths(text):
    """Bus ranges of every declared wire and port: {name: (msb, lsb)}."""
    ranges = {}
    for msb, lsb, name in re.findall(r"^\s*(?:wire|input|output)\s+\[(\d+):(\d+)\]\s+(\S+?)\s*;",
                                     text, re.MULTILINE):
        ranges[name] = (int(msb), int(lsb))
    return ranges


def bits(expression, ranges):
    """Single-bit SPICE nets of a Verilog net expression, MSB first."""
    expression = expression.strip()
    if expression.startswith("{"):
        if not expression.endswith("}"):
            raise NetlistError(f"unbalanced concatenation: {expression}")
        result = []
        for part in expression[1:-1].split(","):
            result += bits(part, ranges)
        return result
    constant = re.fullmatch(r"(\d+)'([hb])([0-9a-fA-F]+)", expression)
    if constant:
        width, base, digits = int(constant.group(1)), constant.group(2), constant.group(3)
        value = int(digits, 16 if base == "h" else 2)
        return ["VDD" if value >> bit & 1 else "VSS" for bit in range(width - 1, -1, -1)]
    sliced = re.fullmatch(r"(\S+?)\s*\[(\d+):(\d+)\]", expression)
    if sliced:
        name, msb, lsb = sliced.group(1), int(sliced.group(2)), int(sliced.group(3))
        step = -1 if msb >= lsb else 1
        return [spice_net(f"{name}[{bit}]") for bit in range(msb, lsb + step, step)]
    if re.fullmatch(r"\S+\s*\[\d+\]", expression):
        return [spice_net(expression.replace(" ", ""))]
    name = expression.lstrip("\\")
    if name in ranges:
        msb, lsb = ranges[name]
        return bits(f"{name}[{msb}:{lsb}]", ranges)
    return [spice_net(expression)]


def expand_ports(text):
    """Module ports in order, buses expanded MSB first, with their direction."""
    ports = []
    for direction, msb, lsb, name in re.findall(
            r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+?)\s*;", text, re.MULTILINE):
        if msb:
            step = -1 if int(msb) >= int(lsb) else 1
            for bit in range(int(msb), int(lsb) + step, step):
                ports.append((direction, f"{name}_{bit}"))
        else:
            ports.append((direction, name))
    return ports


def convert(verilog_text, ports_of):
    module = re.search(r"^module\s+(\S+)\s*\(", verilog_text, re.MULTILINE)
    if not module:
        raise NetlistError("no module in the netlist")
    name = module.group(1)
    ports = expand_ports(verilog_text)
    if not ports:
        raise NetlistError(f"module {name} has no ports")
    lines = [f".subckt {name} {' '.join(net for _, net in ports)} VDD VSS"]
    ranges = widths(verilog_text)
    port_nets = {net for _, net in ports}
    alias = {}

    def root(net):
        while alias.get(net, net) != net:
            net = alias[net]
        return net

    for target, source in re.findall(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", verilog_text,
                                     re.MULTILINE):
        left, right = bits(target, ranges), bits(source, ranges)
        if len(left) != len(right):
            raise NetlistError(f"assign widths differ: {target} = {source}")
        for a, b in zip(left, right):
            a, b = root(a), root(b)
            if a == b:
                continue
            if a in port_nets and b in port_nets:
                raise NetlistError(f"ports {a} and {b} are the same net")
            # a port or a supply keeps its name
            if a in port_nets or a in ("VDD", "VSS"):
                alias[b] = a
            else:
                alias[a] = b
    for cell, instance, body in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);",
                                           verilog_text, re.MULTILINE | re.DOTALL):
        if cell not in ports_of:
            raise NetlistError(f"cell {cell} has no SPICE subcircuit")
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", body))
        nets = []
        for pin in ports_of[cell]:
            if pin in ("VDD", "VSS"):
                nets.append(pin)
            elif pin in pins:
                nets.append(root(spice_net(pins[pin])) if pins[pin].strip()
                            else f"open_{spice_net(instance)}_{pin}")
            else:
                nets.append(f"open_{spice_net(instance)}_{pin}")
        lines.append(f"X{spice_net(instance)} {' '.join(nets)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: netlist_spice.py NETLIST.v KIT_ROOT OUT.spice", file=sys.stderr)
        return 2
    try:
        source = pathlib.Path(argv[0])
        if not source.is_file():
            raise NetlistError(f"missing {source}")
        text = convert(source.read_text(), cell_ports(pathlib.Path(argv[1]) / CELL_SPICE))
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    pathlib.Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
