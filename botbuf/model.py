"""Botbuf behavioural model."""

import math
from dataclasses import dataclass, field, fields, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import fsolve

from botbuf import wave

NODES = ("inp", "inn", "o1", "out", "vbp")
INP, INN, O1, OUT, VBP = range(len(NODES))
BAND = 1e-3
EDGE = 1e-9
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """Parameters or a run that the model cannot use."""


def finite_array(values, dimensions, what):
    array = np.asarray(values, float)
    if array.ndim != dimensions or not np.all(np.isfinite(array)):
        raise ModelError(f"{what} must be a finite {dimensions}-dimensional array")
    return array


@dataclass(frozen=True)
class Curve:
    """The current that a stage sinks at its output against one input voltage."""

    volts: np.ndarray
    amps: np.ndarray

    def __post_init__(self):
        volts, amps = finite_array(self.volts, 1, "a curve's voltages"), finite_array(self.amps, 1, "a curve's currents")
        if volts.shape != amps.shape or len(volts) < 2 or np.any(np.diff(volts) <= 0):
            raise ModelError("a curve needs two or more rising voltages, with a current each")
        object.__setattr__(self, "volts", volts)
        object.__setattr__(self, "amps", amps)

    def __call__(self, volts):
        return float(np.interp(volts, self.volts, self.amps))

    def slope(self, volts, step=2.5e-3):
        return (self(volts + step) - self(volts - step)) / (2 * step)

    def voltage(self, amps):
        """The voltage at which the curve carries a current, for a curve whose current rises."""
        return float(np.interp(amps, self.amps, self.volts))

    @classmethod
    def clipped(cls, gm, sink, source):
        """A linear transconductor that saturates at +sink and -source: the textbook slewing stage."""
        reach = 10 * max(sink, source) / gm
        return cls(np.array([-reach, -source / gm, sink / gm, reach]), np.array([-source, -source, sink, sink]))


@dataclass(frozen=True)
class Surface:
    """The current that a stage sinks at its output against its input (first axis) and its output voltage."""

    inputs: np.ndarray
    outputs: np.ndarray
    amps: np.ndarray

    def __post_init__(self):
        inputs, outputs = finite_array(self.inputs, 1, "a surface's inputs"), finite_array(self.outputs, 1, "a surface's outputs")
        amps = finite_array(self.amps, 2, "a surface's currents")
        if amps.shape != (len(inputs), len(outputs)) or min(amps.shape) < 2:
            raise ModelError("a surface needs a current for every pair of input and output voltages, two or more of each")
        if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
            raise ModelError("a surface's voltages must rise")
        object.__setattr__(self, "inputs", inputs)
        object.__setattr__(self, "outputs", outputs)
        object.__setattr__(self, "amps", amps)
        object.__setattr__(self, "_table", RegularGridInterpolator((inputs, outputs), amps))

    def __call__(self, volts, output):
        point = (min(max(volts, self.inputs[0]), self.inputs[-1]), min(max(output, self.outputs[0]), self.outputs[-1]))
        return float(self._table(point))

    def slope(self, volts, output, step=2.5e-3):
        return (self(volts + step, output) - self(volts - step, output)) / (2 * step)

    def conductance(self, volts, output, step=2.5e-2):
        return (self(volts, output + step) - self(volts, output - step)) / (2 * step)

    @classmethod
    def linear(cls, gm, g, v0, out0, sink0=0.0, source=None, reach=5.0):
        """A stage of transconductance gm and output conductance g about (v0, out0), its pull-up limited to source."""
        inputs = np.linspace(v0 - reach, v0 + reach, 401)
        outputs = np.array([out0 - reach, out0 + reach])
        amps = sink0 + gm * (inputs[:, None] - v0) + g * (outputs[None, :] - out0)
        if source is not None:
            amps = np.maximum(amps, -source)
        return cls(inputs, outputs, amps)


@dataclass(frozen=True)
class NoiseGroup:
    """Input-referred noise of a group of devices: S(f) = white + flicker / f, in V2/Hz."""

    white: float
    flicker: float

    def density(self, frequency):
        return self.white + self.flicker / frequency


