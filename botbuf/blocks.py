"""Block simulations that give the model its parameters."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from botbuf import wave

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice/botbuf.spice"
AMPLIFIER = ROOT / "spice/botbuf_amp.spice"
BENCHES = ROOT / "benches"
SETTLE_DECK = BENCHES / "settle.sp"
BIAS_WINDOW = BENCHES / "bias_window.inc"

SOURCE_OHMS = 1e3
LOAD = "sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56"
LEVELS = (0.3, 0.425, 0.55)
MIDDLE = 0.425
NODES = ("inp", "inn", "o1", "out", "vbp")
LOW_HZ = 1e3
MID_HZ = 1e6
NOISE_HZ = (1e3, 1e4, 1e5, 1e6)
SECOND_STAGE_TOP = 1.0
OUT_SWEEP = tuple(round(0.45 + 0.05 * step, 2) for step in range(17))
TRIM_PINS = tuple(f"trim{bit}" for bit in range(6, -1, -1))

# ngspice lines that void a run, as signoff reads them
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                     r"^Too (few|many) parameters for subcircuit", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class BlockError(RuntimeError):
    """A block simulation that failed or gave an answer that cannot be used."""


@dataclass(frozen=True)
class Setting:
    """Where the runs take their models and cells from, and where they write."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        if missing := [name for name in names if not os.environ.get(name)]:
            raise BlockError(f"{', '.join(missing)} not set; run this through signoff")
        paths = [Path(os.environ[name]).resolve() for name in names[:3]]
        for path in paths[:2]:
            if not path.is_file():
                raise BlockError(f"{path} is missing")
        return cls(*paths, float(os.environ["SIGNOFF_VDD"]))


def subcircuit_body(name, path=None):
    """The element lines of one subcircuit in a SPICE file, with vss taken to ground."""
    path = path or (AMPLIFIER if name == "botbuf_amp" else TOP)
    text = Path(path).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise BlockError(f"{path} holds no subcircuit {name}")
    lines = []
    for line in found[1].splitlines():
        if not line.strip() or line.startswith("*"):
            continue

        # Join a continuation to its element, so that a selection keeps the whole instance
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"(?<=\s)vss(?=\s|$)", "0", line) for line in lines]


CAPACITOR = re.compile(r"(?i)^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(meg|[fpnumak])?\b")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "a": 1e-18}
WIRED_NETS = ("inp", "inn", "o1", "out", "vbp", "tap", "quiet", "quiet_n", "pd", "pd_n")


def net_capacitance(lines):
    """Capacitance in F that a subcircuit's capacitors put on each net, each capacitor counted at both ends."""
    total = {}
    for line in lines:
        found = CAPACITOR.match(line)
        if found:
            value = float(found[3]) * SCALE[found[4].lower() if found[4] else None]
            for net in (found[1], found[2]):
                total[net.lower()] = total.get(net.lower(), 0.0) + value
    return total


def wiring(setting):
    """Capacitance that the amplifier's own wiring adds on each of its nets, from the netlist that the run uses.

    The model's block runs take the blocks one at a time, so they would leave out the wires between
    them. The wiring is the capacitance on a net in the amplifier's extraction less what the blocks'
    own extractions hold on the ports that the net joins. With the amplifier as a schematic there is
    no wiring to add.
    """
    amplifier = subcircuit_body("botbuf_amp", setting.netlist)
    if any(line.lower().startswith("x") and "botbuf_" in line.lower() for line in amplifier):
        return {}
    total = net_capacitance(amplifier)
    netlist = setting.netlist.read_text()
    for line in subcircuit_body("botbuf_amp"):
        fields = [field for field in line.split() if "=" not in field]
        block = fields[-1]
        ports = re.search(rf"(?im)^\.subckt\s+{block}\s+(.*)$", netlist)
        if not ports:
            raise BlockError(f"{setting.netlist} holds no subcircuit {block}")
        own = net_capacitance(subcircuit_body(block, setting.netlist))
        for port, net in zip(ports[1].lower().split(), fields[1:-1]):
            if net in total:
                total[net] -= own.get(port, 0.0)
    return {net: total[net] for net in WIRED_NETS if total.get(net, 0.0) > 0}


