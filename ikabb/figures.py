"""Bench figures from the data files that the decks write; run as a signoff post script.

    python3 -m ikabb.figures BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Each figure prints as 'name = number'.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from ikabb import measure

CORNER_HZ = {"narrow": 700e3, "wide": 2.8e6}
RANGES = ("narrow", "wide")
CODES = range(4)


def read_columns(path, count):
    """The numeric columns of an ngspice wrdata file, which may begin with a row of names."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if number == 0 and rows == []:
                continue
            raise measure.MeasureError(f"{path}:{number + 1} is not numeric: {line[:60]}") from None
    if not rows or any(len(row) != len(rows[0]) for row in rows) or len(rows[0]) < count:
        raise measure.MeasureError(f"{path} does not hold {count} even columns")
    return np.array(rows).T[:count]


def read_table(path):
    """The columns of an ngspice wrdata file written with wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise measure.MeasureError(f"{path} holds no record")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise measure.MeasureError(f"{path} names a vector twice")
    try:
        rows = [[float(word) for word in words] for words in lines[1:]]
    except ValueError:
        raise measure.MeasureError(f"{path} has a line that is not numeric") from None
    if any(len(row) != len(names) for row in rows):
        raise measure.MeasureError(f"{path} has rows that do not match its {len(names)} names")
    return dict(zip(names, np.array(rows).T))


def read_words(path, header):
    """The rows of a small text file that a deck echoes, below its header line."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != header.split():
        raise measure.MeasureError(f"{path} does not begin with '{header}'")
    if len(lines) < 2 or any(len(words) != len(lines[0]) for words in lines[1:]):
        raise measure.MeasureError(f"{path} has no rows, or rows that do not match '{header}'")
    return lines[1:]


def response(folder, name):
    freq, real, imag = read_columns(folder / name, 3)
    return freq, 20 * np.log10(np.hypot(real, imag))


def ac(folder):
    lines, f3 = [], {}
    gains = {}
    for index, span in enumerate(RANGES):
        for code in CODES:
            freq, gain = response(folder, f"ac_r{index}_c{code}.dat")
            reference = measure.gain_at(freq, gain, 10e3)
            corner = measure.corner(freq, gain, reference)
            gains[span, code], f3[span, code] = reference, corner
            stop = measure.gain_at(freq, gain, 5 * CORNER_HZ[span])
            lines += [(f"f3db_{span}_khz", corner / 1e3), (f"atten_{span}_db", reference - stop),
                      ("ripple_db", measure.ripple(freq, gain, corner)), (f"gain_{span}_c{code}_db", reference)]
    for span in RANGES:
        for code in range(3):
            step = gains[span, code + 1] - gains[span, code]
            lines += [("step_db", step), (f"step_{span}_c{code}{code + 1}_db", step)]
    lines += [("range_ratio", f3["wide", code] / f3["narrow", code]) for code in CODES]
    return lines


# loop gain read at one fifth of each range's corner, and at the wide range's full-scale tone
LOOP_GAIN_HZ = {"0": 140e3, "1": 560e3}
TONE_HZ = 2.52e6
CONVEYORS = (1, 2)
SIDES = ("sink", "source")

# Crest currents: x1's for a 300 mVpp source near the corner, x2's for 300 mV at out, and
# the 46 uA that full scale at out would need at code 0, which only CCII1 is run at.
SOURCE_PEAK_V = 0.15
OUT_SWING_V = 0.3
OVERLOAD_A = 46e-6
CREST_CASES = {1: ("crest_sink", "crest_source", "overload_sink", "overload_source"),
               2: ("crest_sink", "crest_source")}


