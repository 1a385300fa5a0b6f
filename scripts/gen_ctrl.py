#!/usr/bin/env python3
"""Mode and trim decoder netlist generator."""

import fnmatch
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/botbuf_ctrl.sv"
OUTPUT = "spice/botbuf_ctrl.spice"
TOP = "botbuf_ctrl"
INPUTS = ["mode1", "mode0", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
OUTPUTS = ["quiet", "quiet_n", "pd", "pd_n", "sink", "source"] + [f"dac{bit}" for bit in range(5, -1, -1)] + [f"dac{bit}_n" for bit in range(5, -1, -1)]
PORTS = INPUTS + OUTPUTS + ["vdd", "vss"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

BUFFER = "sky130_fd_sc_hd__buf_1"

# Keep out cells that are not plain static logic
DONT_USE = ["*lpflow*", "*probe*", "*clkinv*", "*clkbuf*", "*clkdly*", "*dlygate*", "*dlymetal*", "*conb*", "*tap*", "*fill*"]


def fail(message):
    print(f"Error: {message}", file=sys.stderr)
    sys.exit(1)


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd"
    liberty = library / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    spice = library / "spice/sky130_fd_sc_hd.spice"
    for path in (liberty, spice):
        if not path.is_file():
            fail(f"kit file {path} is missing")
    return liberty, spice


def synthesise(liberty, folder):
    netlist = folder / "botbuf_ctrl.json"
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog -sv {ROOT / RTL}",
        f"synth -flatten -top {TOP}",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean -purge",
        # Buffer the outputs that are plain copies of an input pin, so every gate line has a driver of its own
        f"insbuf -buf {BUFFER} A X",
        "check -assert",
        f"write_json {netlist}",
    ])
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        fail("yosys is not on PATH")
    if result.returncode != 0:
        fail(f"yosys failed with exit code {result.returncode}\n{result.stdout}{result.stderr}")
    if not netlist.is_file():
        fail("yosys wrote no netlist")
    return json.loads(netlist.read_text())


def kit_pin_orders(spice):
    orders = {}
    for line in spice.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def netlist_lines(design, orders):
    module = design["modules"].get(TOP)
    if module is None:
        fail(f"yosys netlist has no module {TOP}")

    # Name port bits after their ports
    names = {}
    for port, details in module["ports"].items():
        if len(details["bits"]) != 1:
            fail(f"port {port} is not a single bit")
        bit = details["bits"][0]
        if not isinstance(bit, int):
            fail(f"port {port} is tied to the constant {bit}")
        if bit in names:
            fail(f"ports {names[bit]} and {port} share one net, which needs a buffer")
        names[bit] = port
    if sorted(names.values()) != sorted(PORTS[:-2]):
        fail(f"module ports are {sorted(names.values())}, not {PORTS[:-2]}")

    cells = sorted(module["cells"].items(), key=lambda item: (item[1]["type"], item[0]))
    if not cells:
        fail("yosys mapped the decoder to no cells")

    # Name internal nets in cell order
    lines = []
    internal = 0
    for index, (_, cell) in enumerate(cells, start=1):
        kind = cell["type"]
        if kind not in orders:
            fail(f"cell {kind} has no SPICE subcircuit in the kit")
        if any(fnmatch.fnmatch(kind, pattern) for pattern in DONT_USE):
            fail(f"cell {kind} is on the don't-use list")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                fail(f"cell {kind} pin {pin} is not connected to one net")
            bit = bits[0]
            if bit not in names:
                internal += 1
                names[bit] = f"net{internal}"
            nodes.append(names[bit])
        short = re.sub(r"^sky130_fd_sc_hd__", "", kind)
        lines.append(f"x{index}_{short} {' '.join(nodes)} {kind}")
    return lines


def main():
    liberty, spice = kit_paths()

    print(f"gen_ctrl: synthesising {RTL} with yosys")
    with tempfile.TemporaryDirectory(prefix="gen_ctrl_") as folder:
        design = synthesise(liberty, Path(folder))

    print("gen_ctrl: mapping cells to the kit's SPICE pin order")
    lines = netlist_lines(design, kit_pin_orders(spice))

    text = "\n".join([
        "* Botbuf mode and trim decoder",
        f"* Generated by scripts/gen_ctrl.py from {RTL} with yosys and sky130_fd_sc_hd.",
        "* Do not edit. Change the RTL and run the script again.",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
        *lines,
        f".ends {TOP}",
        "",
    ])
    (ROOT / OUTPUT).write_text(text)
    print(f"gen_ctrl: wrote {OUTPUT} with {len(lines)} cells")


if __name__ == "__main__":
    main()