def wiring_lines(setting, nets):
    """Capacitors that stand for the amplifier's wiring on the named nets."""
    found = wiring(setting)
    return [f"cwire_{net} {net} 0 {found[net]:.4g}" for net in nets if net in found]


def run(setting, name, title, body):
    """Run one deck in the run folder and return what ngspice printed."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join([title, f'.include "{setting.header}"', f'.include "{setting.netlist}"', *body, ".end", ""]))
    print(f"model: running {deck.name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True, timeout=1200)
    except FileNotFoundError:
        raise BlockError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck.name} ran longer than 20 minutes") from None
    output = done.stdout + done.stderr
    (setting.folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or (failure := FAILURE.search(output)):
        line = failure[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise BlockError(f"{deck.name} failed ({line}); see {name}.log")
    return output


def printed(output, names):
    """Values printed as 'name = number' for each name asked for."""
    found = {key.lower(): value for key, value in VALUE.findall(output)}
    values = {}
    for name in names:
        if name not in found:
            raise BlockError(f"the run printed no value for {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BlockError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BlockError(f"{name} = {found[name]} is not finite")
    return values


def table(setting, name, columns, scale):
    """A wrdata table of the run folder as numpy arrays."""
    data = wave.read(setting.folder / f"{name}.txt", columns, scale)
    return {key: np.array(values) for key, values in data.items()}


def supplies(quiet, bias_check=True):
    lines = [
        "* Supply and mode pins",
        "vdd vdd 0 {vdd}",
        "vmode1 m1src 0 0",
        f"rmode1 m1src mode1 {SOURCE_OHMS:g}",
        f"vmode0 m0src 0 {{{int(quiet)}*vdd}}",
        f"rmode0 m0src mode0 {SOURCE_OHMS:g}",
        "* Trim pins at code 0, the untrimmed part",
        *(f"r{pin} {pin} 0 {SOURCE_OHMS:g}" for pin in TRIM_PINS),
    ]
    if bias_check:
        lines += [f'.include "{BIAS_WINDOW}"', "bwindow_lo window_lo 0 v={nr_lo}", "bwindow_hi window_hi 0 v={nr_hi}"]
    return lines


BIAS_CHECK = [
    "let nr = v(nr)",
    "if nr < v(window_lo) | nr > v(window_hi)",
    '  echo "Error: bias out of its window, v(nr) = $&nr V"',
    "  quit",
    "end",
]


def closed_loop(setting, quiet, level=MIDDLE):
    """The whole buffer at rest: its operating point at a level for the block runs, and its DC transfer."""
    amplifier = subcircuit_body("botbuf_amp")
    buffer = [line for line in subcircuit_body("botbuf") if not line.lower().startswith("xamp ")]
    body = supplies(quiet) + [
        "* Input through the source resistance",
        f"vin insrc 0 {level}",
        f"rin insrc inp {SOURCE_OHMS:g}",
        "* Amplifier and divider, one level down",
        *amplifier, *buffer,
        f"xcl out 0 {LOAD}",
        ".control",
        "op",
        *BIAS_CHECK,
        *(f'echo "{node}_v = $&v({node})"' for node in NODES),
        f"dc vin {LEVELS[0]} {LEVELS[-1]} {LEVELS[1] - LEVELS[0]:g}",
        "let input = v(inp)",
        "let output = v(out)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata closed_loop.txt input output",
        ".endc",
    ]
    output = run(setting, "closed_loop", "Botbuf model: closed-loop operating point", body)
    point = printed(output, [f"{node}_v" for node in NODES])
    transfer = table(setting, "closed_loop", ["input", "output"], "v-sweep")
    if len(transfer["input"]) != len(LEVELS):
        raise BlockError(f"the DC sweep gave {len(transfer['input'])} levels, not {len(LEVELS)}")
    return point, transfer


def admittance(setting, name, title, elements, ports, quiet, sweeps=()):
    """Y-parameters of a block whose ports are held at their operating point, each driven in turn.

    ports is [(node, volts)]. Returns the frequencies and Y[f, j, k], the current that the block
    draws from port j for 1 V at port k. sweeps are extra control lines run after the AC runs.
    """
    sources = [f"vport{index} {node} 0 dc {volts:.9g} ac 0" for index, (node, volts) in enumerate(ports)]
    control = [".control", "op"]
    if any(line.lower().startswith("xbias ") for line in elements):
        control += BIAS_CHECK
    control += ["set wr_singlescale", "set wr_vecnames"]
    for driven in range(len(ports)):
        if driven:
            control.append(f"alter @vport{driven - 1}[acmag]=0")
        control += [f"alter @vport{driven}[acmag]=1", "ac dec 20 1k 1g"]
        columns = []
        for drawn in range(len(ports)):
            control += [f"let re_{drawn}_{driven} = real(-i(vport{drawn}))", f"let im_{drawn}_{driven} = imag(-i(vport{drawn}))"]
            columns += [f"re_{drawn}_{driven}", f"im_{drawn}_{driven}"]
        control.append(f"wrdata {name}_{driven}.txt {' '.join(columns)}")
    body = supplies(quiet, bias_check="xbias" in " ".join(elements).lower()) + sources + elements + control + list(sweeps) + [".endc"]
    run(setting, name, title, body)

    frequency, matrix = None, None
    for driven in range(len(ports)):
        columns = [f"{part}_{drawn}_{driven}" for drawn in range(len(ports)) for part in ("re", "im")]
        data = table(setting, f"{name}_{driven}", columns, "frequency")
        if frequency is None:
            frequency = data["frequency"]
            matrix = np.zeros((len(frequency), len(ports), len(ports)), complex)
        elif len(data["frequency"]) != len(frequency) or np.any(data["frequency"] != frequency):
            raise BlockError(f"{name}: the AC runs differ in their frequencies")
        for drawn in range(len(ports)):
            matrix[:, drawn, driven] = data[f"re_{drawn}_{driven}"] + 1j * data[f"im_{drawn}_{driven}"]
    return frequency, matrix


def amplifier(setting, quiet, point):
    """The OTA with its decoder and wiring, every port held at the operating point: Y-parameters and stage transfers."""
    elements = [line for line in subcircuit_body("botbuf_amp") if not re.match(r"(?i)(xcc|xbias|xtrim)\s", line)]
    elements += wiring_lines(setting, [net for net in WIRED_NETS if net not in ("inn", "tap", "pd_n")])
    ports = [(node, point[f"{node}_v"]) for node in NODES]
    sweeps = [
        "* Sweep each stage's input across its range",
        f"dc vport0 {point['inp_v'] - 0.4:.6g} {point['inp_v'] + 0.4:.6g} 0.005",
        f"let vid = v(inp) - {point['inn_v']:.9g}",
        "let sink = -i(vport2)",
        "let mirror_v = v(xota.d1)",
        "wrdata first_stage.txt vid sink mirror_v",
        f"dc vport2 0 {SECOND_STAGE_TOP:g} 0.002 vport3 {OUT_SWEEP[0]:g} {OUT_SWEEP[-1]:g} {OUT_SWEEP[1] - OUT_SWEEP[0]:.4g}",
        "let sink = -i(vport3)",
        "wrdata second_stage.txt sink",
    ]
    frequency, matrix = admittance(setting, "amplifier", "Botbuf model: OTA with its ports held", elements, ports, quiet, sweeps)
    first = table(setting, "first_stage", ["vid", "sink", "mirror_v"], "v-sweep")
    second = surface(setting.folder / "second_stage.txt", len(OUT_SWEEP))
    return frequency, matrix, first, second


def surface(path, outer):
    """A nested DC sweep written by wrdata: the inner sweep's voltages and currents[inner, outer]."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 3 or rows[0] != ["v-sweep", "sink"]:
        raise BlockError(f"{path} is not a table of v-sweep and sink")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise BlockError(f"{path} holds a line that is not numeric") from None
    if values.ndim != 2 or values.shape[1] != 2 or len(values) % outer or not np.all(np.isfinite(values)):
        raise BlockError(f"{path} does not hold {outer} equal sweeps of finite values")
    inner = len(values) // outer
    voltages = values[:inner, 0]
    currents = values[:, 1].reshape(outer, inner).T
    if np.any(np.diff(voltages) <= 0) or np.any(values[:, 0].reshape(outer, inner) != voltages):
        raise BlockError(f"{path} has sweeps that do not repeat the same rising voltages")
    return voltages, currents


