"""Figures of merit taken from simulated responses: gain, corner, ripple, attenuation, loop margin, distortion and headroom."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(*arrays):
    for array in arrays:
        if len(array) < 2 or not np.all(np.isfinite(array)):
            raise MeasureError("response is empty or holds a non-finite value")
    if len({len(array) for array in arrays}) != 1:
        raise MeasureError("response columns differ in length")


def gain_at(freq, gain_db, at):
    """Gain in dB at one frequency, interpolated on a log axis."""
    _checked(freq, gain_db)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(np.log(at), np.log(freq), gain_db))


def corner(freq, gain_db, reference_db, drop_db=3.0):
    """First frequency where the gain falls drop_db below the reference."""
    _checked(freq, gain_db)
    level = reference_db - drop_db
    below = np.nonzero(gain_db < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls through the corner level")
    k = below[0]
    x0, x1 = np.log(freq[k - 1]), np.log(freq[k])
    y0, y1 = gain_db[k - 1], gain_db[k]
    return float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def ripple(freq, gain_db, f3):
    """Peak-to-peak passband ripple: from the lowest frequency up to the last passband maximum below f3."""
    _checked(freq, gain_db)
    band = freq <= f3
    if band.sum() < 3:
        raise MeasureError("too few points in the passband")
    passband = gain_db[band]
    top = int(np.argmax(passband))
    return float(passband[top] - passband[: top + 1].min())


def phase_margin(freq, loop):
    """Phase margin and unity-gain frequency at the highest unity crossing of a loop gain T.

    T is taken with the sign that is positive at low frequency for negative feedback, so
    the margin is 180 degrees plus the phase of T, unwrapped from the lowest frequency. A
    loop that has lost more than 180 degrees at its crossing gives a negative margin.
    """
    _checked(freq, np.abs(loop))
    magnitude = 20 * np.log10(np.abs(loop))
    above = np.nonzero(magnitude >= 0)[0]
    if len(above) == 0:
        raise MeasureError("the loop gain never reaches unity")
    k = above[-1]
    if k == len(freq) - 1:
        raise MeasureError("the loop gain is still above unity at the end of the sweep")
    x0, x1 = np.log(freq[k]), np.log(freq[k + 1])
    t = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    unity = float(np.exp(x0 + t * (x1 - x0)))
    phase = np.degrees(np.unwrap(np.angle(loop[:k + 2])))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    angle = phase[k] + t * (phase[k + 1] - phase[k])
    return 180.0 + float(angle), unity


def _window_start(time, signal, frequency, periods):
    """Start of the last whole periods of a checked record."""
    _checked(time, signal)
    span = periods / frequency
    if time[-1] - time[0] < span * 0.999:
        raise MeasureError("the record is shorter than the analysis window")
    return time[-1] - span


def _periods(time, signal, frequency, periods):
    start = _window_start(time, signal, frequency, periods)
    points = 64 * periods * 16
    grid = np.linspace(start, time[-1], points, endpoint=False)
    return np.interp(grid, time, signal), grid


def tone(time, signal, frequency, periods=4):
    """Amplitude of one tone over the last whole periods of a record."""
    values, grid = _periods(time, signal, frequency, periods)
    phasor = 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))
    return float(np.abs(phasor))


def thd(time, signal, frequency, periods=4, harmonics=9):
    """Total harmonic distortion in dBc, harmonics 2 to the given order."""
    values, grid = _periods(time, signal, frequency, periods)
    amplitudes = [np.abs(2 * np.mean(values * np.exp(-2j * np.pi * n * frequency * grid)))
                  for n in range(1, harmonics + 1)]
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental in the record")
    return float(10 * np.log10(sum(a * a for a in amplitudes[1:]) / amplitudes[0] ** 2))


def mean(time, signal, frequency, periods=4):
    """Average of a record over its last whole periods, which is its DC level."""
    values, _ = _periods(time, signal, frequency, periods)
    return float(np.mean(values))


def least(time, signal, frequency, periods=4):
    """Smallest value of a record over its last whole periods, from the simulated points."""
    start = _window_start(time, signal, frequency, periods)
    return float(signal[time >= start].min())


def headroom(time, vds, vdsat, frequency, periods=4):
    """Smallest Vds less Vdsat over the last whole periods.

    Magnitudes are taken, so a PMOS reads as an NMOS whatever sign its vectors carry.
    """
    _checked(time, vds, vdsat)
    return least(time, np.abs(vds) - np.abs(vdsat), frequency, periods)


def crest_current(freq, gain, current, peak):
    """Crest of a current for a source of the given peak, from the lowest frequency up to the -3 dB corner.

    gain and current are complex responses per volt of source. The band ends at the last point
    before the gain first falls under 1/sqrt(2) of its value at the lowest frequency.
    """
    _checked(freq, np.abs(gain), np.abs(current))
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls through its -3 dB corner")
    return peak * float(np.abs(current[:below[0]]).max())


def shift_crest(trial, rest, sunk, sourced, swing):
    """The currents that move an output by the given swing either way, scaled from one trial current each way.

    A sunk trial must pull the output down and a sourced one push it up.
    """
    if trial <= 0 or swing <= 0:
        raise MeasureError("the trial current and the swing must be positive")
    if not sunk < rest < sourced:
        raise MeasureError(f"a sunk trial must lower the output and a sourced one raise it ({sunk:g}, {rest:g}, {sourced:g})")
    return trial * swing / (rest - sunk), trial * swing / (sourced - rest)


def ringing(time, signal, start, tail):
    """Ringing after a step at start, in percent of the first peak.

    Deviations are taken about the settled value, the mean over the last tail seconds. The
    first peak is the largest deviation after start, and the ringing is the largest deviation
    of the other sign after it, or zero if there is none.
    """
    _checked(time, signal)
    if not time[0] < start < time[-1] - tail:
        raise MeasureError("the step and the settling window do not fit in the record")
    grid = np.linspace(start, time[-1], int(round((time[-1] - start) / 1e-11)) + 1)
    values = np.interp(grid, time, signal)
    settled = values[grid >= time[-1] - tail].mean()
    deviation = values - settled
    first = int(np.argmax(np.abs(deviation)))
    peak = deviation[first]
    if abs(peak) < 1e-9:
        raise MeasureError("the signal does not move after the step")
    opposite = max(0.0, float((-np.sign(peak) * deviation[first:]).max()))
    return 100 * opposite / abs(peak)