@dataclass(frozen=True)
class Parameters:
    """Element values of one mode at one corner, taken about one operating point.

    The pair splits the tail current as first_stage(vid) says, and both halves pass through the
    tail's pole. The tail's node follows the gates of the pair, weighted by their currents, and
    its capacitance tail_capacitance takes its charge from the tail current while it moves. M1's
    current charges the mirror's diode node d1, whose capacitance is
    mirror_capacitance and whose current mirror(v(d1)) M4 copies. The first stage sinks M4's
    current less M2's from o1. The second stage sinks second_stage(v(o1), v(out)) from out. The
    bias line vbp moves M7's current, and the tail current by tail_share of itself for each volt.
    capacitance is the OTA's own matrix over NODES, with the wiring between blocks.
    """

    rest: tuple
    first_stage: Curve
    tail_pole_hz: float
    tail_capacitance: float
    mirror: Curve
    mirror_capacitance: float
    second_stage: Surface
    g1: float
    bias_gm_o1: float
    bias_gm_out: float
    tail_share: float
    capacitance: np.ndarray
    rz: float
    cc: float
    c_bank_o1: float
    c_bank_out: float
    rf: float
    rg: float
    cf: float
    c_divider_out: float
    c_divider_inn: float
    g_bias: float
    c_bias: float
    cl: float
    source_ohms: float = 1e3
    noise: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.rest) != len(NODES) or not all(math.isfinite(value) for value in self.rest):
            raise ModelError(f"rest must hold a finite voltage for each of {', '.join(NODES)}")
        for name in ["tail_pole_hz", "mirror_capacitance", "g1", "rz", "cc", "rf", "rg", "cf", "g_bias", "c_bias", "cl", "source_ohms"]:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"parameter {name} = {value!r} must be a positive number")
        for name in ["tail_capacitance", "bias_gm_o1", "bias_gm_out", "tail_share", "c_bank_o1", "c_bank_out", "c_divider_out", "c_divider_inn"]:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"parameter {name} = {value!r} must be a finite number")
        matrix = finite_array(self.capacitance, 2, "the capacitance matrix")
        if matrix.shape != (len(NODES), len(NODES)) or np.any(np.diag(matrix) <= 0):
            raise ModelError(f"the capacitance matrix must be {len(NODES)} by {len(NODES)} with a positive diagonal")
        object.__setattr__(self, "capacitance", matrix)
        if not self.first_stage_sink > 0 or not self.first_stage_source > 0 or not self.pull_up > 0:
            raise ModelError("each stage must both sink and source current")

    # Small-signal figures
    @property
    def vid(self):
        return self.rest[INP] - self.rest[INN]

    @property
    def gm1(self):
        return self.first_stage.slope(self.vid)

    @property
    def g2(self):
        return self.second_stage.conductance(self.rest[O1], self.rest[OUT])

    @property
    def gm2(self):
        return self.second_stage.slope(self.rest[O1], self.rest[OUT])

    @property
    def first_stage_sink(self):
        """Slew current of the first stage pulling o1 down."""
        return float(self.first_stage.amps.max())

    @property
    def first_stage_source(self):
        """Slew current of the first stage pulling o1 up."""
        return float(-self.first_stage.amps.min())

    @property
    def pull_up(self):
        """Slew current of the second stage's load (M7) with M6 off."""
        return -self.second_stage(self.second_stage.inputs[0], self.rest[OUT])

    @property
    def mirror_pole_hz(self):
        return mirror_conductance(self.first_stage, self.mirror, self.vid) / (2 * math.pi * self.mirror_capacitance)

    @property
    def tail_current(self):
        return tail_current(self.first_stage)

    @property
    def dc_gain(self):
        return (self.gm1 / self.g1) * (self.gm2 / (self.g2 + 1 / (self.rf + self.rg)))


# Pair and mirror at rest
def tail_current(first_stage):
    """The tail current at rest, which the pair sends wholly to one side at full input."""
    return float(first_stage.amps.max() - first_stage.amps.min()) / 2


def mirror_conductance(first_stage, mirror, vid):
    """The mirror's conductance at its rest, where it carries M1's share of the tail."""
    return mirror.slope(mirror.voltage((tail_current(first_stage) + first_stage(vid)) / 2))


# Nodal equations
def node_capacitance(parameters):
    """Capacitance matrix over NODES with the bank, divider, load and bias added to the OTA's own."""
    p = parameters
    matrix = p.capacitance.copy()
    matrix[INN, INN] += p.c_divider_inn + p.cf
    matrix[OUT, OUT] += p.c_bank_out + p.cl + p.c_divider_out + p.cf
    matrix[INN, OUT] -= p.cf
    matrix[OUT, INN] -= p.cf
    matrix[O1, O1] += p.c_bank_o1
    matrix[VBP, VBP] += p.c_bias
    return matrix