def bank(setting, quiet, point):
    elements = [line for line in subcircuit_body("botbuf_amp") if re.match(r"(?i)(xcc|xctrl)\s", line)]
    return admittance(setting, "bank", "Botbuf model: compensation bank", elements, [("o1", point["o1_v"]), ("out", point["out_v"])], quiet)


def divider_elements(setting, point):
    """The divider with what the amplifier hangs on its tap: the trim DAC, its decoder and the wiring."""
    elements = [line for line in subcircuit_body("botbuf") if re.match(r"(?i)xfb\s", line)]

    # Load tap as the amplifier does, with vbp held at rest to bias the DAC
    # The DAC's output and the wiring on tap take some of the lead that Cf gives, and without them
    # the model's late ringing of the step came out too small.
    elements += [line for line in subcircuit_body("botbuf_amp") if re.match(r"(?i)(xtrim|xctrl)\s", line)]
    elements.append(f"vhold vbp 0 dc {point['vbp_v']:.9g}")
    return elements + wiring_lines(setting, ["inn", "tap"])


def divider(setting, quiet, point):
    elements = divider_elements(setting, point)
    return admittance(setting, "divider", "Botbuf model: feedback divider", elements, [("out", point["out_v"]), ("inn", point["inn_v"])], quiet)


def bias(setting, point):
    elements = [line for line in subcircuit_body("botbuf_amp") if re.match(r"(?i)(xbias|xtrim|xctrl)\s", line)]

    # Hold the trim DAC's output at its rest, one divider unit of four below out, so it loads vbp alone
    tap = point["out_v"] - (point["out_v"] - point["inn_v"]) / 4
    elements.append(f"vtap tap 0 dc {tap:.9g}")
    return admittance(setting, "bias", "Botbuf model: bias line with the trim DAC on it", elements, [("vbp", point["vbp_v"])], 0)


