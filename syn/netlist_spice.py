#!/usr/bin/env python3
"""Gate-level Verilog from Yosys to a SPICE subcircuit on the kit's standard cells."""

import argparse
import re
import sys

SUPPLIES = {"VDD": "dvdd", "VSS": "vss"}

MODULE_RE = re.compile(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;", re.S)
DECLARATION_RE = re.compile(
    r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(\\\S+|\w+)\s*;", re.M)
INSTANCE_RE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.M | re.S)
PIN_RE = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|\w+(?:\s*\[\d+\])?)?\s*\)")
BIT_RE = re.compile(r"^(\w+)\[(\d+)\]$")


class NetlistError(Exception):
    pass


def read_subckt_pins(spice_text):
    """Pin order of every .subckt in a SPICE library, with continuation lines joined."""
    pins = {}
    text = re.sub(r"\n\+", " ", spice_text)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return pins


def node_name(verilog_name):
    """Escaped bus bits become plain SPICE nodes: \\therm[2] is therm2."""
    name = re.sub(r"\s+", "", verilog_name)
    if name.startswith("\\"):
        name = name[1:]
    bit = BIT_RE.match(name)
    if bit:
        name = bit.group(1) + bit.group(2)
    if not re.fullmatch(r"[\w.$]+", name):
        raise NetlistError(f"net name {verilog_name!r} has no SPICE form")
    return name


def port_bits(ports, declarations):
    """Ports in header order, each bus from its most significant bit, also when split."""
    ranges = {}
    for _, left, right, name in declarations:
        ranges[name.strip()] = (int(left), int(right)) if left else None
    groups = {}
    for port in ports:
        name = port.strip()
        if name not in ranges:
            raise NetlistError(f"port {name} has no direction")
        if ranges[name] is None:
            bit = BIT_RE.match(name.lstrip("\\"))
            base, indices = (bit.group(1), [int(bit.group(2))]) if bit else (name, [None])
        else:
            left, right = ranges[name]
            step = -1 if left >= right else 1
            base, indices = name, list(range(left, right + step, step))
        groups.setdefault(base, []).extend(indices)
    ordered = []
    for base, indices in groups.items():
        if None in indices:
            if len(indices) > 1:
                raise NetlistError(f"port {base} is declared twice")
            ordered.append(node_name(base))
        else:
            if base not in ranges:
                indices = sorted(indices, reverse=True)
            ordered += [node_name(f"{base}[{i}]") for i in indices]
    if len(set(ordered)) != len(ordered):
        raise NetlistError("two ports share a SPICE node name")
    return ordered


def convert(verilog_text, cell_pins, subckt_name):
    body = re.sub(r"/\*.*?\*/", "", verilog_text, flags=re.S)
    body = re.sub(r"//[^\n]*", "", body)
    if re.search(r"^\s*assign\b", body, re.M):
        raise NetlistError("assign statements are not supported; insert buffers in synthesis")

    modules = MODULE_RE.findall(body)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    if not re.search(r"\bendmodule\b", body):
        raise NetlistError("module is not closed")
    header_end = MODULE_RE.search(body).end()
    module_body = body[header_end:body.rindex("endmodule")]

    ports = [p.strip() for p in modules[0][1].split(",") if p.strip()]
    pins = port_bits(ports, DECLARATION_RE.findall(module_body))
    lines = [f".subckt {subckt_name} " + " ".join(pins + list(SUPPLIES.values()))]
    count = 0
    for cell, instance, connections in INSTANCE_RE.findall(module_body):
        if cell in ("input", "output", "inout", "wire", "reg"):
            continue
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} is not in the SPICE library")
        connected = {pin: net for pin, net in PIN_RE.findall(connections)}
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connected.get(pin):
                nodes.append(node_name(connected[pin]))
            elif pin in ("Q_N",):
                nodes.append(f"{node_name(instance)}_{pin.lower()}")
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
        unknown = set(connected) - set(cell_pins[cell])
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has pins {sorted(unknown)} the cell lacks")
        lines.append(f"X{node_name(instance)} " + " ".join(nodes) + f" {cell}")
        count += 1
    if count == 0:
        raise NetlistError("no cell instances")
    lines.append(f".ends {subckt_name}")
    return "\n".join(lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("cells", help="the kit's standard-cell SPICE library")
    parser.add_argument("output")
    parser.add_argument("--name", default="jontra_ctrl_syn")
    args = parser.parse_args(argv)

    with open(args.cells) as f:
        cell_pins = read_subckt_pins(f.read())
    with open(args.verilog) as f:
        text, count = convert(f.read(), cell_pins, args.name)
    with open(args.output, "w") as f:
        f.write(f"* {args.name} from {args.verilog}\n")
        f.write(text)
    print(f"cells = {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        sys.exit(f"netlist_spice: {error}")
