"""Block simulations that give the model its values, and the model bench and sweep that use them.

    python3 -m ikabb.model_bench bench      the signoff command bench, in $SIGNOFF_DIR
    python3 -m ikabb.model_bench sweep      every code and range at the five corners, into doc/model_sweep.md
"""

import datetime
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ikabb import figures, model
from ikabb.model import CODES, CORNER_HZ, RANGES, Bank, Channel, Conveyor, ModelError, NoiseSources

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# Netlist values
def number(word):
    match = re.fullmatch(r"(?i)([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", word)
    if not match:
        raise ModelError(f"'{word}' is not a number")
    return float(match[1]) * SCALES[(match[2] or "").lower()] if match[2] else float(match[1])


def netlist_lines(path):
    """Element lines of a SPICE file by subcircuit ('' for the top level), with continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, inside = {"": {}}, ""
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            found[inside] = {}
        elif first == ".ends":
            inside = ""
        elif first[0] != ".":
            found[inside][first] = words[1:]
    return found


def element(elements, name, nodes):
    """The words of one element, whose first nodes must be the ones given."""
    words = elements.get(name)
    if words is None:
        raise ModelError(f"the netlist has no {name}")
    if [word.lower() for word in words[:len(nodes)]] != list(nodes):
        raise ModelError(f"{name} is on {' '.join(words[:len(nodes)])}, and the model expects {' '.join(nodes)}")
    return words[len(nodes):]


# resistors of the channel: the model's name, the subcircuit, the instance and its two ends
RESISTORS = {"s1_r1": ("stage1", "xr1", ("in", "a")), "s1_r2": ("stage1", "xr2", ("x", "a")),
             "s1_r3": ("stage1", "xr3", ("b", "vcm")), "s2_r1": ("stage2", "xr1", ("a", "x")),
             "s2_r2": ("stage2", "xr2", ("b", "vcm")), "rl": ("channel", "xrl", ("out", "vocm"))}
WIRES = {"s1_cwx": ("stage1", "cwx", ("x", "vss")), "s1_cwb": ("stage1", "cwb", ("b", "vss")),
         "s2_cwx": ("stage2", "cwx", ("x", "vss")), "s2_cwb": ("stage2", "cwb", ("b", "vss")),
         "cwz1": ("channel", "cwz1", ("z1", "vss")), "cwout": ("channel", "cwout", ("out", "vss")),
         "rsource": ("", "rsource", ("source", "in")), "cpin": ("", "cpin", ("in", "0")),
         "rvcm": ("", "rvcm", ("vcm_source", "vcm")), "rvocm": ("", "rvocm", ("vocm_source", "vocm")),
         "radc": ("", "radc", ("out", "adc")), "cadc": ("", "cadc", ("adc", "0"))}


def circuit_values(root=ROOT):
    """The resistors' kit devices and the wire loads and board values, read from the channel's netlists."""
    elements = {}
    for name in ("spice/stage1.spice", "spice/stage2.spice", "spice/ikabb.spice", "benches/board.inc"):
        for subckt, lines in netlist_lines(Path(root) / name).items():
            elements.setdefault(subckt, {}).update(lines)
    resistors = {}
    for key, (subckt, name, nodes) in RESISTORS.items():
        words = element(elements.get(subckt, {}), name, (*nodes, "vss"))
        device = words[0]
        length = next((word.split("=", 1)[1] for word in words[1:] if word.lower().startswith("l=")), None)
        if not device.lower().startswith("sky130_fd_pr__res_") or length is None:
            raise ModelError(f"{subckt} {name} is not a kit resistor with a length")
        resistors[key] = (device, length)
    wires = {key: number(element(elements.get(subckt, {}), name, nodes)[0]) for key, (subckt, name, nodes) in WIRES.items()}
    return resistors, wires


def resistor_deck(resistors):
    """A deck that reads each resistor's value and substrate capacitance at 1 MHz."""
    lines = ["ikabb model block: the filter resistors' values and substrate capacitance, typed out by ikabb.model_bench"]
    for key, (device, length) in resistors.items():
        lines += [f"xd_{key} d_{key} e_{key} 0 {device} L={length}",
                  f"vd_{key} d_{key} 0 dc 1.0 ac 1",
                  f"ve_{key} e_{key} 0 dc 1.0 ac 0",
                  f"xc_{key} c_{key} c_{key} 0 {device} L={length}",
                  f"vc_{key} c_{key} 0 dc 1.0 ac 1"]
    names = " ".join(f"i(ve_{key}) i(vc_{key})" for key in resistors)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "ac lin 1 1meg 1meg",
              f"wrdata resistors.dat {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Records