def load(setting, point):
    return admittance(setting, "load", "Botbuf model: sample capacitor", [f"xcl out 0 {LOAD}"], [("out", point["out_v"])], 0)


def noise(setting, quiet):
    """Input-referred noise of the whole buffer, and each device's share at the output, at NOISE_HZ."""
    amplifier = subcircuit_body("botbuf_amp")
    buffer = [line for line in subcircuit_body("botbuf") if not line.lower().startswith("xamp ")]
    body = supplies(quiet) + [
        f"vin insrc 0 dc {MIDDLE} ac 1",
        f"rin insrc inp {SOURCE_OHMS:g} noisy=0",
        *amplifier, *buffer,
        f"xcl out 0 {LOAD}",
        ".control",
        "op",
        *BIAS_CHECK,
        f"noise v(out) vin dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[-1]:g} 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata noise_total.txt inoise_spectrum onoise_spectrum",
        "set filetype=ascii",
        "write noise_parts.raw",
        ".endc",
    ]
    run(setting, "noise", "Botbuf model: noise of the buffer and its parts", body)
    total = table(setting, "noise_total", ["inoise_spectrum", "onoise_spectrum"], "frequency")
    if len(total["frequency"]) != len(NOISE_HZ):
        raise BlockError(f"the noise run gave {len(total['frequency'])} frequencies, not {len(NOISE_HZ)}")
    parts = raw_vectors(setting.folder / "noise_parts.raw", len(NOISE_HZ))
    return total, {name: values for name, values in parts.items() if name.startswith("onoise") and name != "onoise_spectrum"}