def crest_currents(folder, spans):
    """The currents that the deck forced through x, checked against the crests found from its own runs."""
    rows = read_words(folder / "crest_x2.txt", "trial_a out_rest_v out_sink_v out_source_v")
    if len(rows) != 1:
        raise measure.MeasureError("crest_x2.txt must hold one trial")
    x2 = dict(zip(SIDES, measure.shift_crest(*(float(word) for word in rows[0]), OUT_SWING_V)))
    expected, lines = {}, [(f"crest_x2_{side}_ua", x2[side] * 1e6) for side in SIDES]
    for span in spans:
        freq, *columns = read_columns(folder / f"crest_r{span}.dat", 5)
        x1 = measure.crest_current(freq, columns[0] + 1j * columns[1], columns[2] + 1j * columns[3], SOURCE_PEAK_V)
        lines.append((f"crest_x1_r{span}_ua", x1 * 1e6))
        magnitudes = {(1, "crest"): x1, (2, "crest"): None, (1, "overload"): OVERLOAD_A, (1, "rest"): 0.0, (2, "rest"): 0.0}
        for conveyor in CONVEYORS:
            for case in ("rest",) + CREST_CASES[conveyor]:
                load, _, side = case.partition("_")
                magnitude = x2[side] if (conveyor, load) == (2, "crest") else magnitudes[conveyor, load]
                expected[span, conveyor, case] = -magnitude if side == "source" else magnitude
    forced = {}
    for span, conveyor, case, current in read_words(folder / "crest_currents.txt", "span conveyor case current_a"):
        key = (int(span), int(conveyor), case)
        if key not in expected:
            raise measure.MeasureError(f"crest_currents.txt: no case {case} for CCII{conveyor} in range {span}")
        if abs(float(current) - expected[key]) > 1e-3 * abs(expected[key]) + 1e-12:
            raise measure.MeasureError(f"crest_currents.txt: CCII{conveyor} {case} in range {span} was forced at "
                                       f"{float(current):g} A, but its crest is {expected[key]:g} A")
        forced[key] = float(current)
    return forced, lines


def loop_figures(folder, tag, span):
    freq, real, imag = read_columns(folder / f"loop_{tag}.dat", 3)
    loop_gain = real + 1j * imag
    margin, unity = measure.phase_margin(freq, loop_gain)
    magnitude = 20 * np.log10(np.abs(loop_gain))
    at = LOOP_GAIN_HZ[str(span)]
    return margin, [(f"ugf_{tag}_mhz", unity / 1e6), (f"pm_{tag}_deg", margin),
                    (f"loop_gain_{tag}_{at / 1e3:.0f}k_db", measure.gain_at(freq, magnitude, at)),
                    (f"loop_gain_{tag}_{TONE_HZ / 1e3:.0f}k_db", measure.gain_at(freq, magnitude, TONE_HZ))]


def loop(folder):
    lines = []
    for conveyor in CONVEYORS:
        for span in (0, 1):
            for code in (0, 3):
                margin, figures = loop_figures(folder, f"ccii{conveyor}_r{span}_c{code}", span)
                lines += [("pm_deg", margin)] + figures
    forced, crest_lines = crest_currents(folder, (0, 1))
    lines += crest_lines
    for conveyor in CONVEYORS:
        for span in (0, 1):
            for case in CREST_CASES[conveyor]:
                if (span, conveyor, case) not in forced:
                    raise measure.MeasureError(f"crest_currents.txt does not list CCII{conveyor} {case} in range {span}")
                tag = f"ccii{conveyor}_r{span}_c0_{case}"
                margin, figures = loop_figures(folder, tag, span)
                if case.startswith("crest"):
                    lines.append(("pm_crest_deg", margin))
                lines += figures + [(f"current_{tag}_ua", forced[span, conveyor, case] * 1e6)]
    return lines


# the step starts at 20 ns, and the last 50 ns of the record give the settled value
STEP_START_S = 20e-9
SETTLE_WINDOW_S = 50e-9


def crest_step(folder):
    forced, lines = crest_currents(folder, (0,))
    for conveyor in CONVEYORS:
        for case in ("rest",) + CREST_CASES[conveyor]:
            if (0, conveyor, case) not in forced:
                raise measure.MeasureError(f"crest_currents.txt does not list CCII{conveyor} {case}")
            time, x = read_columns(folder / f"step_ccii{conveyor}_{case}.dat", 2)
            ring = measure.ringing(time, x, STEP_START_S, SETTLE_WINDOW_S)
            if case.startswith("crest"):
                lines.append(("ring_pct", ring))
            lines.append((f"ring_ccii{conveyor}_{case}_pct", ring))
    return lines


