"""Datasheet figures that no sign-off row holds; run as a signoff post script of the datasheet benches.

    python3 -m ikabb.datasheet BENCH [FOLDER]
"""

import re
import sys
from pathlib import Path

import numpy as np

from ikabb import figures, measure
from ikabb.measure import MeasureError

RANGES = figures.RANGES
TONE_HZ = {span: corner / 5 for span, corner in figures.CORNER_HZ.items()}

# the specification's band for input noise, and the same band scaled to the wide range
NOISE_BAND_HZ = {"narrow": (1e3, 700e3), "wide": (1e3, 2.8e6)}


def _finite(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if len({len(array) for array in arrays}) != 1:
        raise MeasureError("columns differ in length")
    for array in arrays:
        if len(array) < 2 or not np.all(np.isfinite(array)):
            raise MeasureError("record is empty or holds a non-finite value")
    return arrays


def group_delay(freq, response):
    """Group delay in seconds at each frequency, from the unwrapped phase of a complex response."""
    freq, real, imag = _finite(freq, np.real(response), np.imag(response))
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    phase = np.unwrap(np.arctan2(imag, real))
    return -np.gradient(phase, 2 * np.pi * freq)


def crossing(levels, values, limit):
    """Lowest level at which values rise through limit, interpolated on a log level axis.

    None when the sweep never reaches the limit. A sweep that starts past the limit
    brackets nothing, so it raises.
    """
    levels, values = _finite(levels, values)
    if np.any(levels <= 0) or np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must be positive and rise")
    if values[0] >= limit:
        raise MeasureError("the lowest level is already past the limit")
    above = np.nonzero(values >= limit)[0]
    if len(above) == 0:
        return None
    k = above[0]
    x0, x1 = np.log(levels[k - 1]), np.log(levels[k])
    t = (limit - values[k - 1]) / (values[k] - values[k - 1])
    return float(np.exp(x0 + t * (x1 - x0)))


def compression(levels, gains_db, drop_db=1.0):
    """Level at which the gain has moved drop_db from its value at the lowest level, either way."""
    levels, gains_db = _finite(levels, gains_db)
    return crossing(levels, np.abs(gains_db - gains_db[0]), drop_db)


def spread(lowest, highest, low, high):
    """Mean and sigma of a figure under mismatch, and its room to the nearer limit in sigmas.

    lowest and highest hold each sample's least and greatest value (over the gain codes,
    say); the room to low is taken from the first and the room to high from the second.
    """
    lowest, highest = _finite(lowest, highest)
    sides = []
    for values, limit, sign in ((lowest, low, 1), (highest, high, -1)):
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        if sigma <= 0:
            raise MeasureError("the samples do not spread")
        sides.append({"mean": mean, "sigma": sigma, "limit": limit, "room": sign * (mean - limit) / sigma})
    return min(sides, key=lambda side: side["room"])


def settle_time(time, signal, tolerance=0.01, tail=0.2):
    """Time after which a record stays within tolerance of its final value.

    The final value is the mean of the record's last tail share. A record still outside
    the band in that share has not settled, so it raises.
    """
    time, signal = _finite(time, signal)
    final_part = time >= time[-1] - tail * (time[-1] - time[0])
    final = float(np.mean(signal[final_part]))
    band = tolerance * abs(final)
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    k = outside[-1]
    if final_part[k] or k == len(time) - 1:
        raise MeasureError("the record has not settled before its end")
    error0, error1 = abs(signal[k] - final), abs(signal[k + 1] - final)
    t = (error0 - band) / (error0 - error1)
    return float(time[k] + t * (time[k + 1] - time[k]))


def band_rms(freq, density, low, high, points=4001):
    """Root of the integrated square of a noise density between two frequencies.

    The density is interpolated as a power law between the simulated points.
    """
    freq, density = _finite(freq, density)
    if np.any(density <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("density must be positive on rising frequencies")
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"{low:g} to {high:g} Hz is outside the sweep")
    grid = np.logspace(np.log10(low), np.log10(high), points)
    power = np.exp(np.interp(np.log(grid), np.log(freq), 2 * np.log(density)))
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


def density_at(freq, density, frequency):
    """A noise density at one frequency, interpolated as a power law."""
    freq, density = _finite(freq, density)
    if np.any(density <= 0) or not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"no positive density at {frequency:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(freq), np.log(density))))


# Folder readers

def thd_level_records(folder):
    """Each tone of the thd_level bench as range, code, source peak (V), out peak (V), gain (dB) and THD (dBc)."""
    folder = Path(folder)
    records = []
    for span_index, code, millivolts in figures.read_words(folder / "thd_level.txt", "range code millivolts"):
        span = RANGES[int(span_index)]
        time, out = figures.read_columns(folder / f"thd_level_r{span_index}_c{code}_{millivolts}.dat", 2)
        peak = float(millivolts) * 1e-3
        swing = measure.tone(time, out, TONE_HZ[span])
        records.append({"range": span, "code": int(code), "source_v": peak, "out_v": swing,
                        "gain_db": 20 * np.log10(swing / peak),
                        "thd_dbc": measure.thd(time, out, TONE_HZ[span])})
    return records


def thd_level(folder):
    lines = []
    for record in thd_level_records(folder):
        tag = f"{record['range']}_c{record['code']}_{2e3 * record['source_v']:.0f}mvpp"
        lines += [(f"thd_{tag}_dbc", record["thd_dbc"]), (f"gain_{tag}_db", record["gain_db"])]
    return lines


# 600 mVpp at out, read over the last periods as the fullscale bench reads them
FULL_SCALE_PEAK_V = 0.3


def fullscale_frequency_records(folder):
    """Each tone of the fullscale_frequency bench as range, code, share of the corner, frequency (Hz),
    source peak (V), out peak (V), gain change (dB) and THD (dBc).

    The deck sizes each source from the small-signal gain at its tone, so out's peak against
    0.3 V is the large-signal gain against the small-signal one.
    """
    folder = Path(folder)
    records = []
    for row in figures.read_words(folder / "fullscale_frequency.txt", "range code share frequency amplitude"):
        span_index, code, share = row[:3]
        try:
            span, frequency, peak = RANGES[int(span_index)], float(row[3]), float(row[4])
        except (ValueError, IndexError):
            raise MeasureError(f"fullscale_frequency.txt has a garbled row: {' '.join(row)}") from None
        table = figures.read_table(folder / f"fullscale_frequency_r{span_index}_c{code}_{share}.dat")
        if not {"time", "out"} <= table.keys():
            raise MeasureError(f"fullscale_frequency_r{span_index}_c{code}_{share}.dat lacks time or out")
        time, out = table["time"], table["out"]
        swing = measure.tone(time, out, frequency, figures.FULLSCALE_PERIODS)
        records.append({"range": span, "code": int(code), "share": float(share), "frequency": frequency,
                        "source_v": peak, "out_v": swing, "gain_change_db": 20 * np.log10(swing / FULL_SCALE_PEAK_V),
                        "thd_dbc": measure.thd(time, out, frequency, figures.FULLSCALE_PERIODS)})
    return records


def fullscale_frequency(folder):
    records = fullscale_frequency_records(folder)
    lines = []
    for record in records:
        tag = f"{record['range']}_c{record['code']}_{record['frequency'] / 1e3:.0f}k"
        lines += [(f"thd_{tag}_dbc", record["thd_dbc"]), (f"out_pp_{tag}_mv", 2e3 * record["out_v"]),
                  (f"gain_change_{tag}_db", record["gain_change_db"])]
    for span in RANGES:
        for code in sorted({record["code"] for record in records}):
            tones = [record["thd_dbc"] for record in records if record["range"] == span and record["code"] == code]
            if tones:
                lines.append((f"thd_worst_{span}_c{code}_dbc", max(tones)))
    return lines


def noise_spectra(folder):
    """Input-referred noise density in V/rtHz against frequency, by range."""
    spectra = {}
    for index, span in enumerate(RANGES):
        table = figures.read_table(Path(folder) / f"noise_spectrum_r{index}.dat")
        if not {"frequency", "inoise_spectrum"} <= table.keys():
            raise MeasureError(f"noise_spectrum_r{index}.dat lacks frequency or inoise_spectrum")
        spectra[span] = table["frequency"], table["inoise_spectrum"]
    return spectra


def noise_integral(folder):
    """ngspice's integral of the input noise over the specification's band, narrow range, in V."""
    path = Path(folder) / "noise_integral.txt"
    text = path.read_text() if path.is_file() else ""
    found = re.search(r"(?m)^\s*inoise_total\s*=\s*(\S+)\s*$", text)
    if not found:
        raise MeasureError("noise_integral.txt has no inoise_total")
    value = float(found[1])
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"noise_integral.txt gives {found[1]}")
    return value


