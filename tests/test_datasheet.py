import numpy as np
import pytest

from ikabb import datasheet
from ikabb.measure import MeasureError


# Group delay

def test_group_delay_of_a_pure_delay_across_phase_wraps():
    freq = np.linspace(1e3, 10e6, 2001)
    delay = 1e-6
    tau = datasheet.group_delay(freq, np.exp(-2j * np.pi * freq * delay))
    assert tau == pytest.approx(np.full_like(freq, delay), rel=1e-6)


def test_group_delay_of_a_first_order_pole():
    f0 = 1e6
    freq = np.logspace(3, 8, 2001)
    tau = datasheet.group_delay(freq, 1 / (1 + 1j * freq / f0))
    omega0 = 2 * np.pi * f0
    assert tau[0] == pytest.approx(1 / omega0, rel=1e-3)
    assert np.interp(f0, freq, tau) == pytest.approx(1 / (2 * omega0), rel=1e-2)


def test_group_delay_refuses_a_garbled_response():
    with pytest.raises(MeasureError):
        datasheet.group_delay([1e3, 2e3, 3e3], [1, np.nan, 1])
    with pytest.raises(MeasureError):
        datasheet.group_delay([2e3, 1e3], [1, 1])


# Level crossings and compression

def test_crossing_interpolates_on_a_log_level():
    assert datasheet.crossing([1, 10, 100], [0, 2, 4], 1) == pytest.approx(np.sqrt(10))
    assert datasheet.crossing([1, 10, 100], [0, 0.5, 0.9], 1) is None


def test_crossing_takes_the_first_rise():
    assert datasheet.crossing([1, 2, 4, 8], [0, 3, 0, 3], 1) < 2


def test_crossing_refuses_a_sweep_that_starts_past_the_limit():
    with pytest.raises(MeasureError):
        datasheet.crossing([1, 10], [2, 3], 1)
    with pytest.raises(MeasureError):
        datasheet.crossing([1, 10], [0], 1)


def test_compression_either_way():
    levels = [10, 20, 40, 80]
    assert datasheet.compression(levels, [0, -0.2, -0.6, -1.4]) == pytest.approx(40 * 2 ** 0.5)
    assert datasheet.compression(levels, [0, 0.2, 0.6, 1.4]) == pytest.approx(40 * 2 ** 0.5)


# Spread under mismatch

def test_spread_picks_the_nearer_limit_in_sigmas():
    generator = np.random.default_rng(1)
    base = generator.standard_normal(20)
    base = (base - base.mean()) / base.std(ddof=1)
    near_low = datasheet.spread(500 + 2 * base, 600 + 1 * base, 490, 910)
    assert near_low["limit"] == 490
    assert near_low["mean"] == pytest.approx(500)
    assert near_low["sigma"] == pytest.approx(2)
    assert near_low["room"] == pytest.approx(5)
    near_high = datasheet.spread(600 + 2 * base, 900 + 1 * base, 490, 910)
    assert near_high["limit"] == 910
    assert near_high["room"] == pytest.approx(10)


def test_spread_counts_a_mean_past_the_limit_as_negative_room():
    values = np.array([480.0, 482.0, 484.0])
    assert datasheet.spread(values, values + 100, 490, 910)["room"] == pytest.approx(-4)


def test_spread_refuses_equal_samples_and_garbled_input():
    with pytest.raises(MeasureError):
        datasheet.spread([500, 500], [600, 600], 490, 910)
    with pytest.raises(MeasureError):
        datasheet.spread([500, np.inf], [600, 601], 490, 910)


# Settling

def test_settle_time_of_an_exponential_from_below_and_above():
    time = np.linspace(0, 50e-6, 50001)
    tau = 1e-6
    rising = 0.9 * (1 - np.exp(-time / tau))
    falling = 0.9 * (1 + np.exp(-time / tau))
    assert datasheet.settle_time(time, rising) == pytest.approx(tau * np.log(100), rel=1e-3)
    assert datasheet.settle_time(time, falling) == pytest.approx(tau * np.log(100), rel=1e-3)
    assert datasheet.settle_time(time, falling, tolerance=0.1) == pytest.approx(tau * np.log(10), rel=1e-3)


