"""Behavioural model of the channel: two biquads on conveyors with their tracking errors and parasitics, and input noise."""

import dataclasses

import numpy as np

from ikabb import measure

RANGES = ("narrow", "wide")
CODES = range(4)
CORNER_HZ = {"narrow": 700e3, "wide": 2.8e6}
BOLTZMANN = 1.380649e-23

# stage 1 adds 1, 1, 2 and 4 slices of the gain array for codes 0 to 3
SLICES_ON = {0: 1, 1: 2, 2: 4, 3: 8}
X1_UNITS = 4
Z2_RATIO = 4

# 0.01 dB Chebyshev pole pairs, normalised to the -3 dB corner: (frequency, Q)
CHEBYSHEV_LOW_Q = (0.7770, 0.5745)
CHEBYSHEV_HIGH_Q = (0.9656, 1.724)


class ModelError(measure.MeasureError):
    pass


@dataclasses.dataclass
class Conveyor:
    """A CCII as its blocks show it: x follows y through rx + s lx, and z copies x's current by alpha.

    alpha is the z current over the current out of x, for each gain code, and tau its lead
    in seconds (alpha(s) = alpha (1 + s tau)). The x device also feeds the conveyor's own
    load at x (gx + s cx), and z copies that current too. The y and z ports load their nodes
    with cy, and gz + s cz.
    """

    follower: float
    rx: float
    lx: float
    gx: float
    cx: float
    cy: float
    alpha: dict
    tau: dict
    gz: dict
    cz: dict


@dataclasses.dataclass
class Bank:
    """A range bank as a capacitor c behind a series resistance rs, with grounded loads at its a and b plates."""

    c: float
    rs: float = 0.0
    ca: float = 0.0
    cb: float = 0.0


@dataclasses.dataclass
class Channel:
    """Every value of the model for one corner.

    resistors: name -> (ohm, substrate capacitance in F, split between the two ends).
    banks and conveyors: by range, since each is read at its range's corner frequency.
    wires: the netlists' estimated wire loads and the bench board, by name.
    """

    resistors: dict
    banks: dict
    conveyors: dict
    wires: dict
    temperature: float = 27.0


# Nodes of the channel. The source is 1 V behind rsource into in.
NODES = ("in", "a1", "b1", "x1", "vcm", "a2", "b2", "x2", "out", "adc", "vocm")


class Network:
    """Nodal equations at every frequency, with one branch current for each conveyor's x."""

    def __init__(self, freq, branches):
        self.s = 2j * np.pi * np.asarray(freq, dtype=float)
        size = len(NODES) + branches
        self.matrix = np.zeros((len(self.s), size, size), dtype=complex)
        self.drive = np.zeros((len(self.s), size), dtype=complex)
        self.branches = 0

    @staticmethod
    def index(node):
        return None if node == "0" else NODES.index(node)

    def admittance(self, a, b, y):
        i, j = self.index(a), self.index(b)
        y = np.broadcast_to(y, self.s.shape)
        if i is not None:
            self.matrix[:, i, i] += y
        if j is not None:
            self.matrix[:, j, j] += y
        if i is not None and j is not None:
            self.matrix[:, i, j] -= y
            self.matrix[:, j, i] -= y

    def resistor(self, a, b, value):
        ohm, substrate = value
        self.admittance(a, b, 1 / ohm)
        self.admittance(a, "0", self.s * substrate / 2)
        self.admittance(b, "0", self.s * substrate / 2)

    def capacitor(self, a, b, farad):
        self.admittance(a, b, self.s * farad)

    def bank(self, a, b, bank):
        self.admittance(a, b, 1 / (bank.rs + 1 / (self.s * bank.c)))
        self.capacitor(a, "0", bank.ca)
        if b != "0":
            self.capacitor(b, "0", bank.cb)

    def current(self, node, amps):
        self.drive[:, self.index(node)] += amps

    def conveyor(self, y, x, z, conveyor, code):
        """x = follower * y - (rx + s lx) i, where i leaves x, and z sends alpha (i + (gx + s cx) x) out."""
        k = len(NODES) + self.branches
        self.branches += 1
        iy, ix, iz = self.index(y), self.index(x), self.index(z)
        alpha = conveyor.alpha[code] * (1 + self.s * conveyor.tau[code])
        self.matrix[:, ix, k] -= 1
        self.matrix[:, iz, k] -= alpha
        self.matrix[:, iz, ix] -= alpha * (conveyor.gx + self.s * conveyor.cx)
        self.matrix[:, k, ix] += 1
        self.matrix[:, k, iy] -= conveyor.follower
        self.matrix[:, k, k] += conveyor.rx + self.s * conveyor.lx
        self.capacitor(y, "0", conveyor.cy)
        self.admittance(z, "0", conveyor.gz[code] + self.s * conveyor.cz[code])

    def solve(self):
        return np.linalg.solve(self.matrix, self.drive[..., None])[..., 0]