def read_record(path, names):
    """Complex vectors of an ngspice wrdata file written with wr_vecnames, by name, with the frequency."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    if not lines or [word.lower() for word in lines[0]] != expected:
        raise ModelError(f"{path.name} does not hold frequency and the complex {', '.join(names)}")
    try:
        rows = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise ModelError(f"{path.name} has a line that is not numeric") from None
    if len(rows) == 0 or rows.ndim != 2 or rows.shape[1] != len(expected) or not np.all(np.isfinite(rows)):
        raise ModelError(f"{path.name} holds no rows, short rows or non-finite values")
    record = {"frequency": rows[:, 0]}
    for index, name in enumerate(names):
        record[name] = rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]
    return record


def at(record, name, frequency):
    """A complex vector interpolated at one frequency on a log axis."""
    freq = record["frequency"]
    if not freq[0] <= frequency <= freq[-1]:
        raise ModelError(f"{frequency:g} Hz is outside the record")
    x = np.log(freq)
    value = record[name]
    return complex(np.interp(np.log(frequency), x, value.real), np.interp(np.log(frequency), x, value.imag))


# Parameters from the blocks
LOW_HZ = model.LOW_HZ
PORT_NAMES = ("v(x)", "i(vx)", "i(vy)", "i(vz)")


def split(run, point):
    """alpha(s) and the inner load gx + s cx, from the z currents of the drive and y runs.

    In the drive run x hardly moves, so z copies alpha (1 - inner zx) of the current out of x.
    In the y run x moves with y, and z copies alpha (i + inner x).
    """
    impedance = at(run["drive"], "v(x)", point) / at(run["drive"], "i(vx)", point)
    driven = -at(run["drive"], "i(vz)", point) / at(run["drive"], "i(vx)", point)
    out_y = -at(run["y"], "i(vx)", point)
    ratio = at(run["y"], "i(vz)", point) / out_y / driven
    inner = (ratio - 1) / (at(run["y"], "v(x)", point) / out_y + ratio * impedance)
    return driven / (1 - inner * impedance), inner


def conveyor(folder, stem, codes):
    """A conveyor's values in each range from its three runs: y driven, x driven through its resistor, z driven.

    vx carries the current from the resistor into x, so the current that leaves x is -i(vx).
    """
    runs = {code: {port: read_record(folder / f"{stem}_{port}{suffix}.dat", PORT_NAMES) for port in ("y", "drive", "z")}
            for code, suffix in codes.items()}
    found = {}
    for span in RANGES:
        frequency = CORNER_HZ[span]
        omega = 2 * np.pi * frequency
        first = runs[next(iter(codes))]
        zx = at(first["drive"], "v(x)", frequency) / at(first["drive"], "i(vx)", frequency)
        follower = at(first["y"], "v(x)", frequency) - zx * at(first["y"], "i(vx)", frequency)
        cy = -at(first["y"], "i(vy)", frequency).imag / omega
        inner = {point: split(first, point)[1] for point in (LOW_HZ, frequency)}
        alpha, tau, gz, cz = {}, {}, {}, {}
        for code, run in runs.items():
            low, high = split(run, LOW_HZ)[0], split(run, frequency)[0]
            alpha[code] = low.real
            tau[code] = (high / low.real).imag / omega
            admittance = -at(run["z"], "i(vz)", frequency)
            gz[code], cz[code] = admittance.real, admittance.imag / omega
        if zx.real <= 0 or not 0.9 < abs(follower) < 1.1 or min(alpha.values()) <= 0:
            raise ModelError(f"{stem}: x resistance {zx:.3g}, follower gain {follower:.4g} or alpha {alpha} is not a conveyor's")
        found[span] = Conveyor(abs(follower), zx.real, zx.imag / omega, inner[LOW_HZ].real, inner[frequency].imag / omega, cy, alpha, tau, gz, cz)
    return found


BANK_NAMES = ("i(va1n)", "i(va1w)", "i(va3n)", "i(va3w)", "i(va2n)", "i(va2w)", "i(va4n)", "i(va4w)",
              "i(vb2n)", "i(vb2w)", "i(vb4n)", "i(vb4w)", "i(vb2bn)", "i(vb2bw)", "i(vb4bn)", "i(vb4bw)")


def banks(folder):
    """Each bank as a series RC between its plates, with its plate loads, read at its range's corner."""
    record = read_record(folder / "banks.dat", BANK_NAMES)
    found = {}
    for span, tag in zip(RANGES, "nw"):
        frequency = CORNER_HZ[span]
        omega = 2 * np.pi * frequency

        def series(admittance):
            impedance = 1 / admittance
            if impedance.imag >= 0:
                raise ModelError(f"a bank is not capacitive in the {span} range")
            return dict(c=-1 / (omega * impedance.imag), rs=impedance.real)

        def load(name):
            return at(record, name, frequency).imag / omega

        found[span] = {
            "s1c1": Bank(**series(at(record, f"i(va1{tag})", frequency))),
            "s2c1": Bank(**series(at(record, f"i(va3{tag})", frequency))),
            "s1c2": Bank(**series(at(record, f"i(vb2{tag})", frequency)),
                         ca=(at(record, f"i(va2{tag})", frequency) - at(record, f"i(vb2{tag})", frequency)).imag / omega,
                         cb=load(f"i(vb2b{tag})")),
            "s2c2": Bank(**series(at(record, f"i(vb4{tag})", frequency)),
                         ca=(at(record, f"i(va4{tag})", frequency) - at(record, f"i(vb4{tag})", frequency)).imag / omega,
                         cb=load(f"i(vb4b{tag})")),
        }
    return found