def stimulus(folder):
    words = (folder / "stimulus.txt").read_text().split() if (folder / "stimulus.txt").is_file() else []
    if len(words) < 2:
        raise measure.MeasureError("stimulus.txt must give the tone frequency and its amplitude")
    return [float(word) for word in words]


def thd(folder):
    """THD at out in both ranges, and the level that the 300 mVpp source leaves at the in pin."""
    lines = []
    for index, span in enumerate(RANGES):
        time, out, pin = read_columns(folder / f"thd_r{index}.dat", 3)
        frequency = CORNER_HZ[span] / 5
        distortion = measure.thd(time, out, frequency)
        lines += [("thd_dbc", distortion), (f"thd_{span}_dbc", distortion),
                  (f"in_pp_{span}_mv", 2e3 * measure.tone(time, pin, frequency))]
    return lines


def function(folder):
    frequency, amplitude, ideal_db = stimulus(folder)
    time, out = read_columns(folder / "function.dat", 2)
    gain = 20 * np.log10(measure.tone(time, out, frequency) / amplitude)
    return [("gain_error_db", abs(gain - ideal_db)), ("tone_gain_db", gain)]


# The offset is read where out swings full scale in the narrow range. Runs at a fifth of
# the corner and near it are judged apart, so each place has its own figure.
HEADROOM_OFFSET_RUN = "c3_narrow"
HEADROOM_PLACES = {"fifth": "", "corner": "_corner"}


def headroom(folder):
    stacks = {}
    for stack, device in read_words(folder / "headroom_stacks.txt", "stack device"):
        stacks.setdefault(stack, []).append(device.lower())
    devices = [device for listed in stacks.values() for device in listed]
    margins = {place: {} for place in HEADROOM_PLACES}
    places = set()
    offset = None
    for run, frequency, place in read_words(folder / "headroom_runs.txt", "run frequency place"):
        if place not in HEADROOM_PLACES:
            raise measure.MeasureError(f"headroom_runs.txt: {place} is not a place of the tone")
        places.add(place)
        frequency = float(frequency)
        table = read_table(folder / f"headroom_{run}.dat")
        if "time" not in table:
            raise measure.MeasureError(f"headroom_{run}.dat has no time column")
        measured = 0
        for device in devices:
            vds, vdsat = (table.get(f"@m.{device}[{name}]") for name in ("vds", "vdsat"))
            if vds is None and vdsat is None:
                continue
            if vds is None or vdsat is None:
                raise measure.MeasureError(f"headroom_{run}.dat has only one of vds and vdsat for {device}")
            margin = measure.headroom(table["time"], vds, vdsat, frequency)
            margins[place][device] = min(margin, margins[place].get(device, np.inf))
            measured += 1
        if measured == 0:
            raise measure.MeasureError(f"headroom_{run}.dat holds none of the listed devices")
        if run == HEADROOM_OFFSET_RUN:
            if "out" not in table or "vocm" not in table:
                raise measure.MeasureError(f"headroom_{run}.dat lacks out or vocm")
            offset = measure.mean(table["time"], table["out"] - table["vocm"], frequency)
    lines = []
    if "fifth" not in places:
        raise measure.MeasureError("no run at a fifth of the corner")
    # the mismatch row leaves out the runs near the corner, and prints no figure for them
    for place, suffix in HEADROOM_PLACES.items():
        if place not in places:
            continue
        missing = [device for device in devices if device not in margins[place]]
        if missing:
            raise measure.MeasureError(f"no {place} run holds {', '.join(missing)}")
        stack_lines = [(f"margin_{stack}{suffix}_v", min(margins[place][device] for device in listed))
                       for stack, listed in stacks.items()]
        lines += stack_lines + [(f"headroom{suffix}_v", min(value for _, value in stack_lines))]
    if offset is None:
        raise measure.MeasureError(f"no {HEADROOM_OFFSET_RUN} run for the offset")
    lines.append(("offset_mv", abs(offset) * 1e3))
    return lines


