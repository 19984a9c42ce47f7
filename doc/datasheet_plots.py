"""Runs the datasheet benches one corner at a time, then draws the datasheet's plots and writes doc/datasheet_figures.md."""

import argparse
import datetime
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

from ikabb import datasheet, figures, measure  # noqa: E402
from ikabb.measure import MeasureError  # noqa: E402

CONFIG = "signoff/datasheet/datasheet.toml"
RUNS = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
SCRIPT = "doc/datasheet_plots.py"

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_low_rc", "ff_hot_high_rc"]
MISMATCH_CORNERS = ["tt", "ss_cold_low_rc", "ff_hot_high_rc"]
MISMATCH_SAMPLES = 20
NOISE_TEMPS = [27, 85]
RANGES = figures.RANGES
CODES = list(figures.CODES)

# the specification's corner windows and THD limits
WINDOW_KHZ = {"narrow": (490, 910), "wide": (1960, 3640)}
THD_LIMIT_DBC = -46
THD_STRETCH_DBC = -55
FULL_SCALE_MVPP = 600

# what the runs read besides the kit
CIRCUIT_FILES = ["spice", "xschem", "layout", "benches", "signoff"]

SOURCE = "channel with the extracted core (ccii1_core, capacitance only), every other cell from its schematic"
COLOURS = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd"]


# Runs

def command(bench, corner, samples=0, at=None):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    if at:
        words += ["--at", at]
    return words


def label(corner, samples=0):
    return f"{corner}_mismatch" if samples else corner


def simulate(bench, corner, samples=0, at=None):
    """One signoff sim run, whose folder is copied aside because the next run of the bench empties it."""
    words = command(bench, corner, samples, at)
    print(" ".join(words), flush=True)
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"{' '.join(words)} failed with exit code {result.returncode}")
    source = ROOT / "build" / "signoff" / f"datasheet.sim.{bench}" / "spec" / bench
    target = RUNS / bench / label(corner, samples)
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target)
    (target / "command.txt").write_text(" ".join(words) + "\n")


def run_all():
    # Mismatch samples run in parallel under signoff, so every run is held to two CPUs.
    os.sched_setaffinity(0, sorted(os.sched_getaffinity(0))[:2])
    RUNS.mkdir(parents=True, exist_ok=True)
    simulated = checkout()
    for corner in CORNERS:
        for bench in ("ac", "fullscale", "fullscale_fifth", "startup"):
            simulate(bench, corner)
    for corner in MISMATCH_CORNERS:
        simulate("ac", corner, MISMATCH_SAMPLES)
    simulate("thd_level", "tt")
    simulate("fullscale_frequency", "tt")
    simulate("noise_spectrum", "tt", at="temp=" + ",".join(str(temp) for temp in NOISE_TEMPS))
    (RUNS / "date.txt").write_text(f"{datetime.date.today().isoformat()} at {simulated}\n")