def test_settle_time_refuses_a_record_that_is_still_moving():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        datasheet.settle_time(time, 1 + time)


# Band noise

def test_band_rms_of_white_and_flicker_densities():
    freq = np.logspace(3, 7, 81)
    white = np.full_like(freq, 10e-9)
    assert datasheet.band_rms(freq, white, 1e3, 1e6) == pytest.approx(10e-9 * np.sqrt(1e6 - 1e3), rel=1e-4)
    flicker = np.sqrt(1e-12 / freq)
    assert datasheet.band_rms(freq, flicker, 1e3, 1e6) == pytest.approx(np.sqrt(1e-12 * np.log(1e3)), rel=1e-4)


def test_band_rms_refuses_a_band_outside_the_sweep():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        datasheet.band_rms(freq, np.full_like(freq, 1e-9), 1e3, 2e6)


# Folder readers

def write_tone(path, frequency, amplitude, second):
    time = np.linspace(0, 10 / frequency, 4001)
    out = 0.9 + amplitude * np.sin(2 * np.pi * frequency * time) + second * np.sin(4 * np.pi * frequency * time)
    path.write_text("".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, out)))


def test_thd_level_records_from_written_tones(tmp_path):
    (tmp_path / "thd_level.txt").write_text("range code millivolts\n0 0 100\n1 3 10\n")
    write_tone(tmp_path / "thd_level_r0_c0_100.dat", 140e3, 0.1, 0.001)
    write_tone(tmp_path / "thd_level_r1_c3_10.dat", 560e3, 0.08, 0.0)
    narrow, wide = datasheet.thd_level_records(tmp_path)
    assert narrow["range"] == "narrow" and wide["range"] == "wide"
    assert narrow["gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert narrow["thd_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert wide["gain_db"] == pytest.approx(20 * np.log10(8), abs=1e-3)


def test_thd_level_fails_on_a_missing_record(tmp_path):
    (tmp_path / "thd_level.txt").write_text("range code millivolts\n0 0 100\n")
    with pytest.raises(MeasureError):
        datasheet.thd_level_records(tmp_path)


def write_fullscale_tone(path, frequency, peak, second):
    time = np.linspace(0, 24 / frequency, 24 * 320 + 1)
    out = 0.9 + peak * np.sin(2 * np.pi * frequency * time) + second * np.sin(4 * np.pi * frequency * time)
    path.write_text("time out vocm\n" + "".join(f"{t:.12e} {v:.12e} 0.9\n" for t, v in zip(time, out)))


def fullscale_frequency_folder(folder):
    (folder / "fullscale_frequency.txt").write_text(
        "range code share frequency amplitude\n0 0 0.2 140000 0.31\n0 0 0.9 630000 0.33\n1 3 0.9 2520000 0.04\n")
    write_fullscale_tone(folder / "fullscale_frequency_r0_c0_0.2.dat", 140e3, 0.3, 0.003)
    write_fullscale_tone(folder / "fullscale_frequency_r0_c0_0.9.dat", 630e3, 0.3, 0.0003)
    write_fullscale_tone(folder / "fullscale_frequency_r1_c3_0.9.dat", 2.52e6, 0.27, 0.0027 * 10 ** 0.25)


def test_fullscale_frequency_records_from_written_tones(tmp_path):
    fullscale_frequency_folder(tmp_path)
    low, high, wide = datasheet.fullscale_frequency_records(tmp_path)
    assert (low["range"], low["code"], low["share"], low["frequency"]) == ("narrow", 0, 0.2, 140e3)
    assert low["thd_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert high["thd_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert low["gain_change_db"] == pytest.approx(0.0, abs=1e-3)
    assert (wide["range"], wide["code"]) == ("wide", 3)
    assert wide["out_v"] == pytest.approx(0.27, rel=1e-4)
    assert wide["gain_change_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-3)
    assert wide["thd_dbc"] == pytest.approx(-35.0, abs=0.01)
    assert wide["source_v"] == pytest.approx(0.04)


def test_fullscale_frequency_prints_each_tone_and_the_worst(tmp_path):
    fullscale_frequency_folder(tmp_path)
    printed = dict(datasheet.fullscale_frequency(tmp_path))
    assert printed["thd_narrow_c0_630k_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert printed["out_pp_wide_c3_2520k_mv"] == pytest.approx(540.0, rel=1e-4)
    assert printed["thd_worst_narrow_c0_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert printed["thd_worst_wide_c3_dbc"] == pytest.approx(-35.0, abs=0.01)
    assert "thd_worst_wide_c0_dbc" not in printed


def test_fullscale_frequency_fails_on_a_missing_or_garbled_record(tmp_path):
    fullscale_frequency_folder(tmp_path)
    (tmp_path / "fullscale_frequency_r0_c0_0.9.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        datasheet.fullscale_frequency_records(tmp_path)
    fullscale_frequency_folder(tmp_path)
    (tmp_path / "fullscale_frequency.txt").write_text("range code share frequency amplitude\n0 0 0.2 140000\n")
    with pytest.raises(MeasureError):
        datasheet.fullscale_frequency_records(tmp_path)
    (tmp_path / "fullscale_frequency.txt").write_text("range code share frequency amplitude\n0 0 0.2 140k 0.31\n")
    with pytest.raises(MeasureError, match="garbled"):
        datasheet.fullscale_frequency_records(tmp_path)


def test_fullscale_frequency_refuses_a_record_shorter_than_its_window(tmp_path):
    fullscale_frequency_folder(tmp_path)
    write_fullscale_tone(tmp_path / "fullscale_frequency_r0_c0_0.2.dat", 140e3 * 4, 0.3, 0.0)
    with pytest.raises(MeasureError, match="shorter"):
        datasheet.fullscale_frequency_records(tmp_path)


def test_startup_reads_the_ramp_and_the_record(tmp_path):
    time = np.linspace(0, 100e-6, 10001)
    out = 0.9 * (1 - np.exp(-time / 2e-6))
    (tmp_path / "startup.txt").write_text("ramp\n10e-6\n")
    (tmp_path / "startup.dat").write_text("time out vocm\n" + "".join(f"{t:.9e} {v:.9e} 0.9\n" for t, v in zip(time, out)))
    settled, after_ramp = datasheet.startup_times(tmp_path)
    assert settled == pytest.approx(2e-6 * np.log(100), rel=1e-3)
    assert after_ramp == pytest.approx(settled - 10e-6)


def test_startup_fails_on_a_garbled_ramp_file(tmp_path):
    (tmp_path / "startup.txt").write_text("ramp time\n10e-6\n")
    with pytest.raises(MeasureError):
        datasheet.startup_times(tmp_path)


def test_noise_spectra_need_the_input_density(tmp_path):
    for index in range(2):
        (tmp_path / f"noise_spectrum_r{index}.dat").write_text("frequency onoise_spectrum\n1e3 1e-7\n1e4 1e-7\n")
    with pytest.raises(MeasureError):
        datasheet.noise_spectra(tmp_path)


def test_density_at_follows_a_power_law_between_points():
    freq = np.array([1e3, 100e3])
    density = np.sqrt(1e-12 / freq)
    assert datasheet.density_at(freq, density, 10e3) == pytest.approx(1e-8, rel=1e-9)
    with pytest.raises(MeasureError):
        datasheet.density_at(freq, density, 1e6)


def test_noise_integral_reads_the_integral_and_refuses_a_garbled_one(tmp_path):
    (tmp_path / "noise_integral.txt").write_text("inoise_total = 5.7435051704e-05\n")
    assert datasheet.noise_integral(tmp_path) == pytest.approx(57.435051704e-6)
    (tmp_path / "noise_integral.txt").write_text("inoise_total = nan\n")
    with pytest.raises(MeasureError):
        datasheet.noise_integral(tmp_path)
    (tmp_path / "noise_integral.txt").unlink()
    with pytest.raises(MeasureError):
        datasheet.noise_integral(tmp_path)