def raw_vectors(path, count):
    """Every real vector of an ASCII raw file that holds count points, as {name: array}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    try:
        header = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in lines[:20] if ":" in line}
        variables, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(variables)]
        values_at = lines.index("Values:") + 1
        fields = " ".join(lines[values_at:]).split()
    except (KeyError, ValueError, IndexError):
        raise BlockError(f"{path} is not an ASCII raw file") from None
    if points != count or len(fields) != points * (variables + 1):
        raise BlockError(f"{path} holds {points} points of {variables} vectors, not {count} complete points")
    table = np.array([float(field) for field in fields]).reshape(points, variables + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def transistor_settling(setting):
    """Run the settling bench's own deck at this corner and return its wrdata table's path."""
    lines = SETTLE_DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        included = re.match(r"(?i)\.include\s+\"?([^\"\s]+)", line)
        if included:
            body.append(f'.include "{(BENCHES / included[1]).resolve()}"')
        elif line.strip().lower() == ".end":
            continue
        else:
            body.append(line)
    run(setting, "settle", lines[0], body)
    return setting.folder / "settle.txt"


# Parameters from the runs
def at_frequency(frequency, values, hertz):
    index = int(np.argmin(np.abs(np.log(frequency / hertz))))
    if abs(math.log(frequency[index] / hertz)) > 0.01:
        raise BlockError(f"no AC point at {hertz:g} Hz")
    return values[index]


def pair_poles(frequency, transfer, top=5e7):
    """The tail's and the mirror's poles, fitted by least squares to the first stage's transfer from 1 MHz to top.

    The transfer is g (m(f) + 1) t(f) / 2, the mirrored half passing the mirror's pole m(f) and both
    halves the tail's pole t(f). Returns (tail pole, mirror pole).
    """
    band = (frequency >= 1e6) & (frequency <= top)
    if band.sum() < 8:
        raise BlockError("too few AC points to fit the pair's poles")
    low = transfer[0].real
    s = 1j * frequency[band]

    def error(logs):
        tail, mirror = np.exp(logs)
        misfit = (low * (1 / (1 + s / mirror) + 1) / 2 / (1 + s / tail) - transfer[band]) / low
        return np.concatenate([misfit.real, misfit.imag])

    found = least_squares(error, [math.log(1e8), math.log(2e7)], bounds=([math.log(1e5)] * 2, [math.log(1e10)] * 2))
    if not found.success:
        raise BlockError(f"the pair's poles did not fit: {found.message}")
    return tuple(float(math.exp(value)) for value in found.x)


def tail_path(frequency, tail_pole, mirror_pole):
    """How a change of the tail current reaches a held o1: (m(f) - 1) t(f) / 2, per ampere."""
    return (1 / (1 + 1j * frequency / mirror_pole) - 1) / (1 + 1j * frequency / tail_pole) / 2


def tail_capacitance(frequency, common, tail_pole, mirror_pole, low=1e5, top=3e7):
    """The tail's capacitance, from the current into a held o1 when both inputs move together.

    A common-mode swing moves the tail, whose capacitance and M5's output conductance change the
    pair's current by dI = -(g + j w C) v. Half of it reaches o1 through M2 at once and half
    through the mirror, so o1 draws a + dI (m(f) - 1) t(f) / 2, where a is the pair's own
    imbalance. a, g and C are fitted by linear least squares from low to top.
    """
    band = (frequency >= low) & (frequency <= top)
    if band.sum() < 6:
        raise BlockError("too few AC points to fit the tail's capacitance")
    omega = 2 * math.pi * frequency[band]
    shape = tail_path(frequency[band], tail_pole, mirror_pole)
    columns = np.array([np.ones(band.sum()), -shape, -1j * omega * shape]).T
    rows = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([common[band].real, common[band].imag])
    (imbalance, conductance, capacity), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if not capacity > 0:
        raise BlockError(f"the tail's capacitance fitted as {capacity:.3g} F")
    return float(capacity)


def tail_share(frequency, bias_drive, tail_pole, mirror_pole, current, low=1e5, top=3e7):
    """Relative change of the tail current for 1 V on vbp, from the current into a held o1 when vbp moves.

    A change dI of the tail current splits evenly between the pair, so o1 draws
    a + dI (m(f) - 1) t(f) / 2, where a is its current at low frequency. dI is fitted by least
    squares from low to top. M7b carries its current through the fast-mode switch, so M7's own
    share of the bias is smaller than the tail's.
    """
    band = (frequency >= low) & (frequency <= top)
    if band.sum() < 6:
        raise BlockError("too few AC points to fit the tail's share of the bias")
    shape = tail_path(frequency[band], tail_pole, mirror_pole)
    excess = bias_drive[band] - conductance(frequency, bias_drive)
    change = float(np.real(np.vdot(shape, excess)) / np.real(np.vdot(shape, shape)))
    if not change < 0:
        raise BlockError(f"the tail current rose by {change * 1e6:.3g} uA for 1 V on vbp")
    return change / current


def ota_capacitance(frequency, ota, hertz=MID_HZ):
    """The OTA's capacitance matrix over NODES, without the entries that carry a stage's transfer.

    vbp's entries into inp and inn stay. vbp moves the tail current, so the tail moves under the
    pair's gates, and their capacitance draws the current.
    """
    inp, inn, o1, out, vbp = range(len(NODES))
    matrix = np.imag(at_frequency(frequency, ota, hertz)) / (2 * math.pi * hertz)
    for drawn, driven in ((o1, inp), (o1, inn), (out, inp), (out, inn), (o1, vbp)):
        matrix[drawn, driven] = 0.0
    return matrix


def capacitance(frequency, admittance, hertz=MID_HZ):
    return float(np.imag(at_frequency(frequency, admittance, hertz))) / (2 * math.pi * hertz)


def conductance(frequency, admittance, hertz=LOW_HZ):
    return float(np.real(at_frequency(frequency, admittance, hertz)))


def characterise(setting, quiet, level):
    """Run every block at this corner in one mode about the rest at an input level, and fit the model's parameters."""
    from botbuf.model import Curve, Parameters, Surface, mirror_conductance, tail_current

    point, transfer = closed_loop(setting, quiet, level)
    frequency, ota, first, second = amplifier(setting, quiet, point)
    bias_hz, bias_y = bias(setting, point)
    bank_hz, bank_y = bank(setting, quiet, point)
    divider_hz, divider_y = divider(setting, quiet, point)
    load_hz, load_y = load(setting, point)
    inp, inn, o1, out, vbp = range(len(NODES))

    # Pair, tail and mirror
    stage = -ota[:, o1, inn]
    first_stage = Curve(first["vid"], first["sink"])
    tail_pole, mirror_pole = pair_poles(frequency, stage)
    tail = tail_capacitance(frequency, ota[:, o1, inp] + ota[:, o1, inn], tail_pole, mirror_pole)
    share = tail_share(frequency, ota[:, o1, vbp], tail_pole, mirror_pole, tail_current(first_stage))
    mirror = Curve(first["mirror_v"], (tail_current(first_stage) + first["sink"]) / 2)
    vid = point["inp_v"] - point["inn_v"]

    series = -1 / at_frequency(bank_hz, bank_y[:, 1, 0], 1e7)
    rf = -1 / conductance(divider_hz, divider_y[:, 1, 0])
    cf = -capacitance(divider_hz, divider_y[:, 1, 0])
    rg = 1 / (conductance(divider_hz, divider_y[:, 1, 1]) - 1 / rf)
    voltages, currents = second

    parameters = Parameters(
        rest=tuple(point[f"{node}_v"] for node in NODES),
        first_stage=first_stage,
        tail_pole_hz=tail_pole,
        tail_capacitance=tail,
        mirror=mirror,
        mirror_capacitance=mirror_conductance(first_stage, mirror, vid) / (2 * math.pi * mirror_pole),
        second_stage=Surface(voltages, np.array(OUT_SWEEP), currents),
        g1=conductance(frequency, ota[:, o1, o1]),
        bias_gm_o1=conductance(frequency, ota[:, o1, vbp]),
        bias_gm_out=conductance(frequency, ota[:, out, vbp]),
        tail_share=share,
        capacitance=ota_capacitance(frequency, ota),
        rz=float(np.real(series)),
        cc=-1 / (2 * math.pi * 1e7 * float(np.imag(series))),
        c_bank_o1=capacitance(bank_hz, bank_y[:, 0, 0] + bank_y[:, 1, 0]),
        c_bank_out=capacitance(bank_hz, bank_y[:, 1, 1] + bank_y[:, 0, 1]),
        rf=rf, rg=rg, cf=cf,
        c_divider_out=capacitance(divider_hz, divider_y[:, 0, 0]) - cf,
        c_divider_inn=capacitance(divider_hz, divider_y[:, 1, 1]) - cf,
        g_bias=conductance(bias_hz, bias_y[:, 0, 0]),
        c_bias=capacitance(bias_hz, bias_y[:, 0, 0]),
        cl=capacitance(load_hz, load_y[:, 0, 0]),
        source_ohms=SOURCE_OHMS,
    )
    small_signal = float(np.real(stage[0]))
    if abs(parameters.gm1 / small_signal - 1) > 0.05:
        raise BlockError(f"the first stage's DC sweep gives gm {parameters.gm1 * 1e3:.4f} mS, the AC run {small_signal * 1e3:.4f} mS")
    return parameters, transfer


