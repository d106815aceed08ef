"""Write chop_seq's routed gate netlist as sky130_fd_sc_hd instances, with hoyden_gap above it."""
import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

NETLIST = "build/flow/results/sky130hd/chop_seq/base/6_final_cells.v"
CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"
OUTPUT = "cells/hoyden_gap.spice"

MODULE = "chop_seq"
PORTS = ("clk", "rst_n", "chop_en", "phase", "bias_ok", "chop", "ready")
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

TOP = """\
.subckt hoyden_gap vdd vss clk rst_n chop_en phase vref ready
Xseq clk rst_n chop_en phase bias_ok chop ready vdd vss chop_seq
Xref vdd vss chop vref bias_ok bgr_top
.ends hoyden_gap
"""

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bdho][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    """A netlist or cell library that cannot be written out faithfully."""


# kit cells

def read_cell_ports(path):
    """Port order of each kit subcircuit, and whether it holds any device."""
    cells = {}
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    name = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            cells[name] = {"ports": ports, "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name is not None and not keyword.startswith("."):
            cells[name]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def read_cell_outputs(path):
    """Output pins of each kit cell, from its Verilog model."""
    outputs = {}
    module = None
    for line in Path(path).read_text(errors="replace").splitlines():
        if match := re.match(r"\s*module\s+(\w+)", line):
            module = match.group(1)
            outputs.setdefault(module, set())
        elif module and (match := re.match(r"\s*output\s+([\w\s,]+);", line)):
            outputs[module].update(name.strip() for name in match.group(1).split(","))
    if not outputs:
        raise NetlistError(f"{path}: no modules")
    return outputs


# Verilog netlist

def tokens_of(text):
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def plain(name):
    return name[1:] if name.startswith("\\") else name


def read_netlist(path):
    """Ports, nets and instances of MODULE in a flat structural netlist."""
    tokens = tokens_of(Path(path).read_text(errors="replace"))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise NetlistError(f"{path}: netlist ends early")
        token = tokens[position]
        position += 1
        if expected is not None and token != expected:
            raise NetlistError(f"{path}: expected {expected!r}, found {token!r}")
        return token

    while position < len(tokens) and not (tokens[position] == "module" and tokens[position + 1] == MODULE):
        position += 1
    if position >= len(tokens):
        raise NetlistError(f"{path}: no module {MODULE}")
    take("module")
    take(MODULE)

    ports = []
    take("(")
    while (token := take()) != ")":
        if token != ",":
            ports.append(plain(token))
    take(";")

    nets = set()
    instances = []
    while (token := take()) != "endmodule":
        if token in ("input", "output", "wire"):
            width = None
            names = []
            while (item := take()) != ";":
                if item == "[":
                    high = int(take())
                    take(":")
                    low = int(take())
                    take("]")
                    width = (high, low)
                elif item != ",":
                    names.append(plain(item))
            for name in names:
                if width is None:
                    nets.add(name)
                else:
                    high, low = width
                    for bit in range(min(high, low), max(high, low) + 1):
                        nets.add(f"{name}[{bit}]")
        elif token == "assign":
            raise NetlistError(f"{path}: assign statements are not handled")
        else:
            cell = token
            name = plain(take())
            pins = {}
            take("(")
            while (item := take()) != ")":
                if item == ",":
                    continue
                if item != ".":
                    raise NetlistError(f"{path}: instance {name} has a connection by order")
                pin = take()
                take("(")
                net = None
                while (part := take()) != ")":
                    if part == "[":
                        net = f"{net}[{take()}]"
                        take("]")
                    elif net is None and re.match(r"[A-Za-z_\\]", part):
                        net = plain(part)
                    else:
                        raise NetlistError(f"{path}: {name}.{pin} is tied to {part!r}, not to a net")
                pins[pin] = net
            take(";")
            instances.append((name, cell, pins))

    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"{path}: {MODULE} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    nets.update(ports)
    for name, cell, pins in instances:
        for pin, net in pins.items():
            if net is not None and net not in nets:
                raise NetlistError(f"{path}: {name}.{pin} is on undeclared net {net}")
    return nets, instances


# SPICE

def spice_names(names, reserved, lead="n"):
    """Node or instance names that ngspice reads as they are meant, one for one."""
    mapping = {}
    taken = {name.lower() for name in reserved}
    for name in sorted(names):
        if name in reserved:
            mapping[name] = name
            continue
        # a node must not start with a digit, since ngspice could read 0 or 00 as ground
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
        if not clean[:1].isalpha():
            clean = lead + clean
        if clean.lower() in taken:
            raise NetlistError(f"{name} would share the SPICE name {clean} with another net or instance")
        taken.add(clean.lower())
        mapping[name] = clean
    return mapping


def write_spice(netlist_path, cells, outputs, nets, instances):
    for net in nets:
        if net.lower() in ("vdd", "vss"):
            raise NetlistError(f"netlist net {net} would merge with a supply")
    node = spice_names(nets, set(PORTS) | {"vdd", "vss"})
    instance = spice_names([name for name, _, _ in instances], set(), lead="")

    left_out = Counter()
    lines = []
    for name, cell, pins in sorted(instances):
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE")
        if cells[cell]["devices"] == 0:
            left_out[cell] += 1
            continue
        ports = cells[cell]["ports"]
        unknown = sorted(set(pins) - set(ports))
        if unknown:
            raise NetlistError(f"{name}: {cell} has no port {' '.join(unknown)} in the kit's SPICE")
        nodes = []
        for port in ports:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
            elif pins.get(port) is not None:
                nodes.append(node[pins[port]])
            elif port in outputs.get(cell, ()):
                # outputs the netlist leaves open, such as a clock tree's dummy load, get a node each
                nodes.append(f"{instance[name]}_{port}_open")
            else:
                raise NetlistError(f"{name}: input {port} of {cell} is not connected")
        lines.append(f"X{instance[name]} {' '.join(nodes)} {cell}")

    header = [
        f"* Generated by flow/gate_spice.py from the flow's netlist {netlist_path}; do not edit",
        "* chop_seq as sky130_fd_sc_hd cells (include the kit's sky130_fd_sc_hd.spice beside this file),",
        "* then hoyden_gap with chop_seq ahead of bgr_top",
        f"* {sum(left_out.values())} cells without devices left out:",
    ]
    header += [f"*   {count} {cell}" for cell, count in sorted(left_out.items())]
    body = [
        "",
        f".subckt {MODULE} {' '.join(PORTS)} vdd vss",
        *lines,
        f".ends {MODULE}",
        "",
        TOP,
    ]
    return "\n".join(header + body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/gate_spice.py", description=__doc__)
    parser.add_argument("--netlist", default=NETLIST, help=f"default {NETLIST}")
    parser.add_argument("--cells", help=f"default $PDK_ROOT/{CELL_SPICE}")
    parser.add_argument("--models", help=f"default $PDK_ROOT/{CELL_VERILOG}")
    parser.add_argument("--out", default=OUTPUT, help=f"default {OUTPUT}")
    args = parser.parse_args(argv)

    if (args.cells is None or args.models is None) and "PDK_ROOT" not in os.environ:
        print("gate_spice: error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    cells_path = args.cells or Path(os.environ["PDK_ROOT"]) / CELL_SPICE
    models_path = args.models or Path(os.environ["PDK_ROOT"]) / CELL_VERILOG
    try:
        for path in (args.netlist, cells_path, models_path):
            if not Path(path).is_file():
                raise NetlistError(f"{path}: no such file")
        cells = read_cell_ports(cells_path)
        outputs = read_cell_outputs(models_path)
        nets, instances = read_netlist(args.netlist)
        text = write_spice(args.netlist, cells, outputs, nets, instances)
    except NetlistError as error:
        print(f"gate_spice: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"gate_spice: {args.out}: {len(instances)} instances of {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