# Eight periods are taken after sixteen, which leave the high-Q section settled in either range.
FULLSCALE_PERIODS = 8
FULLSCALE_CODES = (0, 3)


def fullscale(folder):
    lines = []
    for code in FULLSCALE_CODES:
        for index, span in enumerate(RANGES):
            case = f"c{code}_r{index}"
            rows = read_words(folder / f"fullscale_{case}.txt", "frequency amplitude")
            if len(rows) != 1:
                raise measure.MeasureError(f"fullscale_{case}.txt must give one tone")
            frequency, amplitude = (float(word) for word in rows[0])
            freq, gain = response(folder, f"fullscale_ac_{case}.dat")
            small_signal = measure.gain_at(freq, gain, frequency)
            table = read_table(folder / f"fullscale_{case}.dat")
            if not {"time", "out", "vocm"} <= table.keys():
                raise measure.MeasureError(f"fullscale_{case}.dat lacks time, out or vocm")
            time, out = table["time"], table["out"]
            swing = measure.tone(time, out, frequency, FULLSCALE_PERIODS)
            error = abs(20 * np.log10(swing / amplitude) - small_signal)
            distortion = measure.thd(time, out, frequency, FULLSCALE_PERIODS)
            offset = abs(measure.mean(time, out - table["vocm"], frequency, FULLSCALE_PERIODS)) * 1e3
            tag = f"{span}_c{code}"
            lines += [(f"gain_error_c{code}_db", error), (f"gain_error_{tag}_db", error),
                      ("thd_fs_dbc", distortion), (f"thd_fs_{tag}_dbc", distortion),
                      (f"out_pp_{tag}_mv", 2e3 * swing), ("offset_mv", offset), (f"offset_{tag}_mv", offset)]
    return lines



# The largest specified signal: codes 1 and 3, both ranges, each at 0.9 of its own corner.
# A case drives the smaller of 600 mVpp at out and 300 mVpp at the source.
OWN_CODES = (1, 3)
OWN_TONE = 0.9
OWN_OUT_PEAK_V = 0.3
OWN_SOURCE_PEAK_V = 0.15
# the deck reads the corner on its own grid, so its tone and level agree with ours to this
OWN_AGREEMENT = 3e-3


def stack_map(folder):
    stacks = {}
    for stack, device in read_words(folder / "headroom_stacks.txt", "stack device"):
        stacks.setdefault(stack, []).append(device.lower())
    return stacks


def stack_margins(table, stacks, frequency, name):
    """Smallest Vds less Vdsat of each stack over one record, as the headroom bench reads it."""
    margins = {}
    for stack, devices in stacks.items():
        for device in devices:
            vds, vdsat = (table.get(f"@m.{device}[{kind}]") for kind in ("vds", "vdsat"))
            if vds is None or vdsat is None:
                raise measure.MeasureError(f"{name} lacks vds or vdsat of {device}")
            margin = measure.headroom(table["time"], vds, vdsat, frequency)
            margins[stack] = min(margin, margins.get(stack, np.inf))
    return margins


