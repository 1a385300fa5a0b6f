"""Input noise of the buffer by part, and its output noise over the band."""

import math
import re
import sys
from pathlib import Path

from botbuf import wave

SPOT_HZ = 1e5
LOW_HZ, HIGH_HZ = 1e3, 1e9
GRID_TOLERANCE = 1e-6
SUM_TOLERANCE = 0.02
SILENT_DIVIDER_NV = 5.0
PARTS = ("mirror", "pair", "divider", "trim")
OTA, DIVIDER, TRIM, AMPLIFIER = "botbuf_ota", "botbuf_fb", "botbuf_trim", "botbuf_amp"
BLOCK_NET = re.compile(r"(x[a-z]+)_\w")
UNNAMED_NET = re.compile(r"net_\d")


def read_spectrum(path):
    """The swept table: frequency, input-referred and output density, from 1 kHz to 1 GHz with 100 kHz on its grid."""
    table = wave.read(path, ["input", "output"], scale="frequency")
    frequency = table["frequency"]
    for hertz, found in ((LOW_HZ, frequency[0]), (HIGH_HZ, frequency[-1])):
        if abs(found / hertz - 1) > GRID_TOLERANCE:
            raise wave.WaveError(f"{path} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    if not any(abs(hertz / SPOT_HZ - 1) <= GRID_TOLERANCE for hertz in frequency):
        raise wave.WaveError(f"{path} has no point at {SPOT_HZ:g} Hz")
    if any(value <= 0 for value in table["input"] + table["output"]):
        raise wave.WaveError(f"{path} holds a density that is not positive")
    return table


def integrated(frequency, density):
    """Root of the integral of density squared over the table's band.

    The power is taken as a power law of frequency between points, as SPICE integrates noise, so a
    density that falls as 1/f between two points is integrated exactly.
    """
    total = 0.0
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        start, end = density[index] ** 2, density[index + 1] ** 2
        ratio = math.log(high / low)
        exponent = math.log(end / start) / ratio + 1
        if abs(exponent) < 1e-9:
            total += start * low * ratio
        else:
            total += start * low * ((high / low) ** exponent - 1) / exponent
    return math.sqrt(total)


def read_raw(path):
    """The one point of an ASCII raw file, as {vector name: value}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise wave.WaveError(f"cannot read {path}: {error.strerror}") from None
    try:
        start = lines.index("Variables:") + 1
        header = dict(line.split(":", 1) for line in lines[:start] if ":" in line)
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        fields = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = [float(field) for field in fields]
    except (KeyError, ValueError, IndexError):
        raise wave.WaveError(f"{path} is not an ASCII raw file") from None
    if points != 1 or len(values) != count + 1:
        raise wave.WaveError(f"{path} holds {points} points of {count} vectors, not one complete point")
    if not all(map(math.isfinite, values)):
        raise wave.WaveError(f"{path} holds a value that is not finite")
    return dict(zip(names, values[1:]))


class Netlist:
    """The subcircuits and top-level instances of the decks that a run used."""

    def __init__(self, paths):
        self.cells, self.top, self.flat = {}, {}, {}
        for path in paths:
            try:
                text = Path(path).read_text()
            except OSError as error:
                raise wave.WaveError(f"cannot read {path}: {error.strerror}") from None
            self.read(text)
        if not self.top:
            raise wave.WaveError("the run's netlist holds no top-level instance")

    def read(self, text):
        # Join continuation lines and drop comments
        lines = []
        for line in text.lower().splitlines():
            line = re.split(r"\s[$;]", line)[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)

        cell, control = None, False
        for line in lines:
            fields = line.split()
            if fields[0] in (".control", ".endc"):
                control = fields[0] == ".control"
            elif control:
                continue
            elif fields[0] == ".subckt":
                cell = fields[1]
                self.cells[cell] = {}
            elif fields[0] == ".ends":
                cell = None
            elif fields[0][0] == "x":
                nets = [field for field in fields[1:] if "=" not in field]
                instances = self.top if cell is None else self.cells[cell]
                instances[fields[0]] = (nets[:-1], nets[-1])

    def blocks(self, cell):
        """flat_blocks of one subcircuit, worked out once."""
        if cell not in self.flat:
            self.flat[cell] = flat_blocks(self.cells[cell])
        return self.flat[cell]

    def device(self, path):
        """The device that a hierarchical name reaches: (cells from the top, instance, nets, model).

        The walk stops at the first instance whose subcircuit the netlist does not hold, such as a
        transistor or resistor of the kit, and that instance is the device.
        """
        cells, instances = [], self.top
        for name in path:
            if name not in instances:
                return cells, name, [], None
            nets, model = instances[name]
            if model not in self.cells:
                return cells, name, nets, model
            cells.append(model)
            instances = self.cells[model]
        return cells, path[-1], [], None


def device_path(name):
    """The hierarchical instance path of a noise vector, as in onoise.m.xdut.xamp.xota.x17.msky130_fd_pr__pfet_01v8."""
    path = name[len("onoise") + 1:]
    if re.match(r"[a-z]\.", path):
        path = path[2:]
    return path.split(".")


def flat_blocks(instances):
    """The block that each device of a flat extraction came from, such as xtrim, by the names of its nets.

    The extraction names a block's inner nets after their schematic path (xtrim_pg). A device that
    touches only ports and nets that the extraction left unnamed takes the block of the devices that
    share an unnamed net with it. A device that touches only ports belongs to no block.
    """
    block, net_block = {}, {}
    changed = True
    while changed:
        changed = False
        for name, (nets, _) in instances.items():
            if name in block:
                continue
            found = {match[1] for net in nets if (match := BLOCK_NET.match(net))}
            found |= {net_block[net] for net in nets if net in net_block}
            if len(found) != 1:
                continue
            block[name] = found.pop()
            for net in nets:
                if UNNAMED_NET.match(net):
                    net_block.setdefault(net, block[name])
            changed = True
    return block


def part(netlist, name):
    """The part that a device's noise vector belongs to: mirror, pair, divider, trim or other.

    The OTA's transistors are known by their nets, because extraction renumbers them and splits
    them into fingers. Extraction may list a finger's source first, so the pair's tail is looked for
    on either diffusion terminal. In the amplifier's flat extraction the OTA's inner nets carry the
    prefix xota_, and the trim DAC's devices are found by flat_blocks.
    """
    cells, instance, nets, model = netlist.device(device_path(name))
    if TRIM in cells:
        return "trim"
    if DIVIDER in cells:
        return "divider"
    prefix = None
    if cells and cells[-1] == OTA:
        prefix = ""
    elif cells and cells[-1] == AMPLIFIER and model:
        block = netlist.blocks(AMPLIFIER).get(instance)
        if block == "xtrim":
            return "trim"
        if block == "xota":
            prefix = "xota_"
    if prefix is not None and model and len(nets) == 4:
        drain, gate, source, _ = nets
        if "nfet" in model and gate == prefix + "d1":
            return "mirror"
        if "pfet" in model and gate in ("inp", "inn") and prefix + "tail" in (drain, source):
            return "pair"
    return "other"


def whole_noise(contributions):
    """The vectors that hold a device's whole noise, leaving out its components.

    A component is named after its device's vector with a suffix, as in NAME.1overf, NAME.id or
    NAME_thermal.
    """
    names = {name for name in contributions if name.startswith("onoise") and name != "onoise_spectrum"}
    whole = {}
    for name in names:
        cuts = [match.start() for match in re.finditer(r"[._]", name)]
        if not any(name[:cut] in names for cut in cuts):
            whole[name] = contributions[name]
    return whole


def breakdown(contributions, netlist):
    """Output noise power of each part at 100 kHz, and other as the rest of the total."""
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in contributions:
            raise wave.WaveError(f"the device noise holds no {needed}")
    if abs(contributions["frequency"] / SPOT_HZ - 1) > GRID_TOLERANCE:
        raise wave.WaveError(f"the device noise is taken at {contributions['frequency']:g} Hz, not {SPOT_HZ:g} Hz")
    total = contributions["onoise_spectrum"] ** 2
    whole = whole_noise(contributions)
    if not whole:
        raise wave.WaveError("the device noise names no device")
    summed = sum(value ** 2 for value in whole.values())
    if abs(summed / total - 1) > SUM_TOLERANCE:
        raise wave.WaveError(f"the devices' noise adds up to {summed / total:.3f} of the output noise power")

    power = dict.fromkeys(PARTS, 0.0)
    found = dict.fromkeys(PARTS, 0)
    for name, value in whole.items():
        group = part(netlist, name)
        if group in power:
            power[group] += value ** 2
            found[group] += 1
    for group in PARTS:
        if not found[group] or power[group] <= 0:
            raise wave.WaveError(f"no device of the {group} adds noise")
        print(f"noise: {group}, {found[group]} noise sources")
    power["other"] = max(total - sum(power.values()), 0.0)
    return power


def figures(path):
    """en_nv and each part's share at 100 kHz in nV/rtHz, and out_uv over 1 kHz to 1 GHz in uV rms.

    path is the swept table. The device noise at 100 kHz and the run's netlist (run.sp, cells.spice)
    lie beside it.
    """
    folder = Path(path).parent
    table = read_spectrum(path)
    contributions = read_raw(folder / "noise_parts.raw")
    netlist = Netlist([folder / "cells.spice", folder / "run.sp"])
    power = breakdown(contributions, netlist)

    gain = contributions["onoise_spectrum"] / contributions["inoise_spectrum"]
    shares = {f"{group}_nv": 1e9 * math.sqrt(value) / gain for group, value in power.items()}
    if shares["divider_nv"] < SILENT_DIVIDER_NV:
        raise wave.WaveError(f"the divider makes only {shares['divider_nv']:.3g} nV/rtHz, so the poly resistors are silent")
    return {"en_nv": 1e9 * contributions["inoise_spectrum"], **shares,
            "out_uv": 1e6 * integrated(table["frequency"], table["output"])}


def main():
    return wave.post("noise", figures)


if __name__ == "__main__":
    sys.exit(main())
