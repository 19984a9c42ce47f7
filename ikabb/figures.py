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
        lines += [("step_db", gains[span, code + 1] - gains[span, code]) for code in range(3)]
    lines += [("range_ratio", f3["wide", code] / f3["narrow", code]) for code in CODES]
    return lines


def loop(folder):
    lines = []
    for name in sorted(path.name for path in folder.glob("loop_*.dat")):
        freq, real, imag = read_columns(folder / name, 3)
        margin, unity = measure.phase_margin(freq, real + 1j * imag)
        tag = name[len("loop_"):-len(".dat")]
        lines += [("pm_deg", margin), (f"ugf_{tag}_mhz", unity / 1e6), (f"pm_{tag}_deg", margin)]
    if len(lines) != 24:
        raise measure.MeasureError(f"expected 8 loop records, found {len(lines) // 3}")
    return lines


def stimulus(folder):
    words = (folder / "stimulus.txt").read_text().split() if (folder / "stimulus.txt").is_file() else []
    if len(words) < 2:
        raise measure.MeasureError("stimulus.txt must give the tone frequency and its amplitude")
    return [float(word) for word in words]


def thd(folder):
    lines = []
    for index, span in enumerate(RANGES):
        time, out = read_columns(folder / f"thd_r{index}.dat", 2)
        frequency = CORNER_HZ[span] / 5
        distortion = measure.thd(time, out, frequency)
        lines += [("thd_dbc", distortion), (f"thd_{span}_dbc", distortion)]
    return lines


def function(folder):
    frequency, amplitude, ideal_db = stimulus(folder)
    time, out = read_columns(folder / "function.dat", 2)
    gain = 20 * np.log10(measure.tone(time, out, frequency) / amplitude)
    return [("gain_error_db", abs(gain - ideal_db)), ("tone_gain_db", gain)]


# noise sources grouped by block; the first pattern that matches takes a device
NOISE_GROUPS = [
    ("source", r"^rsource$"),
    ("stage1_resistors", r"xs1\.xr"),
    ("x1_sink", r"xs1\.xcore\.xms\d\."),
    ("x1_output", r"xs1\.xcore\.xm(o|pc|nc)\d\."),
    ("x1_pair_and_mirror", r"xs1\.xcore\.xm[1-4t]\."),
    ("x1_compensation", r"xs1\.xcore\.xr"),
    ("gain_array", r"xs1\.xcore\."),
    ("stage2", r"xs2\."),
    ("bias", r"xbias\."),
    ("load", r"xrl"),
]


def noise(folder):
    text = (folder / "noise_all.txt").read_text() if (folder / "noise_all.txt").is_file() else ""
    total = re.search(r"(?m)^\s*inoise_total\s*=\s*(\S+)", text)
    if not total:
        raise measure.MeasureError("noise_all.txt has no inoise_total")
    shares = {name: 0.0 for name, _ in NOISE_GROUPS}
    shares["other"] = 0.0
    for name, value in re.findall(r"(?m)^\s*inoise_total[._](\S+?)\s*=\s*(\S+)", text):
        # components under a device's own total: a MOS's .id, .1overf ..., a resistor's _thermal, _1overf
        if re.search(r"\.msky130_fd_pr__\w+\.\w+$|_(1overf|thermal)$", name):
            continue
        device = re.sub(r"^[mr]\.", "", name.lower())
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


BENCHES = {"ac": ac, "loop": loop, "thd": thd, "function": function, "noise": noise}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m ikabb.figures {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        lines = BENCHES[argv[1]](folder)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