def checkout():
    """The commit that the runs simulated, and any circuit or bench file that differed from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--", *CIRCUIT_FILES).splitlines()]
    return f"commit {commit}" + (f" with local changes to {', '.join(changed)}" if changed else "")


# Reading the runs

def folders(bench, corner, samples=0):
    """The run folders of one copied run: the nominal one first, then the samples or the temperatures."""
    base = RUNS / bench / label(corner, samples)
    found = sorted(path for path in base.glob(f"{corner}*") if path.is_dir())
    if not found:
        raise MeasureError(f"no run of {bench} at {corner} under {base}; run without --no-sim first")
    for folder in found:
        cells = folder / "cells.spice"
        if not cells.is_file() or "ccii1_core, extracted by Magic" not in cells.read_text():
            raise MeasureError(f"{folder} did not simulate the extracted core")
    return found


def run_name(bench, corner, samples=0, quoted=True):
    text = (RUNS / bench / label(corner, samples) / "command.txt").read_text().strip()
    return f"`{text}`" if quoted else text


def ac_figures(folder):
    values = {}
    for name, value in figures.ac(folder):
        values.setdefault(name, []).append(value)
    return values


def ac_response(folder, span, code):
    freq, real, imag = figures.read_columns(folder / f"ac_r{RANGES.index(span)}_c{code}.dat", 3)
    return freq, real + 1j * imag


def fullscale_figures(bench, corner):
    return dict(figures.fullscale(folders(bench, corner)[0]))


# Plots

def footer(figure, run):
    figure.text(0.01, 0.035, f"Generated by {SCRIPT} from {run}", fontsize=7, color="0.3")
    figure.text(0.01, 0.01, f"Source: the {SOURCE}.", fontsize=7, color="0.3")


def log_ticks(axis, ticks):
    axis.set_xticks(ticks)
    axis.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.xaxis.set_minor_formatter(ticker.NullFormatter())


def save(figure, name):
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


def plot_codes():
    folder = folders("ac", "tt")[0]
    figure, axes = plt.subplots(1, 2, figsize=(9, 6), sharey=True)
    for axis, span in zip(axes, RANGES):
        for code in CODES:
            freq, response = ac_response(folder, span, code)
            axis.semilogx(freq, 20 * np.log10(np.abs(response)), color=COLOURS[code], label=f"code {code} ({6 * code} dB)")
        axis.set_title(f"{span} range")
        axis.set_xlabel("frequency (Hz)")
        axis.set_xlim(1e3, 30e6)
        axis.set_ylim(-80, 25)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gain from the source to out (dB)")
    axes[0].legend(loc="lower left")
    figure.suptitle("Frequency response at every gain code, tt")
    footer(figure, run_name("ac", "tt", quoted=False))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_response_codes.png")


def plot_corners():
    figure, axes = plt.subplots(1, 2, figsize=(9, 6), sharey=True)
    limits = {"narrow": (50e3, 5e6), "wide": (200e3, 20e6)}
    for axis, span in zip(axes, RANGES):
        low, high = WINDOW_KHZ[span]
        axis.axvspan(low * 1e3, high * 1e3, color="0.85", label=f"corner window, {low} to {high} kHz")
        for colour, corner in zip(COLOURS, CORNERS):
            freq, response = ac_response(folders("ac", corner)[0], span, 0)
            gain = 20 * np.log10(np.abs(response))
            gain -= measure.gain_at(freq, gain, 10e3)
            axis.semilogx(freq, gain, color=colour, label=corner)
        axis.axhline(-3, color="0.4", linestyle="--", linewidth=0.8, label="-3 dB")
        axis.legend(loc="lower left", fontsize=8)
        axis.set_title(f"{span} range, code 0")
        axis.set_xlabel("frequency (Hz)")
        axis.set_xlim(*limits[span])
        axis.set_ylim(-30, 4)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gain against its value at 10 kHz (dB)")
    figure.suptitle("Response over the five corners, code 0")
    footer(figure, run_name("ac", "tt", quoted=False).replace("tt", "CORNER") + ", at each corner")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_response_corners.png")


def thd_records():
    return datasheet.thd_level_records(folders("thd_level", "tt")[0])


def plot_thd(records):
    figure, axes = plt.subplots(1, 2, figsize=(9, 6), sharey=True)
    for colour, span in zip(COLOURS, RANGES):
        zero = [record for record in records if record["range"] == span and record["code"] == 0]
        top = [record for record in records if record["range"] == span and record["code"] == 3]
        axes[0].semilogx([2e3 * record["source_v"] for record in zero], [record["thd_dbc"] for record in zero],
                         "o-", color=colour, label=f"{span}, {datasheet.TONE_HZ[span] / 1e3:.0f} kHz")
        axes[1].semilogx([2e3 * record["out_v"] for record in top], [record["thd_dbc"] for record in top],
                         "o-", color=colour, label=f"{span}, {datasheet.TONE_HZ[span] / 1e3:.0f} kHz")
    log_ticks(axes[0], [50, 100, 200, 300, 400, 600])
    log_ticks(axes[1], [75, 100, 200, 300, 600, 1000])
    axes[0].set_title("0 dB gain")
    axes[0].set_xlabel("source swing (mVpp)")
    axes[1].set_title("18 dB gain")
    axes[1].set_xlabel("swing at out (mVpp)")
    axes[1].axvline(FULL_SCALE_MVPP, color="0.4", linestyle=":", linewidth=0.8, label="full scale")
    for axis in axes:
        axis.axhline(THD_LIMIT_DBC, color="#d62728", linestyle="--", linewidth=0.8, label="-46 dBc (specification)")
        axis.axhline(THD_STRETCH_DBC, color="0.4", linestyle="--", linewidth=0.8, label="-55 dBc (stretch)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(loc="upper left", fontsize=8)
    axes[0].set_ylabel("THD, harmonics 2 to 9 (dBc)")
    figure.suptitle("THD against level at one fifth of the corner, tt")
    footer(figure, run_name("thd_level", "tt", quoted=False))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_thd_level.png")


def fullscale_frequency_records():
    return datasheet.fullscale_frequency_records(folders("fullscale_frequency", "tt")[0])


def plot_fullscale_frequency(records):
    figure, axes = plt.subplots(1, 2, figsize=(9, 6), sharey=True)
    for axis, span in zip(axes, RANGES):
        for code, colour in ((0, COLOURS[0]), (3, COLOURS[3])):
            tones = sorted((record for record in records if record["range"] == span and record["code"] == code),
                           key=lambda record: record["frequency"])
            axis.semilogx([record["frequency"] / 1e3 for record in tones], [record["thd_dbc"] for record in tones],
                          "o-", color=colour, label=f"code {code} ({6 * code} dB)")
        corner_khz = figures.CORNER_HZ[span] / 1e3
        log_ticks(axis, [round(corner_khz * share) for share in (0.2, 0.4, 0.6, 0.9)])
        axis.axhline(THD_LIMIT_DBC, color="#d62728", linestyle="--", linewidth=0.8, label="-46 dBc (specification)")
        axis.axhline(THD_STRETCH_DBC, color="0.4", linestyle="--", linewidth=0.8, label="-55 dBc (stretch)")
        axis.set_title(f"{span} range")
        axis.set_xlabel("tone frequency (kHz)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(loc="lower right", fontsize=8)
    axes[0].set_ylabel("THD, harmonics 2 to 9 (dBc)")
    figure.suptitle(f"THD of {FULL_SCALE_MVPP} mVpp at out against frequency, tt")
    footer(figure, run_name("fullscale_frequency", "tt", quoted=False))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_fullscale_thd.png")


def noise_runs():
    """Each temperature's spectra by range, and ngspice's own integral over the specification's band."""
    runs = {}
    for folder in folders("noise_spectrum", "tt"):
        if "_temp_" not in folder.name:
            raise MeasureError(f"{folder.name} names no temperature")
        temp = float(folder.name.split("_temp_")[-1])
        runs[temp] = datasheet.noise_spectra(folder)
        runs[temp]["band"] = datasheet.noise_integral(folder)
    if sorted(runs) != sorted(float(temp) for temp in NOISE_TEMPS):
        raise MeasureError(f"noise runs at {sorted(runs)} C, expected {NOISE_TEMPS}")
    return runs


