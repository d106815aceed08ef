"""Write chop_seq's routed netlist for the ngspice run: its boundary cells as kit subcircuits,
the rest as Verilog for Icarus inside ngspice (XSPICE d_cosim), and hoyden_gap above it."""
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
OUTPUT_VERILOG = "cells/chop_seq_inner.v"
COMPILED = "$ROOT/build/cosim/chop_seq_inner.vvp"

MODULE = "chop_seq"
INNER = "chop_seq_inner"
PORTS = ("clk", "rst_n", "chop_en", "phase", "bias_ok", "chop", "ready")
INPUTS = PORTS[:5]
OUTPUTS = PORTS[5:]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# The bridges' default 1 ns delays would sit on every clk edge, so the inputs pass within 1 ps
# and the output buffers are driven with 100 ps edges.
ADC_DELAY = "1e-12"
DAC_EDGE = "100e-12"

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


# boundary

def split_boundary(cells, outputs, instances):
    """The buffers on the ports, which stay transistors, and the cells between them, which Icarus runs."""
    inputs, drivers, inner, left_out = [], [], [], Counter()
    for name, cell, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE")
        if cells[cell]["devices"] == 0:
            left_out[cell] += 1
            continue
        on_ports = sorted(port for port in pins.values() if port in PORTS)
        if not on_ports:
            inner.append((name, cell, pins))
            continue
        driven = [pin for pin in pins if pin in outputs.get(cell, ())]
        sensed = [pin for pin in pins if pin not in driven]
        if len(driven) != 1 or len(sensed) != 1:
            raise NetlistError(f"{name}: {cell} sits on port {on_ports[0]} but is not a one-input buffer")
        into, out_of = pins[sensed[0]], pins[driven[0]]
        if into in INPUTS and out_of not in PORTS:
            inputs.append((PORTS.index(into), name, out_of))
        elif out_of in OUTPUTS and into not in PORTS:
            drivers.append((PORTS.index(out_of), name, into))
        else:
            raise NetlistError(f"{name}: {cell} does not buffer port {on_ports[0]} into the logic or out of it")

    driven_ports = [PORTS[index] for index, _, _ in drivers]
    if sorted(driven_ports) != sorted(OUTPUTS):
        raise NetlistError(f"outputs {' '.join(driven_ports) or 'none'} have a buffer each, not {' '.join(OUTPUTS)}")
    inputs = [net for _, _, net in sorted(inputs)]
    drivers = [net for _, _, net in sorted(drivers)]
    return inputs, drivers, inner, left_out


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


def cell_line(name, cell, pins, ports, outputs):
    nodes = []
    for port in ports:
        if port in SUPPLY:
            nodes.append(SUPPLY[port])
        elif pins.get(port) is not None:
            nodes.append(pins[port])
        elif port in outputs.get(cell, ()):
            # outputs the netlist leaves open, such as a clock tree's dummy load, get a node each
            nodes.append(f"{name}_{port}_open")
        else:
            raise NetlistError(f"{name}: input {port} of {cell} is not connected")
    return nodes


