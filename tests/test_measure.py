import numpy as np
import pytest

from ikabb import measure


def biquad_db(freq, f0, q):
    s = 1j * freq / f0
    return 20 * np.log10(np.abs(1 / (s * s + s / q + 1)))


FREQ = np.logspace(3, 8, 801)


def test_corner_of_butterworth_is_f0():
    gain = biquad_db(FREQ, 1e6, 1 / np.sqrt(2))
    assert measure.corner(FREQ, gain, gain[0]) == pytest.approx(1e6, rel=2e-3)


def test_corner_takes_the_falling_edge_after_a_peak():
    gain = biquad_db(FREQ, 1e6, 2.183)
    fine = np.logspace(5, 7, 200001)
    exact = fine[np.nonzero(biquad_db(fine, 1e6, 2.183) < -3)[0][0]]
    assert measure.corner(FREQ, gain, 0.0) == pytest.approx(exact, rel=2e-3)
    assert exact > 1.4e6


def test_corner_fails_when_the_response_never_falls():
    with pytest.raises(measure.MeasureError):
        measure.corner(FREQ, np.zeros_like(FREQ), 0.0)


def test_gain_at_interpolates_and_refuses_outside():
    gain = biquad_db(FREQ, 1e6, 1 / np.sqrt(2))
    assert measure.gain_at(FREQ, gain, 2e6) == pytest.approx(-10 * np.log10(17), abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(FREQ, gain, 1e9)


def test_ripple_of_a_peaking_biquad():
    q = 2.183
    gain = biquad_db(FREQ, 1e6, q)
    peak = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    f3 = measure.corner(FREQ, gain, gain[0])
    assert measure.ripple(FREQ, gain, f3) == pytest.approx(peak, abs=0.02)


def test_ripple_of_a_flat_response_is_zero():
    gain = biquad_db(FREQ, 1e6, 1 / np.sqrt(2))
    assert measure.ripple(FREQ, gain, 1e6) == pytest.approx(0.0, abs=1e-6)


def two_pole(freq, dc, p1, p2):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(3, 10, 1401)
    loop = two_pole(freq, 1000, 1e6, 100e6)
    margin, unity = measure.phase_margin(freq, loop)
    fine = np.logspace(8, 9, 100001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole(fine, 1000, 1e6, 100e6)) - 1))]
    expected = 180 - np.degrees(np.arctan(exact / 1e6) + np.arctan(exact / 100e6))
    assert unity == pytest.approx(exact, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.3)
    assert margin == pytest.approx(18.4, abs=1.0)


def test_phase_margin_ignores_a_full_turn_of_phase():
    freq = np.logspace(3, 10, 1401)
    loop = two_pole(freq, 1000, 1e6, 1e9)
    turned = loop * np.exp(-2j * np.pi * np.ones_like(freq))
    assert measure.phase_margin(freq, turned)[0] == pytest.approx(measure.phase_margin(freq, loop)[0], abs=1e-6)


def test_phase_margin_reads_the_highest_unity_crossing():
    freq = np.logspace(3, 10, 2801)
    notch = (1 + (1j * freq / 3e5) ** 2 / 1 + 1j * freq / 3e5 * 0.02) / (1 + 1j * freq / 3e5 / 0.5 + (1j * freq / 3e5) ** 2)
    loop = two_pole(freq, 1000, 1e6, 400e6) * notch
    assert (np.abs(loop) < 1).any() and np.abs(loop[0]) > 1
    margin, unity = measure.phase_margin(freq, loop)
    assert unity > 100e6
    reversed_order = measure.phase_margin(freq, two_pole(freq, 1000, 1e6, 400e6))
    assert unity == pytest.approx(reversed_order[1], rel=0.02)


def delayed_integrator(freq, unity, lag_deg):
    """A loop that crosses unity at the given frequency with the given phase beyond -90 deg there."""
    delay = lag_deg / 360.0 / unity
    return unity / (1j * freq) * np.exp(-2j * np.pi * freq * delay)


def test_phase_margin_goes_negative_past_180_degrees():
    freq = np.logspace(3, 9, 6001)
    assert measure.phase_margin(freq, delayed_integrator(freq, 1e6, 30))[0] == pytest.approx(60, abs=0.5)
    assert measure.phase_margin(freq, delayed_integrator(freq, 1e6, 110))[0] == pytest.approx(-20, abs=0.5)
    assert measure.phase_margin(freq, delayed_integrator(freq, 1e6, 210))[0] == pytest.approx(-120, abs=0.5)