def plot_noise(runs):
    figure, axis = plt.subplots(figsize=(9, 6))
    for colour, span in zip(COLOURS, RANGES):
        for temp, style in zip(sorted(runs), ("-", "--")):
            freq, density = runs[temp][span]
            axis.loglog(freq, density * 1e9, style, color=colour, label=f"{span}, {temp:.0f} C")
    axis.axvline(700e3, color="0.4", linestyle=":", linewidth=0.8, label="700 kHz")
    axis.set_xlim(1e3, 10e6)
    axis.set_ylim(10, 1e4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise density (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper left")
    figure.suptitle("Input-referred noise at 18 dB gain, tt")
    footer(figure, run_name("noise_spectrum", "tt", quoted=False))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_noise.png")


# Figures table

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def fullscale_section():
    rows = []
    for corner in CORNERS:
        fifth = fullscale_figures("fullscale_fifth", corner)
        near = fullscale_figures("fullscale", corner)
        for code in (0, 3):
            rows.append([corner, f"{code} ({6 * code} dB)"]
                        + [f"{values[f'thd_fs_{span}_c{code}_dbc']:.1f}" for values in (fifth, near) for span in RANGES]
                        + [f"{near[f'gain_error_{span}_c{code}_db']:.2f}" for span in RANGES])
    lines = ["## Full-scale distortion", "",
             "A tone sized for 600 mVpp at out from the small-signal gain at its own frequency, at codes 0 and 3. "
             "The tones are 140 kHz and 560 kHz (one fifth of the corner), then 630 kHz and 2.52 MHz (0.9 of it). "
             "The gain error is the full-scale tone's gain near the corner against the small-signal gain.", ""]
    lines += table(["Corner", "Code", "THD at 140 kHz, narrow (dBc)", "THD at 560 kHz, wide (dBc)",
                    "THD at 630 kHz, narrow (dBc)", "THD at 2.52 MHz, wide (dBc)",
                    "Gain error at 630 kHz (dB)", "Gain error at 2.52 MHz (dB)"], rows)
    lines += ["", f"Runs: {run_name('fullscale_fifth', 'tt')} and {run_name('fullscale', 'tt')}, each at every corner.", ""]
    return lines


def group_delay_section():
    folder = folders("ac", "tt")[0]
    values = ac_figures(folder)
    rows = []
    for index, span in enumerate(RANGES):
        freq, response = ac_response(folder, span, 0)
        delay = datasheet.group_delay(freq, response)
        corner = values[f"f3db_{span}_khz"][0] * 1e3
        band = freq <= corner
        low = float(np.interp(np.log(10e3), np.log(freq), delay))
        rows.append([span, f"{corner / 1e3:.0f}", f"{low * 1e6:.3f}", f"{delay[band].max() * 1e6:.3f}",
                     f"{freq[band][np.argmax(delay[band])] / 1e3:.0f}", f"{(delay[band].max() - delay[band].min()) * 1e6:.3f}"])
    lines = ["## Group delay", "",
             "Group delay from the phase of the code 0 response at tt, from 1 kHz up to the -3 dB corner.", ""]
    lines += table(["Range", "Corner (kHz)", "At 10 kHz (us)", "Greatest below the corner (us)",
                    "Where (kHz)", "Variation up to the corner (us)"], rows)
    lines += ["", f"Run: {run_name('ac', 'tt')}.", ""]
    return lines


def gain_error_section():
    rows = []
    for corner in CORNERS:
        values = ac_figures(folders("ac", corner)[0])
        rows.append([corner] + [f"{values[f'gain_{span}_c{code}_db'][0] - 6 * code:+.2f}" for span in RANGES for code in CODES])
    lines = ["## Gain error", "",
             "Gain at 10 kHz from the source to out, less 0, 6, 12 and 18 dB for codes 0 to 3.", ""]
    lines += table(["Corner"] + [f"{span} c{code} (dB)" for span in RANGES for code in CODES], rows)
    lines += ["", f"Runs: {run_name('ac', 'tt')}, at every corner.", ""]
    return lines


def mismatch_section():
    rows = []
    for corner in MISMATCH_CORNERS:
        samples = [folder for folder in folders("ac", corner, MISMATCH_SAMPLES) if "_sample_" in folder.name]
        if len(samples) != MISMATCH_SAMPLES:
            raise MeasureError(f"{len(samples)} mismatch samples at {corner}, expected {MISMATCH_SAMPLES}")
        corners = [ac_figures(folder) for folder in samples]
        for span in RANGES:
            lowest = [min(values[f"f3db_{span}_khz"]) for values in corners]
            highest = [max(values[f"f3db_{span}_khz"]) for values in corners]
            side = datasheet.spread(lowest, highest, *WINDOW_KHZ[span])
            rows.append([corner, span, f"{side['mean']:.1f}", f"{side['sigma']:.2f}", f"{side['limit']}",
                         f"{side['room']:.0f}"])
    lines = ["## Corner spread under mismatch", "",
             f"The -3 dB corner under {MISMATCH_SAMPLES} mismatch samples with the fixed seed. "
             "Each sample's lowest corner over the four codes is held against the window's lower end "
             "and its highest against the upper end, and the nearer end is given. Sigma is the sample's (n - 1).", ""]
    lines += table(["Corner", "Range", "Mean (kHz)", "Sigma (kHz)", "Nearer limit (kHz)", "Room (sigma)"], rows)
    lines += ["", f"Runs: {run_name('ac', 'tt', MISMATCH_SAMPLES)}, and the same at ss_cold_low_rc and ff_hot_high_rc.", ""]
    return lines


def level_text(value, highest):
    return f"{value:.0f}" if value is not None else f"above {highest:.0f} (not reached)"


def input_range_section(records):
    rows = []
    for span in RANGES:
        zero = [record for record in records if record["range"] == span and record["code"] == 0]
        levels = np.array([2e3 * record["source_v"] for record in zero])
        thd_level = datasheet.crossing(levels, [record["thd_dbc"] for record in zero], THD_LIMIT_DBC)
        compressed = datasheet.compression(levels, [record["gain_db"] for record in zero])
        top = [record for record in records if record["range"] == span and record["code"] == 3]
        swings = np.array([2e3 * record["out_v"] for record in top])
        out_level = datasheet.crossing(swings, [record["thd_dbc"] for record in top], THD_LIMIT_DBC)
        rows.append([span, f"{datasheet.TONE_HZ[span] / 1e3:.0f}", level_text(thd_level, levels[-1]),
                     level_text(compressed, levels[-1]), level_text(out_level, swings[-1])])
    lines = ["## Input range", "",
             "The source swing (behind 1 kohm) at which THD reaches -46 dBc or the gain moves 1 dB from its "
             "small-signal value at 0 dB gain, and the swing at out at which THD reaches -46 dBc at 18 dB gain, "
             "interpolated on a log axis between the swept levels at tt.", ""]
    lines += table(["Range", "Tone (kHz)", "THD -46 dBc, 0 dB (mVpp at the source)",
                    "1 dB gain change, 0 dB (mVpp at the source)", "THD -46 dBc, 18 dB (mVpp at out)"], rows)
    lines += ["", f"Run: {run_name('thd_level', 'tt')}.", ""]
    return lines


def noise_section(runs):
    rows = []
    for temp in sorted(runs):
        for span in RANGES:
            freq, density = runs[temp][span]
            low, high = datasheet.NOISE_BAND_HZ[span]
            spot = [datasheet.density_at(freq, density, frequency) * 1e9 for frequency in (10e3, 100e3)]
            rows.append([f"{temp:.0f}", span, f"{spot[0]:.1f}", f"{spot[1]:.1f}",
                         f"{low / 1e3:.0f} kHz to {high / 1e3:.0f} kHz", f"{datasheet.band_rms(freq, density, low, high) * 1e6:.1f}"])
    lines = ["## Input noise", "",
             "Input-referred noise at 18 dB gain from .noise, integrated from the density as a power law "
             "between the simulated points (20 a decade).", ""]
    lines += table(["Temperature (C)", "Range", "At 10 kHz (nV/rtHz)", "At 100 kHz (nV/rtHz)", "Band", "Integrated (uVrms)"], rows)
    bands = " and ".join(f"{runs[temp]['band'] * 1e6:.1f} uVrms at {temp:.0f} C" for temp in sorted(runs))
    lines += ["", "ngspice's own integral in the narrow range, on a linear grid that ends at 700 kHz exactly, "
              f"is {bands}.", "", f"Run: {run_name('noise_spectrum', 'tt')}.", ""]
    return lines


def startup_section():
    rows = []
    for corner in CORNERS:
        folder = folders("startup", corner)[0]
        settled, after_ramp = datasheet.startup_times(folder)
        rows.append([corner, f"{settled * 1e6:.1f}", f"{after_ramp * 1e6:.1f}"])
    lines = ["## Start-up", "",
             "The supply ramps from 0 V over 10 us with no tone, the gain pins rise to code 3 at the end of the "
             "ramp, and the narrow range is selected. The time is taken until out stays within 1 % of its final "
             "value (the mean of the last 40 us of a 200 us record). A negative time from the end of the ramp means that out "
             "has settled before the supply reaches its final value.", ""]
    lines += table(["Corner", "From the start of the ramp (us)", "From the end of the ramp (us)"], rows)
    lines += ["", f"Runs: {run_name('startup', 'tt')}, at every corner.", ""]
    return lines


def write_figures(records, noise):
    date = (RUNS / "date.txt").read_text().strip()
    lines = [f"Generated by {SCRIPT} from the `signoff sim {CONFIG}` runs of {date}, named under each table.",
             "", "# ikabb datasheet figures", "",
             f"Every figure below comes from the {SOURCE}, with junction areas and estimated wire loads.", ""]
    for section in (fullscale_section(), group_delay_section(), gain_error_section(), mismatch_section(),
                    input_range_section(records), noise_section(noise), startup_section()):
        lines += section
    (DOC / "datasheet_figures.md").write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-sim", action="store_true", help="draw from the runs already under build/datasheet")
    arguments = parser.parse_args()
    if not arguments.no_sim:
        run_all()
    try:
        records = thd_records()
        noise = noise_runs()
        plot_codes()
        plot_corners()
        plot_thd(records)
        plot_fullscale_frequency(fullscale_frequency_records())
        plot_noise(noise)
        write_figures(records, noise)
    except (MeasureError, OSError) as error:
        raise SystemExit(f"Error: {error}")


if __name__ == "__main__":
    main()