def resistors(folder, keys):
    names = [name for key in keys for name in (f"i(ve_{key})", f"i(vc_{key})")]
    record = read_record(folder / "resistors.dat", names)
    omega = 2 * np.pi * record["frequency"][0]
    found = {}
    for key in keys:
        conductance = record[f"i(ve_{key})"][0].real
        substrate = -record[f"i(vc_{key})"][0].imag / omega
        if conductance <= 0 or substrate < 0:
            raise ModelError(f"resistor {key} reads {conductance:g} S and {substrate:g} F")
        found[key] = (1 / conductance, substrate)
    return found


# Noise of the blocks
def read_raw(path):
    """The real vectors of an ngspice ascii rawfile, by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise ModelError(f"{path.name} is not an ascii rawfile") from None
    if len(values) != count * points or points < 2:
        raise ModelError(f"{path.name} holds {len(values)} values, not {count} vectors of {points} points")
    table = np.array(values).reshape(points, count).T
    return dict(zip(names, table))


DEVICE_TOTAL = re.compile(r"^onoise\.m\.(.+)\.msky130_fd_pr__\w+$|^onoise_r\.(.+)\.x0\.r(?:body|head)$")


def noise_groups(record, assign):
    """Each source's z noise current density in A^2/Hz, from the devices' spectra.

    assign maps an instance path to x, y or z, or to None for the bench's own load.
    """
    groups = {"x": 0.0, "y": 0.0, "z": 0.0}
    counted = 0
    for name, density in record.items():
        match = DEVICE_TOTAL.match(name)
        if not match:
            continue
        group = assign((match[1] or match[2]).split("."))
        if group is not None:
            groups[group] = groups[group] + density ** 2
            counted += 1
    if counted == 0 or any(np.isscalar(value) for value in groups.values()):
        raise ModelError("a block's noise run holds no device spectrum for one of its groups")
    return groups


CORE_GROUPS = {"x1_sink": "x", "x1_output": "x", "x1_pair_and_mirror": "y", "x1_compensation": "y", "gain_array": "z"}
CCII2_Y = re.compile(r"^x(m[1-4]|mt|rz)$")
CCII2_X = re.compile(r"^x(mo\d+|mpc|ms\d+)$")


def ccii1_device(roles):
    def assign(path):
        if path[0] == "xcore":
            if path[1] not in roles:
                raise ModelError(f"{path[1]} is not in the core netlist")
            return CORE_GROUPS[roles[path[1]]]
        if path[0] == "xbias":
            return "z"
        if path[0] == "xr2":
            return None
        raise ModelError(f"the CCII1 noise run holds an unknown device {'.'.join(path)}")

    return assign


def ccii2_device(path):
    if path[0] == "xconv" and CCII2_Y.match(path[1]):
        return "y"
    if path[0] == "xconv" and CCII2_X.match(path[1]):
        return "x"
    if path[0] in ("xz", "xbias"):
        return "z"
    if path[0] == "xr1":
        return None
    raise ModelError(f"the CCII2 noise run holds an unknown device {'.'.join(path)}")


def refer(groups, freq, unit, code, load):
    """x and y sources from the z current of the block, where x is loaded by one resistor to AC ground."""
    impedance = unit.rx + 2j * np.pi * freq * unit.lx
    inner = unit.gx + 2j * np.pi * freq * unit.cx
    alpha = unit.alpha[code]
    from_x = alpha * load / (load + impedance) * (1 - inner * impedance)
    from_y = alpha * unit.follower / (load + impedance) * (1 + inner * load)
    return groups["x"] / np.abs(from_x) ** 2, groups["y"] / np.abs(from_y) ** 2, groups["z"]


NOISE_CODE = 3


def noise_sources(folder, channel):
    roles = figures.core_roles(folder)
    if roles is None:
        raise ModelError("cells.spice holds no ccii1_core netlist")
    first, second = read_raw(folder / "ccii1_noise.raw"), read_raw(folder / "ccii2_noise.raw")
    if "frequency" not in first or not np.array_equal(first.get("frequency"), second.get("frequency")):
        raise ModelError("the two noise runs do not share one frequency grid")
    freq = first["frequency"]
    conveyors = channel.conveyors["narrow"]
    x1, y1, z1 = refer(noise_groups(first, ccii1_device(roles)), freq, conveyors["ccii1"], NOISE_CODE, channel.resistors["s1_r2"][0])
    x2, y2, z2 = refer(noise_groups(second, ccii2_device), freq, conveyors["ccii2"], 0, channel.resistors["s2_r1"][0])
    return NoiseSources(*(list(map(float, values)) for values in (freq, x1, y1, z1, x2, y2, z2)))


def noise_figures(channel, sources):
    freq = np.logspace(3, np.log10(700e3), 401)
    total, parts = model.input_noise(channel, sources, NOISE_CODE, "narrow", freq)
    figures = [("noise_model_uvrms", model.integrated(freq, total) * 1e6)]
    return figures + [(f"noise_model_{name}_uv", model.integrated(freq, density) * 1e6) for name, density in parts.items()]


# Running the decks
ERROR_LINE = re.compile(r"(?im)^.*\b(error|singular matrix|timestep too small|no such vector)\b.*$")


def compose(path, header, netlist):
    """A deck from benches/model with the corner's header and the cells in front, its includes made absolute."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    title, *body = path.read_text().splitlines()

    def absolute(match):
        return f"{match[1]} {(path.parent / match[2]).resolve()}"

    body = [re.sub(r"(?i)^(\.include)\s+['\"]?([^'\"\s]+)['\"]?", absolute, line) for line in body]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(folder, name, text):
    """Run one deck in the folder with ngspice, and fail on any error it reports."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    problems = ERROR_LINE.findall(done.stdout + done.stderr)
    if done.returncode != 0 or problems:
        raise ModelError(f"ngspice failed on {deck.name} (exit {done.returncode}): {problems[:1]}; see {log}")


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise ModelError(f"${missing.args[0]} is not set; the bench runs under signoff") from None


def characterise(folder, header, netlist, temperature):
    """Every value of the model at this corner, from the block decks and the netlists."""
    devices, wires = circuit_values()
    simulate(folder, "model_ccii1", compose(BLOCKS / "ccii1.sp", header, netlist))
    simulate(folder, "model_ccii2", compose(BLOCKS / "ccii2.sp", header, netlist))
    simulate(folder, "model_banks", compose(BLOCKS / "banks.sp", header, netlist))
    deck = resistor_deck(devices).split("\n", 1)
    simulate(folder, "model_resistors", f"{deck[0]}\n.include {header}\n{deck[1]}")
    first = conveyor(folder, "ccii1", {code: f"_c{code}" for code in CODES})
    second = conveyor(folder, "ccii2", {0: ""})
    conveyors = {span: {"ccii1": first[span], "ccii2": second[span]} for span in RANGES}
    return Channel(resistors(folder, devices), banks(folder), conveyors, wires, temperature)


def transistor_corners(folder, header, netlist):
    simulate(folder, "model_channel", compose(BLOCKS / "channel.sp", header, netlist))
    return {span: read_record(folder / f"channel_r{index}.dat", ["v(out)"]) for index, span in enumerate(RANGES)}


def agreement(channel, records):
    """Model and transistor corners at code 0 in each range, on the transistor run's frequencies."""
    figures, errors = [], {}
    for span in RANGES:
        freq = records[span]["frequency"]
        transistor = model.f3db(freq, records[span]["v(out)"])
        modelled = model.f3db(freq, model.response(channel, 0, span, freq))
        errors[span] = model.corner_error_pct(modelled, transistor)
        gains = [model.measure.gain_at(freq, 20 * np.log10(np.abs(gain)), model.LOW_HZ)
                 for gain in (model.response(channel, 0, span, freq), records[span]["v(out)"])]
        figures += [(f"f3db_model_{span}_khz", modelled / 1e3), (f"f3db_transistor_{span}_khz", transistor / 1e3),
                    (f"f3db_error_{span}_pct", errors[span]),
                    (f"gain_model_{span}_db", gains[0]), (f"gain_transistor_{span}_db", gains[1])]
    worst, _ = model.worst_error(errors)
    return [("f3db_error_pct", worst)] + figures