def network(channel, code, span, freq):
    """The channel's nodal equations for one code and range, with no source yet."""
    r, w = channel.resistors, channel.wires
    banks, conveyors = channel.banks[span], channel.conveyors[span]
    net = Network(freq, 2)

    # bench board
    net.admittance("in", "0", 1 / w["rsource"])
    net.capacitor("in", "0", w["cpin"])
    net.admittance("vcm", "0", 1 / w["rvcm"])
    net.admittance("vocm", "0", 1 / w["rvocm"])
    net.admittance("out", "adc", 1 / w["radc"])
    net.capacitor("adc", "0", w["cadc"])

    # stage 1: in -R1- a, a -C1- vss, a -C2- b, b -R3- vcm, b = y, x -R2- a
    net.resistor("in", "a1", r["s1_r1"])
    net.resistor("x1", "a1", r["s1_r2"])
    net.resistor("b1", "vcm", r["s1_r3"])
    net.bank("a1", "0", banks["s1c1"])
    net.bank("a1", "b1", banks["s1c2"])
    net.capacitor("x1", "0", w["s1_cwx"])
    net.capacitor("b1", "0", w["s1_cwb"])
    net.conveyor("b1", "x1", "a2", conveyors["ccii1"], code)

    # stage 2: z1 into a, a -C1- vss, a -C2- b, b -R2- vcm, b = y, a -R1- x, z2 out
    net.resistor("a2", "x2", r["s2_r1"])
    net.resistor("b2", "vcm", r["s2_r2"])
    net.bank("a2", "0", banks["s2c1"])
    net.bank("a2", "b2", banks["s2c2"])
    net.capacitor("x2", "0", w["s2_cwx"])
    net.capacitor("b2", "0", w["s2_cwb"])
    net.conveyor("b2", "x2", "out", conveyors["ccii2"], 0)

    # load and wires between the stages
    net.capacitor("a2", "0", w["cwz1"])
    net.capacitor("out", "0", w["cwout"])
    net.resistor("out", "vocm", r["rl"])
    return net


def response(channel, code, span, freq):
    """out over the source voltage, complex, at each frequency."""
    net = network(channel, code, span, freq)
    net.current("in", 1 / channel.wires["rsource"])
    return net.solve()[:, NODES.index("out")]


# passband gain is read here, as the ac bench reads it
LOW_HZ = 10e3


def f3db(freq, gain):
    """The -3 dB corner against the gain at 10 kHz."""
    gain_db = 20 * np.log10(np.abs(gain))
    return measure.corner(freq, gain_db, measure.gain_at(freq, gain_db, LOW_HZ))


def worst_error(errors):
    """The largest of the ranges' corner errors in percent, with the range it came from."""
    if not errors:
        raise ModelError("no range to compare")
    span = max(errors, key=lambda name: abs(errors[name]))
    return abs(errors[span]), span