# Noise groups
def devices(netlist, cell):
    """Each device of a subcircuit in a netlist, as {instance name: (nets, model)}."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise BlockError(f"{netlist} holds no subcircuit {cell}")
    result = {}
    for line in found[1].splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "x":
            nets = [field for field in fields[1:] if "=" not in field]
            result[fields[0].lower()] = (nets[:-1], nets[-1])
    return result


def noise_group(name, ota):
    """The group that a device's noise vector belongs to: pair, mirror, divider or other."""
    path = re.match(r"onoise[._](?:m\.|r\.)?(.*)", name)[1].split(".")
    if path[0] == "xfb":
        return "divider"
    if path[0] == "xota" and len(path) > 1:
        if path[1] not in ota:
            raise BlockError(f"noise vector {name} names no device of the OTA")
        nets, _ = ota[path[1]]
        if nets[1] in ("inp", "inn"):
            return "pair"
        if nets[1] == "d1":
            return "mirror"
    return "other"


def noise_groups(setting, total, parts, at=NOISE_HZ[1]):
    """White and 1/f parts of each group's input-referred noise, from each device's share at the output at one frequency.

    A device's vector without a suffix is its whole noise, and its 1overf vectors its flicker part.
    The whole noise of every device must add up to the buffer's output noise within 2%.
    """
    from botbuf.model import NoiseGroup

    index = int(np.argmin(np.abs(total["frequency"] - at)))
    gain = total["onoise_spectrum"] / total["inoise_spectrum"]
    ota = devices(setting.netlist, "botbuf_ota")
    whole = {name: values for name, values in parts.items() if re.search(r"(\.m[^.]+|\.rbody|\.rhead)$", name)}
    flicker = {name: values for name, values in parts.items() if name.endswith("1overf")}
    if not whole:
        raise BlockError("the noise run named no device")
    summed = sum(values ** 2 for values in whole.values())
    if np.any(np.abs(summed / total["onoise_spectrum"] ** 2 - 1) > 0.02):
        raise BlockError("the devices' noise does not add up to the buffer's output noise")

    groups = {}
    for name, values in whole.items():
        group = noise_group(name, ota)
        own = [part for part in flicker if part.startswith(name)]
        slow = sum(flicker[part][index] ** 2 for part in own)
        white, coefficient = groups.get(group, (0.0, 0.0))
        groups[group] = (white + (values[index] ** 2 - slow) / gain[index] ** 2, coefficient + slow * total["frequency"][index] / gain[index] ** 2)
    return {group: NoiseGroup(white, coefficient) for group, (white, coefficient) in sorted(groups.items())}