def noise_spectrum(folder):
    lines = [("band_narrow_uvrms", noise_integral(folder) * 1e6)]
    for span, (freq, density) in noise_spectra(folder).items():
        low, high = NOISE_BAND_HZ[span]
        lines += [(f"noise_{span}_uvrms", band_rms(freq, density, low, high) * 1e6),
                  (f"density_{span}_100k_nv", density_at(freq, density, 100e3) * 1e9)]
    return lines


def startup_times(folder):
    """Time from the start of the supply ramp, and from its end, until out settles within 1 %."""
    folder = Path(folder)
    rows = figures.read_words(folder / "startup.txt", "ramp")
    ramp = float(rows[0][0])
    table = figures.read_table(folder / "startup.dat")
    if not {"time", "out"} <= table.keys():
        raise MeasureError("startup.dat lacks time or out")
    settled = settle_time(table["time"], table["out"])
    return settled, settled - ramp


def startup(folder):
    settled, after_ramp = startup_times(folder)
    return [("startup_us", settled * 1e6), ("after_ramp_us", after_ramp * 1e6)]


BENCHES = {"thd_level": thd_level, "fullscale_frequency": fullscale_frequency, "noise_spectrum": noise_spectrum,
           "startup": startup}


def main(argv):
    return figures.main(argv, BENCHES, "ikabb.datasheet")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