def corner_error_pct(model_hz, transistor_hz):
    if not transistor_hz > 0 or not np.isfinite(model_hz):
        raise ModelError("a corner frequency is missing or not positive")
    return (model_hz - transistor_hz) / transistor_hz * 100


# Passband gain at each code, against 0 dB at code 0 and 20 log 2 a step
STEP_DB = 20 * np.log10(2)


def passband_gains(channel):
    """Gain in dB at 10 kHz, by range and code."""
    return {(span, code): float(20 * np.log10(np.abs(response(channel, code, span, [LOW_HZ])[0])))
            for span in RANGES for code in CODES}


def gain_errors(gains):
    """Each code's gain less code x 20 log 2, by range and code; every code of both ranges must be there."""
    missing = [f"{span} code {code}" for span in RANGES for code in CODES if (span, code) not in gains]
    if missing:
        raise ModelError(f"no passband gain for {', '.join(missing)}")
    errors = {}
    for (span, code), gain in gains.items():
        if not np.isfinite(gain):
            raise ModelError(f"the passband gain for {span} code {code} is {gain}")
        errors[span, code] = gain - STEP_DB * code
    return errors


def worst_gain_error(gains):
    """The largest gain error's magnitude in dB, with the range and code it came from."""
    errors = gain_errors(gains)
    span, code = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[span, code]), span, code


# Closed forms of the two sections with ideal conveyors, R1 of stage 1 including the source
def stage1_transadmittance(s, alpha, r1, r2, r3, c1, c2):
    return alpha / (r1 * r2 * r3 * c1 * c2 * s * s + r2 * (r3 * c2 + r1 * (c1 + c2)) * s + r1 + r2)


def stage2_current_gain(s, r1, r2, c1, c2):
    return 1 / (r1 * r2 * c1 * c2 * s * s + r1 * (c1 + c2) * s + 1)


def ideal_gain(code, channel):
    """4 alpha RL / (R1 + R2), with alpha = slices on / 4 and R1 including the source."""
    r = channel.resistors
    return Z2_RATIO * SLICES_ON[code] / X1_UNITS * r["rl"][0] / (channel.wires["rsource"] + r["s1_r1"][0] + r["s1_r2"][0])


def ideal_channel(resistors, capacitors, source_ohm):
    """A channel with ideal conveyors and no parasitics: resistors by name in ohm, and the banks by range in F."""
    conveyors = {}
    for span in RANGES:
        conveyors[span] = {
            "ccii1": Conveyor(1.0, 0.0, 0.0, 0.0, 0.0, 0.0, {code: SLICES_ON[code] / X1_UNITS for code in CODES},
                              dict.fromkeys(CODES, 0.0), dict.fromkeys(CODES, 0.0), dict.fromkeys(CODES, 0.0)),
            "ccii2": Conveyor(1.0, 0.0, 0.0, 0.0, 0.0, 0.0, {0: float(Z2_RATIO)}, {0: 0.0}, {0: 0.0}, {0: 0.0}),
        }
    banks = {span: {name: Bank(value) for name, value in capacitors[span].items()} for span in RANGES}
    wires = dict.fromkeys(("cpin", "cadc", "s1_cwx", "s1_cwb", "s2_cwx", "s2_cwb", "cwz1", "cwout"), 0.0)
    # vcm and vocm are held stiff, and the ADC's 200 ohm carries nothing once cadc is gone
    wires |= {"rsource": source_ohm, "rvcm": 1e-9, "rvocm": 1e-9, "radc": 200.0}
    return Channel({name: (value, 0.0) for name, value in resistors.items()}, banks, conveyors, wires)


