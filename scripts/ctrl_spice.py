#!/usr/bin/env python3
"""Mode and trim decoder netlist from the routed database to SPICE."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "botbuf_ctrl"
INPUTS = ["mode1", "mode0", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
OUTPUTS = ["quiet", "quiet_n", "pd", "pd_n", "sink", "source"] + [f"dac{bit}" for bit in range(5, -1, -1)] + [f"dac{bit}_n" for bit in range(5, -1, -1)]
PORTS = INPUTS + OUTPUTS + ["vdd", "vss"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(rf"^\s*(input|output|inout|wire)\s+(?:\[[^\]]*\]\s*)?(.*)$", re.S)
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(rf"^\s*\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)\s*$", re.S)


class NetlistError(ValueError):
    """A netlist or kit file that cannot be converted."""


def plain(name):
    """Identifier without Verilog's escape."""
    return name[1:] if name.startswith("\\") else name


def split_top_level(text, separator=","):
    """Split text at separators that are outside parentheses."""
    parts, depth, start = [], 0, 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == separator and depth == 0:
            parts.append(text[start:index])
            start = index + 1
    parts.append(text[start:])
    return [part for part in parts if part.strip()]


def kit_pin_orders(path):
    """Pin order of every subcircuit in the kit's SPICE file."""
    orders = {}
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins = fields[2:]
            # Join continuation lines
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                pins += following[1:].split()
            orders[fields[1]] = [pin for pin in pins if "=" not in pin]
    if not orders:
        raise NetlistError(f"{path} holds no subcircuit")
    return orders


def read_verilog(text):
    """Ports, declared wires and instances of the one module in a flat structural netlist."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, header, body = modules[0]
    if plain(name) != TOP:
        raise NetlistError(f"module is {plain(name)}, not {TOP}")

    ports = [plain(port.strip()) for port in header.split(",") if port.strip()]
    directions = {}
    instances = []
    for statement in body.split(";"):
        if not statement.strip():
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            if "[" in statement:
                raise NetlistError(f"bus declaration is not supported: {statement.strip()}")
            for item in declaration.group(2).split(","):
                if declaration.group(1) != "wire":
                    directions[plain(item.strip())] = declaration.group(1)
            continue
        if re.match(r"^\s*assign\b", statement):
            raise NetlistError(f"assignment joins two nets: {' '.join(statement.split())}")
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"statement is not an instance: {' '.join(statement.split())[:80]}")
        kind, label, body_text = instance.groups()
        pins = {}
        for item in split_top_level(body_text):
            connection = CONNECTION.match(item)
            if not connection:
                raise NetlistError(f"instance {plain(label)} has a connection that is not by name: {item.strip()}")
            pin, net = connection.groups()
            if net is None:
                raise NetlistError(f"instance {plain(label)} leaves pin {plain(pin)} unconnected")
            pins[plain(pin)] = plain(net)
        instances.append((plain(kind), plain(label), pins))

    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"module ports are {sorted(ports)}, not {sorted(PORTS)}")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    if not instances:
        raise NetlistError("module holds no instance")
    return instances


def subcircuit(instances, orders):
    """Instance lines in the kit's pin order, supply pins on vdd and vss."""
    lines = []
    for kind, label, pins in instances:
        if kind not in orders:
            raise NetlistError(f"cell {kind} of instance {label} has no subcircuit in the kit")
        extra = set(pins) - set(orders[kind])
        if extra:
            raise NetlistError(f"instance {label} connects {sorted(extra)}, which {kind} does not have")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                if pins.get(pin, SUPPLIES[pin]) != SUPPLIES[pin]:
                    raise NetlistError(f"instance {label} has {pin} on {pins[pin]}, not {SUPPLIES[pin]}")
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in pins:
                raise NetlistError(f"instance {label} leaves pin {pin} unconnected")
            nodes.append(pins[pin])
        name = re.sub(r"[^A-Za-z0-9_]", "_", label)
        lines.append(f"x{name} {' '.join(nodes)} {kind}")
    return lines


def convert(verilog, kit, source):
    """SPICE text of the decoder from a routed Verilog netlist and the kit's SPICE file."""
    try:
        text = Path(verilog).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {verilog}: {error.strerror}") from error
    lines = subcircuit(read_verilog(text), kit_pin_orders(kit))
    return "\n".join([
        "* Botbuf mode and trim decoder",
        f"* Generated by scripts/ctrl_spice.py from {source},",
        "* which flow/botbuf_ctrl/netlist.tcl writes from the routed database of rtl/botbuf_ctrl.sv.",
        "* Do not edit. Change the RTL or the flow and run make mode.",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
        *lines,
        f".ends {TOP}",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="netlist written with write_verilog -include_pwr_gnd")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", help="the kit's standard cell SPICE file")
    arguments = parser.parse_args()

    kit = arguments.kit
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("ctrl_spice: PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    if not Path(kit).is_file():
        sys.exit(f"ctrl_spice: kit file {kit} is missing")

    verilog = Path(arguments.verilog).resolve()
    source = verilog.relative_to(ROOT) if verilog.is_relative_to(ROOT) else verilog.name
    print(f"ctrl_spice: converting {source}")
    try:
        text = convert(verilog, kit, source)
    except NetlistError as error:
        sys.exit(f"ctrl_spice: {error}")
    Path(arguments.output).write_text(text)
    print(f"ctrl_spice: wrote {arguments.output} with {text.count(chr(10) + 'x')} cells")


if __name__ == "__main__":
    main()