class Circuit:
    """The buffer's nodal equations.

    The state is the voltage of each node in NODES, the voltage on Cc, the currents of M1 and M2
    after the tail's pole, and v(d1).
    """

    def __init__(self, parameters):
        self.p = parameters
        self.inverse = np.linalg.inv(node_capacitance(parameters))
        self.tail_rate = 2 * math.pi * parameters.tail_pole_hz

    def pair(self, inp, inn, vbp, rising_inp=0.0, rising_inn=0.0):
        """Currents of M1 and M2 as the pair splits the tail, which vbp scales and the tail's own charge takes from.

        The tail follows each gate in proportion to that side's current, so it moves at the
        current-weighted slope of the gates, and its capacitance draws that much from the tail.
        """
        scale = 1 + self.p.tail_share * (vbp - self.p.rest[VBP])
        split = self.p.first_stage(inp - inn)
        one, two = scale * (self.p.tail_current + split) / 2, scale * (self.p.tail_current - split) / 2
        total = one + two
        charge = self.p.tail_capacitance * (one * rising_inn + two * rising_inp) / total
        return one - charge * one / total, two - charge * two / total

    def currents(self, source, state):
        """Currents into the nodes, and the current through Cc."""
        p = self.p
        inp, inn, o1, out, vbp, held, m1, m2, d1 = state
        m4 = p.mirror(d1)
        bias = vbp - p.rest[VBP]
        compensation = (o1 - out - held) / p.rz
        feedback = (out - inn) / p.rf
        into = np.array([
            (source - inp) / p.source_ohms,
            feedback - inn / p.rg,
            -(m4 - m2 + p.g1 * (o1 - p.rest[O1]) + p.bias_gm_o1 * bias + compensation),
            -(p.second_stage(o1, out) + p.bias_gm_out * bias) + compensation - feedback,
            -p.g_bias * bias,
        ])
        return into, compensation

    def derivatives(self, source, state):
        into, compensation = self.currents(source, state)
        rising = self.inverse @ into
        inp, inn, vbp, m1, m2, d1 = state[INP], state[INN], state[VBP], state[6], state[7], state[8]
        one, two = self.pair(inp, inn, vbp, rising[INP], rising[INN])
        return np.concatenate([rising, [compensation / self.p.cc],
                               [self.tail_rate * (one - m1), self.tail_rate * (two - m2), (m1 - self.p.mirror(d1)) / self.p.mirror_capacitance]])

    def state(self, level, inn, o1, out):
        vbp = self.p.rest[VBP]
        one, two = self.pair(level, inn, vbp)
        d1 = self.p.mirror.voltage(one)
        return np.array([level, inn, o1, out, vbp, o1 - out, one, two, d1])

    def rest(self, level):
        """The DC state with the source at a level."""

        def balance(unknowns):
            return self.currents(level, self.state(level, *unknowns))[0][1:4]

        shift = level - self.p.rest[INP]
        guess = [self.p.rest[INN] + shift, self.p.rest[O1], self.p.rest[OUT] + 2 * shift]
        # fsolve may stop short of its own tolerance on the tables' corners, so judge it by the
        # currents that are left: 1 pA is far below any stage's current.
        solution, _, _, message = fsolve(balance, guess, full_output=True, xtol=1e-13)
        if np.max(np.abs(balance(solution))) > 1e-12:
            raise ModelError(f"no DC solution at {level} V: {message}")
        return self.state(level, *solution)


def first_stage_transfer(parameters, frequency):
    """Small-signal current that the first stage sinks at o1 for 1 V of vid."""
    s = 2j * math.pi * np.asarray(frequency, float)
    tail = 1 / (1 + s / (2 * math.pi * parameters.tail_pole_hz))
    mirror = 1 / (1 + s / (2 * math.pi * parameters.mirror_pole_hz))
    return parameters.gm1 * tail * (1 + mirror) / 2


# Linear loop
def loop_gain(parameters, frequency):
    """Loop gain T(f), broken at the gate of the pair's inn transistor, that gate's capacitance kept on the divider."""
    p = parameters
    capacitance = node_capacitance(p)
    frequency = np.atleast_1d(np.asarray(frequency, float))
    result = np.empty(frequency.shape, complex)
    for index, hertz in enumerate(frequency):
        s = 2j * math.pi * hertz
        y_cc = 1 / (p.rz + 1 / (s * p.cc))
        first = complex(first_stage_transfer(p, hertz))
        matrix = s * capacitance
        matrix[INP, INP] += 1 / p.source_ohms
        matrix[INN, INN] += 1 / p.rf + 1 / p.rg
        matrix[INN, OUT] -= 1 / p.rf
        matrix[OUT, INN] -= 1 / p.rf
        matrix[OUT, OUT] += 1 / p.rf + p.g2 + y_cc
        matrix[O1, O1] += p.g1 + y_cc
        matrix[O1, OUT] -= y_cc
        matrix[OUT, O1] += p.gm2 - y_cc
        matrix[O1, VBP] += p.bias_gm_o1
        matrix[OUT, VBP] += p.bias_gm_out
        matrix[VBP, VBP] += p.g_bias
        matrix[O1, INP] += first
        # The test source drives the pair's inn gate, so the first stage sees -1 V from it
        drive = np.zeros(len(NODES), complex)
        drive[O1] = first
        result[index] = -np.linalg.solve(matrix, drive)[INN]
    return result