def gain_figures(channel):
    """The model's passband gain at every code and range, and its largest error against code x 20 log 2."""
    gains = model.passband_gains(channel)
    errors = model.gain_errors(gains)
    worst, _, _ = model.worst_gain_error(gains)
    figures = [("gain_error_db", worst)]
    for span, code in gains:
        figures += [(f"gain_model_{span}_c{code}_db", gains[span, code]), (f"gain_error_{span}_c{code}_db", errors[span, code])]
    return figures


def parameter_figures(channel):
    figures = []
    for span in RANGES:
        first, second = channel.conveyors[span]["ccii1"], channel.conveyors[span]["ccii2"]
        for tag, unit in (("1", first), ("2", second)):
            figures += [(f"rx{tag}_{span}_ohm", unit.rx), (f"lx{tag}_{span}_uh", unit.lx * 1e6),
                        (f"follower{tag}_pole_{span}_mhz", unit.rx / unit.lx / (2 * np.pi) / 1e6 if unit.lx > 0 else float("inf")),
                        (f"follower{tag}_gain_{span}", unit.follower), (f"gx{tag}_{span}_us", unit.gx * 1e6),
                        (f"cx{tag}_{span}_ff", unit.cx * 1e15), (f"cy{tag}_{span}_ff", unit.cy * 1e15)]
    first, second = channel.conveyors["narrow"]["ccii1"], channel.conveyors["narrow"]["ccii2"]
    figures += [(f"alpha_c{code}", first.alpha[code]) for code in CODES]
    figures += [(f"gz1_c{code}_us", first.gz[code] * 1e6) for code in CODES]
    figures += [(f"cz1_c{code}_ff", first.cz[code] * 1e15) for code in CODES]
    figures += [("alpha2", second.alpha[0]), ("gz2_us", second.gz[0] * 1e6), ("cz2_ff", second.cz[0] * 1e15)]
    for name, (ohm, substrate) in channel.resistors.items():
        figures += [(f"{name}_ohm", ohm), (f"{name}_substrate_ff", substrate * 1e15)]
    for span in RANGES:
        for name, bank in channel.banks[span].items():
            figures += [(f"{name}_{span}_pf", bank.c * 1e12), (f"{name}_{span}_rs_ohm", bank.rs)]
    return figures