def fullscale_own(folder):
    lines = []
    stacks = stack_map(folder)
    for index, span in enumerate(RANGES):
        for code in OWN_CODES:
            case, tag = f"c{code}_r{index}", f"{span}_c{code}"
            rows = read_words(folder / f"fullscale_own_{case}.txt", "frequency amplitude")
            if len(rows) != 1:
                raise measure.MeasureError(f"fullscale_own_{case}.txt must give one tone")
            frequency, amplitude = (float(word) for word in rows[0])

            # the corner of this run, and the tone and level that follow from it
            freq, gain = response(folder, f"fullscale_own_ac_{case}.dat")
            corner = measure.corner(freq, gain, gain[0])
            if abs(frequency / (OWN_TONE * corner) - 1) > OWN_AGREEMENT:
                raise measure.MeasureError(f"{case}: the tone at {frequency:g} Hz is not {OWN_TONE} of the {corner:g} Hz corner")
            freq, gain = response(folder, f"fullscale_own_tone_{case}.dat")
            small_signal = measure.gain_at(freq, gain, frequency)
            level = min(OWN_SOURCE_PEAK_V, OWN_OUT_PEAK_V / 10 ** (small_signal / 20))
            if abs(amplitude / level - 1) > OWN_AGREEMENT:
                raise measure.MeasureError(f"{case}: the source amplitude {amplitude:g} V is not the smaller of the two levels, {level:g} V")

            name = f"fullscale_own_{case}.dat"
            table = read_table(folder / name)
            if not {"time", "out", "vocm", "source"} <= table.keys():
                raise measure.MeasureError(f"{name} lacks time, out, vocm or source")
            time = table["time"]
            swing = measure.tone(time, table["out"], frequency, FULLSCALE_PERIODS)
            source = measure.tone(time, table["source"], frequency, FULLSCALE_PERIODS)
            error = abs(20 * np.log10(swing / source) - small_signal)
            distortion = measure.thd(time, table["out"], frequency, FULLSCALE_PERIODS)
            margins = stack_margins(table, stacks, frequency, name)
            least = min(margins, key=margins.get)
            lines += [("thd_dbc", distortion), (f"thd_{tag}_dbc", distortion),
                      ("gain_error_db", error), (f"gain_error_{tag}_db", error),
                      ("headroom_v", margins[least]), (f"headroom_{tag}_v", margins[least]),
                      (f"tone_{tag}_khz", frequency / 1e3), (f"corner_{tag}_khz", corner / 1e3),
                      (f"source_pp_{tag}_mv", 2e3 * source), (f"out_pp_{tag}_mv", 2e3 * swing)]
            lines += [(f"margin_{stack}_{tag}_v", value) for stack, value in margins.items()]
    return lines

# noise sources grouped by block; the first pattern that matches takes a device
NOISE_GROUPS = [
    ("source", r"^rsource$"),
    ("stage1_resistors", r"xs1\.xr"),
    ("x1_sink", r"xs1\.xcore\.xms\d\."),
    ("x1_output", r"xs1\.xcore\.xm(o|pc|nc)\d\."),
    ("x1_pair_and_mirror", r"xs1\.xcore\.xm([1-4t]|[12]c|ls|lp|c[pnsk])\."),
    ("x1_compensation", r"xs1\.xcore\.xr"),
    ("gain_array", r"xs1\.xcore\."),
    ("stage2", r"xs2\."),
    ("bias", r"xbias\."),
    ("load", r"xrl"),
]

CORE_DEVICE = re.compile(r"xs1\.xcore\.([^.]+)\.")


def core_role(nets, model):
    """The noise group of a core device, from its terminals on the schematic's net names."""
    if model.startswith(("sky130_fd_pr__res", "sky130_fd_pr__cap")):
        return "x1_compensation"
    drain, gate, source = nets[:3]
    ends = {drain, source}
    if gate == "gn" and "q" in ends:
        return "x1_sink"
    if "p" in ends or (gate == "nc" and "q" in ends):
        return "x1_output"
    # the class-AB control injects at gp and gn, as the mirror does at gp
    if gate in ("y", "fb", "vcg", "d2", "tb", "pb", "abp", "abn", "nl"):
        return "x1_pair_and_mirror"
    return "gain_array"


def core_roles(folder):
    """Each core instance's noise group, read from the ccii1_core netlist in cells.spice.

    The drawn core is simulated from its extraction, whose devices are renumbered, so
    they are grouped by what they connect to rather than by name.
    """
    path = folder / "cells.spice"
    if not path.is_file():
        return None
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(r"(?ims)^\.subckt\s+ccii1_core\b.*?$(.*?)^\.ends", text)
    if not body:
        return None
    roles = {}
    for line in body[1].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if word.lower().startswith("sky130_fd_pr__")), None)
        if model is None:
            raise measure.MeasureError(f"cells.spice: no kit model in core line {words[0]}")
        nets = [word.lower() for word in words[1:words.index(model)]]
        if len(nets) < 2:
            raise measure.MeasureError(f"cells.spice: core line {words[0]} has too few nets")
        roles[words[0].lower()] = core_role(nets + [""] * 3, model.lower())
    if not roles:
        raise measure.MeasureError("cells.spice: the ccii1_core netlist holds no device")
    return roles