def test_phase_margin_fails_without_crossing():
    freq = np.logspace(3, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 0.5 * np.ones_like(freq, dtype=complex))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 10 * np.ones_like(freq, dtype=complex))


def record(f0, parts, periods=12, points=4000):
    time = np.linspace(0, periods / f0, periods * points // 4)
    signal = 0.9 + sum(amplitude * np.sin(2 * np.pi * n * f0 * time + n) for n, amplitude in parts)
    return time, signal


def test_thd_of_known_harmonics():
    time, signal = record(140e3, [(1, 0.15), (2, 0.0015), (3, 0.00075)])
    assert measure.thd(time, signal, 140e3) == pytest.approx(10 * np.log10(1e-4 + 2.5e-5), abs=0.05)


def test_thd_second_harmonic_larger_or_third_larger():
    first = record(140e3, [(1, 0.15), (2, 0.003), (3, 0.0003)])
    second = record(140e3, [(1, 0.15), (2, 0.0003), (3, 0.003)])
    assert measure.thd(*first, 140e3) == pytest.approx(measure.thd(*second, 140e3), abs=0.01)


def test_tone_beside_a_blocker():
    time = np.linspace(0, 40 / 140e3, 200001)
    signal = 0.3 * np.sin(2 * np.pi * 140e3 * time) + 0.1 * np.sin(2 * np.pi * 3.5e6 * time)
    assert measure.tone(time, signal, 140e3) == pytest.approx(0.3, rel=1e-3)


def test_short_record_fails():
    time, signal = record(140e3, [(1, 0.15)], periods=2)
    with pytest.raises(measure.MeasureError):
        measure.thd(time, signal, 140e3)


def test_non_finite_response_fails():
    gain = biquad_db(FREQ, 1e6, 0.7)
    gain[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.corner(FREQ, gain, 0.0)


def test_mean_is_the_dc_level_over_whole_periods():
    time, signal = record(140e3, [(1, 0.3), (2, 0.01)])
    assert measure.mean(time, signal + 0.004, 140e3) == pytest.approx(0.904, abs=1e-5)
    assert measure.mean(time, 0.9 - signal, 140e3) == pytest.approx(0.0, abs=1e-5)


def test_least_reads_only_the_last_periods():
    time = np.linspace(0, 10 / 140e3, 20001)
    signal = 0.3 + 0.1 * np.sin(2 * np.pi * 140e3 * time)
    signal[time < 2 / 140e3] -= 1.0
    assert measure.least(time, signal, 140e3) == pytest.approx(0.2, abs=1e-4)
    signal[-100] = 0.1
    assert measure.least(time, signal, 140e3) == pytest.approx(0.1)


def test_headroom_of_nmos_and_pmos_alike():
    time = np.linspace(0, 10 / 140e3, 20001)
    vds = 0.30 + 0.10 * np.sin(2 * np.pi * 140e3 * time)
    vdsat = 0.15 + 0.02 * np.cos(2 * np.pi * 140e3 * time)
    exact = np.min(vds - vdsat)
    assert measure.headroom(time, vds, vdsat, 140e3) == pytest.approx(exact, abs=1e-6)
    assert measure.headroom(time, -vds, -vdsat, 140e3) == pytest.approx(exact, abs=1e-6)
    assert measure.headroom(time, vdsat, vds, 140e3) == pytest.approx(-np.max(vds - vdsat), abs=1e-6)


def test_headroom_fails_on_a_short_or_broken_record():
    time = np.linspace(0, 2 / 140e3, 2001)
    with pytest.raises(measure.MeasureError):
        measure.headroom(time, 0.3 + 0 * time, 0.1 + 0 * time, 140e3)
    time = np.linspace(0, 10 / 140e3, 2001)
    vds = 0.3 + 0 * time
    vds[7] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.headroom(time, vds, 0.1 + 0 * time, 140e3)
    with pytest.raises(measure.MeasureError):
        measure.headroom(time, vds[:-1], 0.1 + 0 * time, 140e3)