def bench():
    folder, header, netlist, temperature = environment()
    channel = characterise(folder, header, netlist, temperature)
    sources = noise_sources(folder, channel)
    figures = agreement(channel, transistor_corners(folder, header, netlist)) + gain_figures(channel) + parameter_figures(channel)
    figures += noise_figures(channel, sources)
    (folder / "model_parameters.json").write_text(json.dumps({"channel": to_json(channel), "noise": to_json(sources)}, indent=1))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def to_json(channel):
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if hasattr(value, "__dataclass_fields__"):
            return {key: plain(getattr(value, key)) for key in value.__dataclass_fields__}
        if isinstance(value, tuple):
            return list(value)
        return value

    return plain(channel)


# Sweep outside CI
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_low_rc", "ff_hot_high_rc")
CONFIG = "signoff/ikabb.toml"
RUNS = ROOT / "build" / "signoff"
SWEEP_FILE = ROOT / "doc" / "model_sweep.md"


def from_json(saved):
    """A channel and its noise sources as the bench saved them."""
    channel, noise = saved["channel"], saved["noise"]

    def numbered(values):
        return {int(key): value for key, value in values.items()}

    def unit(values):
        return Conveyor(**{key: numbered(value) if isinstance(value, dict) else value for key, value in values.items()})

    return (Channel({name: tuple(value) for name, value in channel["resistors"].items()},
                    {span: {name: Bank(**value) for name, value in banks.items()} for span, banks in channel["banks"].items()},
                    {span: {name: unit(value) for name, value in units.items()} for span, units in channel["conveyors"].items()},
                    channel["wires"], channel["temperature"]),
            NoiseSources(**noise))