# the band that the row integrates over, in Hz
NOISE_BAND_HZ = (1e3, 700e3)


def noise_band(folder):
    """The first and last frequency of the noise sweep, which ngspice's totals integrate between."""
    text = (folder / "noise_band.txt").read_text() if (folder / "noise_band.txt").is_file() else ""
    ends = []
    for name in ("lowest", "highest"):
        match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if not match:
            raise measure.MeasureError(f"noise_band.txt has no {name} frequency")
        try:
            ends.append(float(match[1]))
        except ValueError:
            raise measure.MeasureError(f"noise_band.txt gives {match[1]} as the {name} frequency") from None
    return tuple(ends)


def noise(folder):
    band = noise_band(folder)
    if any(abs(end - wanted) > 1e-3 * wanted for end, wanted in zip(band, NOISE_BAND_HZ)):
        raise measure.MeasureError(f"the noise sweep runs from {band[0]:g} to {band[1]:g} Hz, not over 1 kHz to 700 kHz")
    text = (folder / "noise_all.txt").read_text() if (folder / "noise_all.txt").is_file() else ""
    total = re.search(r"(?m)^\s*inoise_total\s*=\s*(\S+)", text)
    if not total:
        raise measure.MeasureError("noise_all.txt has no inoise_total")
    roles = core_roles(folder)
    shares = {name: 0.0 for name, _ in NOISE_GROUPS}
    shares["other"] = 0.0
    for name, value in re.findall(r"(?m)^\s*inoise_total[._](\S+?)\s*=\s*(\S+)", text):
        # components under a device's own total: a MOS's .id, .1overf ..., a resistor's _thermal, _1overf
        if re.search(r"\.msky130_fd_pr__\w+\.\w+$|_(1overf|thermal)$", name):
            continue
        device = re.sub(r"^[mr]\.", "", name.lower())
        core = CORE_DEVICE.search(device)
        if core and roles is not None:
            if core[1] not in roles:
                raise measure.MeasureError(f"{core[1]} is not in the core netlist of cells.spice")
            group = roles[core[1]]
        elif core and re.fullmatch(r"x\d+", core[1]):
            raise measure.MeasureError(f"{core[1]} is an extracted core device, and cells.spice is missing")
        else:
            group = next((group for group, pattern in NOISE_GROUPS if re.search(pattern, device)), "other")
        shares[group] += float(value) ** 2
    if shares["stage1_resistors"] <= 0:
        raise measure.MeasureError("the stage 1 poly resistors make no noise")
    lines = [("noise_uvrms", float(total[1]) * 1e6)]
    lines += [(f"share_{name}_uv", np.sqrt(power) * 1e6) for name, power in shares.items()]
    # what the groups leave of ngspice's total, near zero when every device is counted
    listed = sum(shares.values())
    lines.append(("share_unlisted_uv", np.sqrt(max(float(total[1]) ** 2 - listed, 0.0)) * 1e6))
    return lines


# class-AB bias: Iq's design value, the supplies swept and x1's peak current
IQ_DESIGN_UA = 5.0
CLASSAB_SUPPLIES = (1.62, 1.8, 1.98)
CLASSAB_CONVEYORS = ("ccii1", "ccii2")
PEAK_UA = 46.0


def supply_tag(supply):
    return f"{supply:.2f}".rstrip("0").replace(".", "v")


def classab_supply(word, path):
    supply = float(word)
    match = [value for value in CLASSAB_SUPPLIES if abs(value - supply) < 1e-6]
    if not match:
        raise measure.MeasureError(f"{path}: {word} V is not one of the swept supplies")
    return match[0]