def crossover(parameters, low=1e3, high=1e9, points=1200):
    """Unity-gain frequency and phase margin of the loop, as (Hz, degrees)."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    gain = loop_gain(parameters, frequency)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if magnitude[0] < 0 or not len(below):
        raise ModelError("the loop gain never falls through 0 dB")
    index = below[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    hertz = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return hertz, float(margin)


# Large-signal transient
def step(parameters, start, end, delay=50e-9, duration=1.5e-6, sample=0.1e-9):
    """Output of a source step from start to end volts with a 1 ns edge at delay, as (time, out)."""
    circuit = Circuit(parameters)

    def source(time):
        return start + (end - start) * min(max((time - delay) / EDGE, 0.0), 1.0)

    times = np.arange(0, duration, sample)
    solved = solve_ivp(lambda time, state: circuit.derivatives(source(time), state), (0, times[-1]), circuit.rest(start),
                       method="LSODA", t_eval=times, rtol=1e-8, atol=1e-11, max_step=0.5e-9)
    if not solved.success:
        raise ModelError(f"the transient failed: {solved.message}")
    return solved.t, solved.y[OUT]


def settling_time(time, output, start):
    """Time from start to the last exit from 0.1% of the final value, which is the value at the end.

    The output must stay in the band for the last tenth of the run, or it has not settled.
    """
    final = float(output[-1])
    exit_time = wave.last_exit(list(time), list(output), final, BAND * abs(final), start)
    if exit_time > time[-1] - 0.1 * (time[-1] - start):
        raise ModelError("the output had not settled by the last tenth of the run")
    return exit_time - start


def settling_ns(rise, fall, low, high):
    """0.1% settling time in ns of a step from low to high with the rise parameters, and back with the fall ones."""
    delay = 50e-9
    result = {}
    for kind, parameters, (start, end) in (("rise", rise, (low, high)), ("fall", fall, (high, low))):
        time, output = step(parameters, start, end, delay)
        result[kind] = settling_time(time, output, delay + EDGE / 2) * 1e9
    return result


# DC accuracy
def transfer(parameters, levels):
    """The output at rest for each input level."""
    circuit = Circuit(parameters)
    return np.array([circuit.rest(level)[OUT] for level in levels])


def gain_and_offset(levels, outputs, ideal=2.0):
    """Gain error in % from the end points, and input-referred offset in mV at the middle level.

    The buffer is taken as out = gain * (in + offset).
    """
    levels, outputs = np.asarray(levels, float), np.asarray(outputs, float)
    if len(levels) < 3 or len(levels) != len(outputs) or not np.all(np.isfinite(outputs)):
        raise ModelError("gain and offset need three or more levels, with a finite output each")
    gain = (outputs[-1] - outputs[0]) / (levels[-1] - levels[0])
    middle = len(levels) // 2
    offset = outputs[middle] / gain - levels[middle]
    return 100 * (gain / ideal - 1), 1e3 * offset


# Noise
def noise_density(groups, frequency):
    """Input-referred noise density in V/rtHz, the sum of every group's white and 1/f parts."""
    if not groups:
        raise ModelError("there are no noise groups")
    return math.sqrt(sum(group.density(frequency) for group in groups.values()))


def with_load(parameters, cl):
    return replace(parameters, cl=cl)


# Parameters on file
def to_json(parameters):
    """The parameters as plain JSON values."""
    result = {}
    for item in fields(parameters):
        value = getattr(parameters, item.name)
        if isinstance(value, Curve):
            value = {"curve": [value.volts.tolist(), value.amps.tolist()]}
        elif isinstance(value, Surface):
            value = {"surface": [value.inputs.tolist(), value.outputs.tolist(), value.amps.tolist()]}
        elif isinstance(value, np.ndarray):
            value = {"matrix": value.tolist()}
        elif item.name == "noise":
            value = {name: [group.white, group.flicker] for name, group in value.items()}
        elif isinstance(value, tuple):
            value = list(value)
        result[item.name] = value
    return result


def from_json(data):
    """Parameters from what to_json wrote."""
    try:
        values = {}
        for item in fields(Parameters):
            value = data[item.name]
            if isinstance(value, dict) and "curve" in value:
                value = Curve(*map(np.array, value["curve"]))
            elif isinstance(value, dict) and "surface" in value:
                value = Surface(*map(np.array, value["surface"]))
            elif isinstance(value, dict) and "matrix" in value:
                value = np.array(value["matrix"])
            elif item.name == "noise":
                value = {name: NoiseGroup(*pair) for name, pair in value.items()}
            elif item.name == "rest":
                value = tuple(value)
            values[item.name] = value
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the parameters on file are incomplete or garbled: {error}") from None
    return Parameters(**values)