def signoff_sim(bench, corner, *extra):
    """Run one bench at one corner; its printed figures, or the reason it gave none."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "gave no value" in text or "not measured" in text:
        lines = [line for line in text.splitlines() if line.strip()]
        return None, f"`{' '.join(command)}` failed: {lines[-2] if len(lines) > 1 else text.strip()}"
    return text, ""


def saved_run(folder_name):
    path = RUNS / "ikabb.sim.model" / "spec" / "model" / folder_name / "model_parameters.json"
    if not path.is_file():
        raise ModelError(f"{path} is missing after the model bench ran")
    return from_json(json.loads(path.read_text()))


def printed(folder, name):
    log = folder / "command.log"
    match = re.search(rf"(?m)^{re.escape(name)} = (\S+)$", log.read_text()) if log.is_file() else None
    if not match:
        raise ModelError(f"{log} does not print {name}")
    return float(match[1])


def sweep_rows(channel):
    """Gain, gain error against 20 log of the ideal 1, 2, 4, 8, corner and step for every code and range."""
    freq = np.logspace(3, np.log10(30e6), 1201)
    rows = []
    for span in RANGES:
        gains = {}
        for code in CODES:
            gain = model.response(channel, code, span, freq)
            gain_db = 20 * np.log10(np.abs(gain))
            gains[code] = model.measure.gain_at(freq, gain_db, model.LOW_HZ)
            ideal = 20 * np.log10(model.SLICES_ON[code])
            step = gains[code] - gains[code - 1] if code else None
            rows.append((span, code, gains[code], gains[code] - ideal, model.f3db(freq, gain) / 1e3, step))
    return rows


def sweep():
    lines, failures = [], []
    stamp = datetime.date.today().isoformat()
    lines += [f"Generated by `make model-sweep` (`python3 -m ikabb.model_bench sweep`) on {stamp}; do not edit.", "",
              "# Model sweep", "",
              "Every figure below is from the behavioural model, with its values from the `model` bench's block",
              "simulations at each corner (`signoff sim signoff/ikabb.toml model --corner CORNER --samples 0`,",
              "extracted core, other cells from their schematics). The transistor corners are that bench's own",
              "channel runs at code 0, and the transistor noise is `signoff sim signoff/ikabb.toml noise --corner tt`.",
              "Gain is read at 10 kHz, and its error is against 20 log of the ideal 1, 2, 4 and 8.", ""]
    agreement_rows = []
    for corner in CORNERS:
        _, failure = signoff_sim("model", corner)
        if failure:
            failures.append(f"{corner}: {failure}")
            continue
        try:
            channel, _ = saved_run(corner)
            folder = RUNS / "ikabb.sim.model" / "spec" / "model" / corner
            agreement_rows.append((corner, *(printed(folder, f"f3db_{kind}_{span}_khz") for span in RANGES for kind in ("model", "transistor")),
                                   printed(folder, "f3db_error_pct")))
            rows = sweep_rows(channel)
        except ModelError as error:
            failures.append(f"{corner}: {error}")
            continue
        lines += [f"## {corner}", "", "| Range | Code | Gain (dB) | Gain error (dB) | -3 dB corner (kHz) | Step from the code below (dB) |",
                  "|---|---|---|---|---|---|"]
        for span, code, gain, error, corner_khz, step in rows:
            lines.append(f"| {span} | {code} | {gain:.3f} | {error:+.3f} | {corner_khz:.1f} | {'' if step is None else f'{step:.3f}'} |")
        lines.append("")
    lines += ["## Agreement at code 0", "", "| Corner | Model narrow (kHz) | Transistors narrow (kHz) | Model wide (kHz) | Transistors wide (kHz) | Larger error (%) |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {corner} | {a:.1f} | {b:.1f} | {c:.1f} | {d:.1f} | {error:.2f} |" for corner, a, b, c, d, error in agreement_rows]
    lines += [""] + noise_section(failures)
    lines += ["## Failures", ""] + ([f"- {failure}" for failure in failures] or ["None in this run."]) + [""]
    SWEEP_FILE.write_text("\n".join(lines))
    print(f"wrote {SWEEP_FILE.relative_to(ROOT)} with {len(failures)} failures")
    return 1 if failures else 0


def noise_section(failures):
    """Model noise at 18 dB in the narrow range against the noise bench, at 27 and 85 C at tt."""
    lines = ["## Input noise at tt, 18 dB, narrow range", "",
             "Both are integrated from 1 kHz to 700 kHz.", "",
             "| Temperature (C) | Transistors (uV) | Model (uV) |", "|---|---|---|"]
    text, failure = signoff_sim("noise", "tt")
    if failure:
        failures.append(f"noise bench: {failure}")
        return lines + [""]
    for temperature in (27, 85):
        folder_name = "tt" if temperature == 27 else f"tt_temp_{temperature:.1f}"
        extra = () if temperature == 27 else ("--at", f"temp={temperature}")
        bench = re.search(rf"(?m)^noise tt temp={temperature}\S*: noise_uvrms=([\d.eE+-]+)", text)
        _, failure = signoff_sim("model", "tt", *extra)
        if failure or not bench:
            failures.append(f"noise at {temperature} C: {failure or 'the noise bench printed no noise_uvrms'}")
            continue
        folder = RUNS / "ikabb.sim.model" / "spec" / "model" / folder_name
        try:
            lines.append(f"| {temperature} | {float(bench[1]):.1f} | {printed(folder, 'noise_model_uvrms'):.1f} |")
        except ModelError as error:
            failures.append(f"noise at {temperature} C: {error}")
    return lines + [""]


def main(argv):
    commands = {"bench": bench, "sweep": sweep}
    if len(argv) != 2 or argv[1] not in commands:
        print(f"usage: python3 -m ikabb.model_bench {{{','.join(commands)}}}", file=sys.stderr)
        return 2
    try:
        return commands[argv[1]]()
    except (ModelError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