def classab_bias(folder):
    """Iq of each conveyor's units against its design value, the replica stacks' room and
    the weaker row of CCII1 while x1 carries its peak, at each supply."""
    path = folder / "classab_bias.txt"
    rows = read_words(path, "conveyor supply iq_p_ua iq_n_ua control_p_ua control_n_ua abp_room_v abn_room_v")
    idle = {}
    for conveyor, supply, *values in rows:
        if conveyor not in CLASSAB_CONVEYORS:
            raise measure.MeasureError(f"{path}: {conveyor} is not a conveyor")
        key = (conveyor, classab_supply(supply, path))
        if key in idle:
            raise measure.MeasureError(f"{path}: {conveyor} at {supply} V is given twice")
        idle[key] = [float(value) for value in values]
        if not np.all(np.isfinite(idle[key])):
            raise measure.MeasureError(f"{path}: {conveyor} at {supply} V holds a value that is not finite")
    missing = [f"{conveyor} at {supply} V" for conveyor in CLASSAB_CONVEYORS for supply in CLASSAB_SUPPLIES
               if (conveyor, supply) not in idle]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")

    path = folder / "classab_peak.txt"
    peaks = {}
    for supply, peak, unit_p, unit_n in read_words(path, "supply peak_ua unit_p_ua unit_n_ua"):
        key = (classab_supply(supply, path), float(peak))
        if key[1] not in (0.0, PEAK_UA, -PEAK_UA):
            raise measure.MeasureError(f"{path}: {peak} uA is not x1's peak")
        peaks[key] = (float(unit_p), float(unit_n))
        if not np.all(np.isfinite(peaks[key])):
            raise measure.MeasureError(f"{path}: the units at {peak} uA and {supply} V are not finite")
    missing = [f"{peak:g} uA at {supply} V" for supply in CLASSAB_SUPPLIES for peak in (0.0, PEAK_UA, -PEAK_UA)
               if (supply, peak) not in peaks]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")

    lines = []
    for conveyor in CLASSAB_CONVEYORS:
        for supply in CLASSAB_SUPPLIES:
            iq_p, iq_n, control_p, control_n, abp_room, abn_room = idle[conveyor, supply]
            if min(iq_p, iq_n) <= 0:
                raise measure.MeasureError(f"{conveyor} at {supply} V has a unit with no idle current")
            tag = f"{conveyor}_{supply_tag(supply)}"
            lines += [("iq_ratio", iq_p / IQ_DESIGN_UA), ("iq_ratio", iq_n / IQ_DESIGN_UA),
                      (f"iq_p_{tag}_ua", iq_p), (f"iq_n_{tag}_ua", iq_n),
                      (f"control_p_{tag}_ua", control_p), (f"control_n_{tag}_ua", control_n),
                      ("room_v", abp_room), ("room_v", abn_room),
                      (f"abp_room_{tag}_v", abp_room), (f"abn_room_{tag}_v", abn_room)]

    # x sources its peak through the PMOS row, so the NMOS row is the weaker one, and the
    # other way round; each is taken against its own idle current in the same sweep
    for supply in CLASSAB_SUPPLIES:
        quiet_p, quiet_n = peaks[supply, 0.0]
        if min(quiet_p, quiet_n) <= 0:
            raise measure.MeasureError(f"CCII1 at {supply} V has a unit with no idle current")
        weak_n = peaks[supply, PEAK_UA][1] / quiet_n
        weak_p = peaks[supply, -PEAK_UA][0] / quiet_p
        tag = supply_tag(supply)
        lines += [("weak_row_ratio", min(weak_p, weak_n)),
                  (f"weak_p_sinking_{tag}", weak_p), (f"weak_n_sourcing_{tag}", weak_n)]
    return lines


BENCHES = {"ac": ac, "loop": loop, "thd": thd, "function": function, "noise": noise,
           "headroom": headroom, "fullscale": fullscale, "fullscale_own": fullscale_own,
           "classab_bias": classab_bias, "crest_step": crest_step}


def main(argv, benches=BENCHES, module="ikabb.figures"):
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        lines = benches[argv[1]](folder)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