def write_spice(netlist_path, cells, outputs, boundary, inputs, drivers, left_out):
    lines = []
    for name, cell, pins in boundary:
        ports = cells[cell]["ports"]
        unknown = sorted(set(pins) - set(ports))
        if unknown:
            raise NetlistError(f"{name}: {cell} has no port {' '.join(unknown)} in the kit's SPICE")
        lines.append(f"X{name} {' '.join(cell_line(name, cell, pins, ports, outputs))} {cell}")

    def digital(nets):
        return " ".join(f"{net}_logic" for net in nets)

    header = [
        f"* Generated by flow/gate_spice.py from the flow's netlist {netlist_path}; do not edit",
        "* chop_seq's port buffers as sky130_fd_sc_hd cells and the logic between them in Icarus",
        f"* ({OUTPUT_VERILOG}, compiled to {COMPILED}), then hoyden_gap with chop_seq ahead of bgr_top",
        f"* {sum(left_out.values())} cells without devices left out:",
    ]
    header += [f"*   {count} {cell}" for cell, count in sorted(left_out.items())]
    body = [
        "",
        f".subckt {MODULE} {' '.join(PORTS)} vdd vss",
        *lines,
        "",
        "* the logic sees vdd/2 of the corner's supply and drives the output buffers to that supply",
        f"Ainputs [{' '.join(inputs)}] [{digital(inputs)}] chop_seq_inputs",
        f"Alogic [{digital(inputs)}] [{digital(drivers)}] chop_seq_logic",
        f"Adrivers [{digital(drivers)}] [{' '.join(drivers)}] chop_seq_drivers",
        f".model chop_seq_inputs adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={ADC_DELAY} fall_delay={ADC_DELAY}",
        f'.model chop_seq_logic d_cosim simulation="ivlng" sim_args=["{COMPILED}"]',
        f".model chop_seq_drivers dac_bridge out_low=0 out_high={{vdd}} t_rise={DAC_EDGE} t_fall={DAC_EDGE}",
        f".ends {MODULE}",
        "",
        TOP,
    ]
    return "\n".join(header + body)


# Verilog

def write_verilog(netlist_path, inputs, drivers, inner):
    ports = inputs + drivers
    wires = sorted({net for _, _, pins in inner for net in pins.values() if net is not None} - set(ports))
    lines = [
        f"// Generated by flow/gate_spice.py from the flow's netlist {netlist_path}; do not edit",
        f"// chop_seq less its port buffers, for XSPICE d_cosim; the ports follow {OUTPUT}'s vectors",
        "`timescale 1ns / 1ps",
        "",
        f"module {INNER} ({', '.join(ports)});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(drivers)};",
    ]
    lines += [f"  wire {net};" for net in wires]
    lines.append("")
    for name, cell, pins in inner:
        connections = ", ".join(f".{pin}({net})" for pin, net in sorted(pins.items()) if net is not None)
        lines.append(f"  {cell} {name} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def convert(netlist_path, cells, outputs, nets, instances):
    for net in nets:
        if net.lower() in ("vdd", "vss"):
            raise NetlistError(f"netlist net {net} would merge with a supply")
    node = spice_names(nets, set(PORTS) | {"vdd", "vss"})
    instance = spice_names([name for name, _, _ in instances], set(), lead="")
    renamed = sorted((instance[name], cell, {pin: None if net is None else node[net] for pin, net in pins.items()})
                     for name, cell, pins in instances)

    inputs, drivers, inner, left_out = split_boundary(cells, outputs, renamed)
    boundary = [item for item in renamed if cells[item[1]]["devices"] and item not in inner]
    for name, cell, pins in inner:
        cell_line(name, cell, pins, cells[cell]["ports"], outputs)
    spice = write_spice(netlist_path, cells, outputs, boundary, inputs, drivers, left_out)
    verilog = write_verilog(netlist_path, inputs, drivers, inner)
    return spice, verilog


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/gate_spice.py", description=__doc__)
    parser.add_argument("--netlist", default=NETLIST, help=f"default {NETLIST}")
    parser.add_argument("--cells", help=f"default $PDK_ROOT/{CELL_SPICE}")
    parser.add_argument("--models", help=f"default $PDK_ROOT/{CELL_VERILOG}")
    parser.add_argument("--out", default=OUTPUT, help=f"default {OUTPUT}")
    parser.add_argument("--verilog", default=OUTPUT_VERILOG, help=f"default {OUTPUT_VERILOG}")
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
        spice, verilog = convert(args.netlist, cells, outputs, nets, instances)
    except NetlistError as error:
        print(f"gate_spice: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(spice)
    Path(args.verilog).write_text(verilog)
    print(f"gate_spice: {args.out}, {args.verilog}: {len(instances)} instances of {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