# Input noise
@dataclasses.dataclass
class NoiseSources:
    """Noise densities of the conveyors on a frequency grid: A^2/Hz for currents, V^2/Hz for voltages.

    x1 and x2 are currents into the conveyors' x nodes (sinks and output units), y1 and y2
    the pairs' input voltages (pair, mirror and compensation), z1 and z2 the z units' own
    currents at their outputs, with the bias.
    """

    frequency: list
    x1: list
    y1: list
    z1: list
    x2: list
    y2: list
    z2: list

    def at(self, name, freq):
        """One density at the given frequencies, interpolated on log axes."""
        grid, values = np.log(self.frequency), np.log(np.maximum(getattr(self, name), 1e-60))
        if np.min(freq) < self.frequency[0] * 0.999 or np.max(freq) > self.frequency[-1] * 1.001:
            raise ModelError("noise asked for outside the block's noise run")
        return np.exp(np.interp(np.log(freq), grid, values))


def input_noise(channel, sources, code, span, freq):
    """Input-referred noise density in V/rtHz, each source referred through the model's own transfer functions.

    Returns the total and each source's density, by name.
    """
    net = network(channel, code, span, freq)
    # One solve with unit current into each node gives every node-to-out transimpedance (reciprocity is not
    # assumed, since the conveyors are not reciprocal).
    count = net.matrix.shape[1]
    unit = np.broadcast_to(np.eye(count, dtype=complex), net.matrix.shape)
    solved = np.linalg.solve(net.matrix, unit)
    out = NODES.index("out")

    def to_out(node):
        return solved[:, out, NODES.index(node)]

    gain = to_out("in") / channel.wires["rsource"]
    temperature = channel.temperature + 273.15
    four_kt = 4 * BOLTZMANN * temperature
    parts = {}

    # thermal noise of the resistors, as a current across each
    for name, (a, b) in RESISTOR_NODES.items():
        ohm = channel.resistors[name][0]
        parts[name] = four_kt / ohm * np.abs(to_out(a) - to_out(b)) ** 2
    for name, (a, b) in BOARD_NODES.items():
        parts[name] = four_kt / channel.wires[name] * np.abs(to_out(a) - (to_out(b) if b != "0" else 0)) ** 2

    # conveyors: x and z currents into their nodes; a y voltage as a current through the follower's branch
    k1, k2 = len(NODES), len(NODES) + 1
    parts["x1"] = sources.at("x1", freq) * np.abs(to_out("x1")) ** 2
    parts["z1"] = sources.at("z1", freq) * np.abs(to_out("a2")) ** 2
    parts["x2"] = sources.at("x2", freq) * np.abs(to_out("x2")) ** 2
    parts["z2"] = sources.at("z2", freq) * np.abs(to_out("out")) ** 2
    follower1 = channel.conveyors[span]["ccii1"].follower
    follower2 = channel.conveyors[span]["ccii2"].follower
    parts["y1"] = sources.at("y1", freq) * np.abs(follower1 * solved[:, out, k1]) ** 2
    parts["y2"] = sources.at("y2", freq) * np.abs(follower2 * solved[:, out, k2]) ** 2

    density = {name: np.sqrt(value) / np.abs(gain) for name, value in parts.items()}
    total = np.sqrt(sum(value for value in parts.values())) / np.abs(gain)
    return total, density


RESISTOR_NODES = {"s1_r1": ("in", "a1"), "s1_r2": ("x1", "a1"), "s1_r3": ("b1", "vcm"),
                  "s2_r1": ("a2", "x2"), "s2_r2": ("b2", "vcm"), "rl": ("out", "vocm")}
BOARD_NODES = {"rsource": ("in", "0"), "rvcm": ("vcm", "0"), "rvocm": ("vocm", "0"), "radc": ("out", "adc")}


def integrated(freq, density, low=1e3, high=700e3):
    """rms over a band, trapezoidal on the given points."""
    freq, power = np.asarray(freq), np.asarray(density) ** 2
    band = (freq >= low * 0.999) & (freq <= high * 1.001)
    if band.sum() < 2 or freq[band][0] > low * 1.01 or freq[band][-1] < high * 0.99:
        raise ModelError("the noise band is not covered by the frequency points")
    return float(np.sqrt(np.trapezoid(power[band], freq[band])))

