import numpy as np
import pytest

from ikabb import figures, measure


def write_response(path, freq, response):
    rows = ["frequency v(out) v(out)"] + [f"{f:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(freq, response)]
    path.write_text("\n".join(rows) + "\n")


def biquad(freq, f0, q, gain=1.0):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1)


def test_ac_figures_from_analytic_responses(tmp_path):
    freq = np.logspace(3, np.log10(30e6), 1001)
    for index, f0 in enumerate((0.7e6, 2.8e6)):
        for code in range(4):
            write_response(tmp_path / f"ac_r{index}_c{code}.dat", freq, biquad(freq, f0, 1 / np.sqrt(2), 2.0 ** code))
    lines = figures.ac(tmp_path)
    values = {}
    for name, value in lines:
        values.setdefault(name, []).append(value)
    assert values["step_db"] == pytest.approx([20 * np.log10(2)] * 6, abs=1e-3)
    assert values["f3db_narrow_khz"] == pytest.approx([700] * 4, rel=3e-3)
    assert values["f3db_wide_khz"] == pytest.approx([2800] * 4, rel=3e-3)
    assert values["range_ratio"] == pytest.approx([4.0] * 4, rel=3e-3)
    assert values["atten_narrow_db"] == pytest.approx([10 * np.log10(1 + 5 ** 4)] * 4, abs=0.05)


def test_ac_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.ac(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "x.dat").write_text("frequency v(out)\n1 2 3\n4 five 6\n")
    with pytest.raises(measure.MeasureError):
        figures.read_columns(tmp_path / "x.dat", 3)


def test_short_rows_fail(tmp_path):
    (tmp_path / "x.dat").write_text("1 2\n3 4\n")
    with pytest.raises(measure.MeasureError):
        figures.read_columns(tmp_path / "x.dat", 3)


def test_main_returns_failure_on_missing_data(tmp_path, capsys):
    assert figures.main(["figures", "loop", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().err


def test_function_gain_error(tmp_path):
    time = np.linspace(0, 100e-6, 100001)
    out = 0.9 + 8 * 0.0375 * np.sin(2 * np.pi * 140e3 * time) + 0.001 * np.sin(2 * np.pi * 3.5e6 * time)
    (tmp_path / "function.dat").write_text("\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, out)))
    (tmp_path / "stimulus.txt").write_text("140e3 37.5e-3 18.0618\n")
    values = dict(figures.function(tmp_path))
    assert values["tone_gain_db"] == pytest.approx(20 * np.log10(8), abs=0.01)
    assert values["gain_error_db"] == pytest.approx(0.0, abs=0.01)


NOISE_TEXT = """inoise_total = 5.0e-05
inoise_total.m.xdut.xch.xs1.xcore.xms0.msky130_fd_pr__nfet_01v8 = 3.0e-05
inoise_total.m.xdut.xch.xs1.xcore.xms0.msky130_fd_pr__nfet_01v8.1overf = 2.9e-05
inoise_total_r.xdut.xch.xs1.xr3.x0.rbody = 4.0e-05
inoise_total_r.xdut.xch.xs1.xr3.x0.rbody_thermal = 4.0e-05
"""


def test_noise_total_and_shares(tmp_path):
    (tmp_path / "noise_all.txt").write_text(NOISE_TEXT)
    values = dict(figures.noise(tmp_path))
    assert values["noise_uvrms"] == pytest.approx(50.0)
    assert values["share_x1_sink_uv"] == pytest.approx(30.0)
    assert values["share_stage1_resistors_uv"] == pytest.approx(40.0)
    assert values["share_unlisted_uv"] == pytest.approx(0.0, abs=1e-6)


def test_noise_fails_without_total_or_resistor_noise(tmp_path):
    (tmp_path / "noise_all.txt").write_text(NOISE_TEXT.replace("inoise_total = 5.0e-05\n", ""))
    with pytest.raises(measure.MeasureError):
        figures.noise(tmp_path)
    (tmp_path / "noise_all.txt").write_text(NOISE_TEXT.replace("4.0e-05", "0.0"))
    with pytest.raises(measure.MeasureError):
        figures.noise(tmp_path)
