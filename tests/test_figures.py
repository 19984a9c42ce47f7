import shutil
from pathlib import Path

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
    assert values["step_narrow_c01_db"] == pytest.approx([20 * np.log10(2)], abs=1e-3)
    assert values["step_wide_c23_db"] == pytest.approx([20 * np.log10(2)], abs=1e-3)
    assert values["f3db_narrow_khz"] == pytest.approx([700] * 4, rel=3e-3)
    assert values["f3db_wide_khz"] == pytest.approx([2800] * 4, rel=3e-3)
    assert values["range_ratio"] == pytest.approx([4.0] * 4, rel=3e-3)
    assert values["atten_narrow_db"] == pytest.approx([10 * np.log10(1 + 5 ** 4)] * 4, abs=0.05)


def test_ac_names_each_step_by_range_and_codes(tmp_path):
    freq = np.logspace(3, np.log10(30e6), 1001)
    # unequal gains per code, so a step assigned to the wrong codes or range shows
    gains = {0: [1.0, 2.0, 3.0, 8.0], 1: [1.0, 4.0, 5.0, 6.0]}
    for index, f0 in enumerate((0.7e6, 2.8e6)):
        for code in range(4):
            write_response(tmp_path / f"ac_r{index}_c{code}.dat", freq, biquad(freq, f0, 1 / np.sqrt(2), gains[index][code]))
    values = dict(figures.ac(tmp_path))
    assert values["step_narrow_c01_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
    assert values["step_narrow_c23_db"] == pytest.approx(20 * np.log10(8.0 / 3.0), abs=1e-3)
    assert values["step_wide_c01_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-3)
    assert values["step_wide_c12_db"] == pytest.approx(20 * np.log10(5.0 / 4.0), abs=1e-3)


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

NOISE_BAND = "lowest = 1.000000e+03\nhighest = 7.000000e+05\n"


def test_noise_total_and_shares(tmp_path):
    (tmp_path / "noise_band.txt").write_text(NOISE_BAND)
    (tmp_path / "noise_all.txt").write_text(NOISE_TEXT)
    values = dict(figures.noise(tmp_path))
    assert values["noise_uvrms"] == pytest.approx(50.0)
    assert values["share_x1_sink_uv"] == pytest.approx(30.0)
    assert values["share_stage1_resistors_uv"] == pytest.approx(40.0)
    assert values["share_unlisted_uv"] == pytest.approx(0.0, abs=1e-6)


def test_noise_fails_without_total_or_resistor_noise(tmp_path):
    (tmp_path / "noise_band.txt").write_text(NOISE_BAND)
    (tmp_path / "noise_all.txt").write_text(NOISE_TEXT.replace("inoise_total = 5.0e-05\n", ""))
    with pytest.raises(measure.MeasureError):
        figures.noise(tmp_path)
    (tmp_path / "noise_all.txt").write_text(NOISE_TEXT.replace("4.0e-05", "0.0"))
    with pytest.raises(measure.MeasureError):
        figures.noise(tmp_path)


def test_noise_fails_on_a_band_short_of_700_khz_or_without_one(tmp_path):
    (tmp_path / "noise_all.txt").write_text(NOISE_TEXT)
    with pytest.raises(measure.MeasureError):
        figures.noise(tmp_path)
    # the last point of a 20-a-decade sweep from 1 kHz
    (tmp_path / "noise_band.txt").write_text(NOISE_BAND.replace("7.000000e+05", "6.309573e+05"))
    with pytest.raises(measure.MeasureError):
        figures.noise(tmp_path)
    (tmp_path / "noise_band.txt").write_text(NOISE_BAND.replace("1.000000e+03", "1.000000e+04"))
    with pytest.raises(measure.MeasureError):
        figures.noise(tmp_path)
    (tmp_path / "noise_band.txt").write_text("lowest = 1.000000e+03\nhighest = seven\n")
    with pytest.raises(measure.MeasureError):
        figures.noise(tmp_path)


CASES = Path(__file__).parent / "cases"

XMO0 = "@m.xdut.xch.xs1.xcore.xmo0.msky130_fd_pr__pfet_01v8_lvt"
XMPC0 = "@m.xdut.xch.xs1.xcore.xmpc0.msky130_fd_pr__pfet_01v8_lvt"
XMN0 = "@m.xdut.xch.xs2.xz.xmn0.msky130_fd_pr__nfet_01v8"
XMPZ7 = "@m.xdut.xch.xs1.xcore.xmpz7.msky130_fd_pr__pfet_01v8_lvt"


def write_table(path, columns):
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")


def headroom_run(path, frequency, margins, offset, cascode=None):
    """One run's record, in which each device dips to the given margin once a period."""
    time = np.linspace(0, 10 / frequency, 4001)
    swing = np.sin(2 * np.pi * frequency * time)
    columns = {"time": time, "out": 0.9 + offset + 0.3 * swing, "vocm": 0.9 + 0 * time}
    devices = [(XMO0, -1), (XMPC0, -1), (XMN0, 1)] + ([(XMPZ7, -1)] if cascode is not None else [])
    for (device, sign), margin in zip(devices, list(margins) + [cascode]):
        vdsat = 0.15 + 0.01 * swing
        vds = vdsat + margin + 0.1 * (1 + swing)
        # a settling dip before the analysis window, which must not count
        vds[time < 2 / frequency] -= 0.5
        columns[f"{device}[vds]"] = sign * vds
        columns[f"{device}[vdsat]"] = sign * vdsat
    write_table(path, columns)


def headroom_folder(folder, x1=(0.05, 0.20), z2=(0.40, 0.09, 0.07), offset=0.004, corner=(0.02, 0.04)):
    for name in ("headroom_stacks.txt", "headroom_runs.txt"):
        shutil.copy(CASES / "headroom" / name, folder / name)
    headroom_run(folder / "headroom_c0_narrow.dat", 140e3, (x1[0], x1[1], z2[0]), -0.02)
    headroom_run(folder / "headroom_c3_narrow.dat", 140e3, (0.13, 0.30, z2[1]), offset, cascode=0.30)
    headroom_run(folder / "headroom_c3_wide.dat", 560e3, (0.13, 0.08, z2[2]), 0.01, cascode=0.25)
    headroom_run(folder / "headroom_c0_narrow_corner.dat", 630e3, (0.12, 0.11, corner[0]), 0.03, cascode=0.21)
    headroom_run(folder / "headroom_c3_wide_corner.dat", 2.52e6, (0.14, 0.10, 0.3), 0.05, cascode=corner[1])


def test_headroom_margins_by_stack(tmp_path):
    headroom_folder(tmp_path)
    values = dict(figures.headroom(tmp_path))
    assert values["margin_x1_pmos_v"] == pytest.approx(0.05, abs=2e-4)
    assert values["margin_z2_nmos_v"] == pytest.approx(0.07, abs=2e-4)
    assert values["margin_z1_pmos_v"] == pytest.approx(0.25, abs=2e-4)
    assert values["headroom_v"] == pytest.approx(0.05, abs=2e-4)
    assert values["offset_mv"] == pytest.approx(4.0, abs=0.01)


def test_headroom_near_the_corner_is_its_own_figure(tmp_path):
    headroom_folder(tmp_path)
    values = dict(figures.headroom(tmp_path))
    assert values["margin_z2_nmos_corner_v"] == pytest.approx(0.02, abs=2e-4)
    assert values["margin_z1_pmos_corner_v"] == pytest.approx(0.04, abs=2e-4)
    assert values["margin_x1_pmos_corner_v"] == pytest.approx(0.10, abs=2e-4)
    assert values["headroom_corner_v"] == pytest.approx(0.02, abs=2e-4)
    assert values["headroom_v"] == pytest.approx(0.05, abs=2e-4)
    headroom_folder(tmp_path, corner=(0.3, -0.01))
    values = dict(figures.headroom(tmp_path))
    assert values["headroom_corner_v"] == pytest.approx(-0.01, abs=2e-4)
    assert values["margin_z1_pmos_corner_v"] == pytest.approx(-0.01, abs=2e-4)


def test_headroom_takes_the_worst_stack_and_run_in_either_order(tmp_path):
    headroom_folder(tmp_path, x1=(0.20, 0.06), z2=(0.03, 0.09, 0.30), offset=-0.004)
    values = dict(figures.headroom(tmp_path))
    assert values["margin_x1_pmos_v"] == pytest.approx(0.06, abs=2e-4)
    assert values["margin_z2_nmos_v"] == pytest.approx(0.03, abs=2e-4)
    assert values["headroom_v"] == pytest.approx(0.03, abs=2e-4)
    assert values["offset_mv"] == pytest.approx(4.0, abs=0.01)


def test_headroom_without_the_corner_runs_prints_no_corner_figure(tmp_path):
    headroom_folder(tmp_path)
    runs = (tmp_path / "headroom_runs.txt").read_text().splitlines()
    (tmp_path / "headroom_runs.txt").write_text("\n".join(line for line in runs if not line.endswith("corner")) + "\n")
    values = dict(figures.headroom(tmp_path))
    assert values["headroom_v"] == pytest.approx(0.05, abs=2e-4)
    assert not [name for name in values if "_corner" in name]


def test_headroom_fails_on_a_device_that_no_run_holds(tmp_path):
    headroom_folder(tmp_path)
    with (tmp_path / "headroom_stacks.txt").open("a") as stacks:
        stacks.write("z2_pmos xch.xs2.xz.xmp0.msky130_fd_pr__pfet_01v8_lvt\n")
    with pytest.raises(measure.MeasureError, match="xmp0"):
        figures.headroom(tmp_path)


def test_headroom_fails_on_missing_or_garbled_input(tmp_path):
    headroom_folder(tmp_path)
    (tmp_path / "headroom_c3_wide.dat").unlink()
    with pytest.raises(measure.MeasureError):
        figures.headroom(tmp_path)
    headroom_folder(tmp_path)
    text = (tmp_path / "headroom_c3_narrow.dat").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "headroom_c3_narrow.dat").write_text("\n".join(text))
    with pytest.raises(measure.MeasureError):
        figures.headroom(tmp_path)
    headroom_folder(tmp_path)
    (tmp_path / "headroom_runs.txt").write_text("run frequency place\nc0_narrow_corner 630e3 corner\n")
    with pytest.raises(measure.MeasureError, match="fifth"):
        figures.headroom(tmp_path)
    headroom_folder(tmp_path)
    (tmp_path / "headroom_runs.txt").write_text("run frequency\nc3_narrow 140e3\n")
    with pytest.raises(measure.MeasureError):
        figures.headroom(tmp_path)
    headroom_folder(tmp_path)
    with (tmp_path / "headroom_runs.txt").open("a") as runs:
        runs.write("c3_wide 560e3 middle\n")
    with pytest.raises(measure.MeasureError, match="middle"):
        figures.headroom(tmp_path)


def thd_range(path, frequency, second, pin_amplitude):
    time = np.linspace(0, 10 / frequency, 4001)
    phase = 2 * np.pi * frequency * time
    out = 0.9 + 0.3 * np.sin(phase) + 0.3 * second * np.sin(2 * phase)
    pin = 1.0 + pin_amplitude * np.sin(phase - 0.3)
    path.write_text("\n".join(f"{t:.9e} {o:.9e} {p:.9e}" for t, o, p in zip(time, out, pin)) + "\n")


def test_thd_prints_both_ranges_and_the_pin_level(tmp_path):
    thd_range(tmp_path / "thd_r0.dat", 140e3, 0.01, 0.13)
    thd_range(tmp_path / "thd_r1.dat", 560e3, 0.001, 0.12)
    lines = figures.thd(tmp_path)
    values = dict(lines)
    assert values["thd_narrow_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert values["thd_wide_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert [value for name, value in lines if name == "thd_dbc"] == pytest.approx([-40.0, -60.0], abs=0.05)
    assert values["in_pp_narrow_mv"] == pytest.approx(260.0, rel=1e-3)
    assert values["in_pp_wide_mv"] == pytest.approx(240.0, rel=1e-3)


def test_thd_fails_on_a_record_without_the_pin(tmp_path):
    time = np.linspace(0, 10 / 140e3, 4001)
    (tmp_path / "thd_r0.dat").write_text("\n".join(f"{t:.9e} {0.9:.9e}" for t in time) + "\n")
    thd_range(tmp_path / "thd_r1.dat", 560e3, 0.001, 0.12)
    with pytest.raises(measure.MeasureError):
        figures.thd(tmp_path)


def fullscale_case(folder, case, frequency, small_signal_db, tone_db, offset, second=0.01):
    freq = frequency * np.linspace(0.97, 1.03, 5)
    write_response(folder / f"fullscale_ac_{case}.dat", freq, 10 ** (small_signal_db / 20) * np.exp(-1j * freq / frequency))
    amplitude = 0.3 / 10 ** (small_signal_db / 20)
    (folder / f"fullscale_{case}.txt").write_text(f"frequency amplitude\n{frequency:g} {amplitude:.9g}\n")
    time = np.linspace(0, 24 / frequency, 24 * 400 + 1)
    tone = amplitude * 10 ** (tone_db / 20)
    out = 0.9 + offset + tone * np.sin(2 * np.pi * frequency * time) + second * tone * np.sin(4 * np.pi * frequency * time)
    out[time < 4 / frequency] += 0.1
    write_table(folder / f"fullscale_{case}.dat", {"time": time, "out": out, "vocm": 0.9 + 0 * time})
    return 2e3 * tone


def fullscale_folder(folder, code0=(0.4, 0.1), code3=(0.5, 0.2), second=(0.01, 0.01, 0.1, 0.01)):
    """Four cases: codes 0 and 3, narrow and wide, with the given gain losses and second harmonics."""
    swings = {}
    for code, losses, seconds in ((0, code0, second[:2]), (3, code3, second[2:])):
        gain = 0.3 if code == 0 else 17.3
        swings[code, "narrow"] = fullscale_case(folder, f"c{code}_r0", 630e3, gain, gain - losses[0], -0.013, seconds[0])
        swings[code, "wide"] = fullscale_case(folder, f"c{code}_r1", 2.52e6, gain, gain + losses[1], 0.002, seconds[1])
    return swings


def test_fullscale_gain_error_thd_and_offset(tmp_path):
    swings = fullscale_folder(tmp_path)
    lines = figures.fullscale(tmp_path)
    values = dict(lines)
    assert values["gain_error_narrow_c3_db"] == pytest.approx(0.5, abs=0.01)
    assert values["gain_error_wide_c3_db"] == pytest.approx(0.2, abs=0.01)
    assert values["gain_error_narrow_c0_db"] == pytest.approx(0.4, abs=0.01)
    assert [value for name, value in lines if name == "gain_error_c3_db"] == pytest.approx([0.5, 0.2], abs=0.01)
    assert [value for name, value in lines if name == "gain_error_c0_db"] == pytest.approx([0.4, 0.1], abs=0.01)
    assert values["thd_fs_narrow_c3_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert values["thd_fs_wide_c0_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert values["out_pp_narrow_c0_mv"] == pytest.approx(swings[0, "narrow"], rel=1e-3)
    assert values["out_pp_wide_c3_mv"] == pytest.approx(swings[3, "wide"], rel=1e-3)
    assert values["offset_narrow_c0_mv"] == pytest.approx(13.0, abs=0.01)
    assert values["offset_wide_c3_mv"] == pytest.approx(2.0, abs=0.01)


def test_fullscale_thd_lists_every_case_in_either_order(tmp_path):
    fullscale_folder(tmp_path, second=(0.1, 0.01, 0.01, 0.03))
    first = [value for name, value in figures.fullscale(tmp_path) if name == "thd_fs_dbc"]
    fullscale_folder(tmp_path, second=(0.01, 0.03, 0.1, 0.01))
    second = [value for name, value in figures.fullscale(tmp_path) if name == "thd_fs_dbc"]
    assert max(first) == pytest.approx(-20.0, abs=0.05) and max(second) == pytest.approx(-20.0, abs=0.05)
    assert first == pytest.approx([-20.0, -40.0, -40.0, -30.46], abs=0.05)


def test_fullscale_fails_on_missing_or_garbled_stimulus(tmp_path):
    fullscale_folder(tmp_path)
    (tmp_path / "fullscale_c3_r1.txt").write_text("frequency amplitude\n2.52e6\n")
    with pytest.raises(measure.MeasureError):
        figures.fullscale(tmp_path)
    (tmp_path / "fullscale_c3_r1.txt").unlink()
    with pytest.raises(measure.MeasureError):
        figures.fullscale(tmp_path)
    fullscale_folder(tmp_path)
    (tmp_path / "fullscale_c0_r0.dat").unlink()
    with pytest.raises(measure.MeasureError):
        figures.fullscale(tmp_path)


EXTRACTED_NOISE_TEXT = """inoise_total = 1.0e-04
inoise_total.m.xdut.xch.xs1.xcore.x0.msky130_fd_pr__pfet_01v8_lvt = 1.0e-05
inoise_total.m.xdut.xch.xs1.xcore.x1.msky130_fd_pr__nfet_01v8_lvt = 2.0e-05
inoise_total.m.xdut.xch.xs1.xcore.x1.msky130_fd_pr__nfet_01v8_lvt.id = 1.9e-05
inoise_total.m.xdut.xch.xs1.xcore.x2.msky130_fd_pr__pfet_01v8_lvt = 3.0e-05
inoise_total.m.xdut.xch.xs1.xcore.x3.msky130_fd_pr__nfet_01v8_lvt = 4.0e-05
inoise_total.m.xdut.xch.xs1.xcore.x4.msky130_fd_pr__pfet_01v8_lvt = 6.0e-05
inoise_total_r.xdut.xch.xs1.xr3.x0.rbody = 7.0e-05
"""


def test_noise_groups_extracted_core_by_its_nets(tmp_path):
    shutil.copy(CASES / "noise" / "cells.spice", tmp_path / "cells.spice")
    (tmp_path / "noise_band.txt").write_text(NOISE_BAND)
    (tmp_path / "noise_all.txt").write_text(EXTRACTED_NOISE_TEXT)
    values = dict(figures.noise(tmp_path))
    assert values["share_x1_pair_and_mirror_uv"] == pytest.approx(10.0)
    assert values["share_x1_sink_uv"] == pytest.approx(20.0)
    assert values["share_x1_output_uv"] == pytest.approx(50.0)
    assert values["share_gain_array_uv"] == pytest.approx(60.0)
    assert values["share_stage1_resistors_uv"] == pytest.approx(70.0)


def test_noise_fails_on_extracted_core_without_its_netlist(tmp_path):
    (tmp_path / "noise_band.txt").write_text(NOISE_BAND)
    (tmp_path / "noise_all.txt").write_text(EXTRACTED_NOISE_TEXT)
    with pytest.raises(measure.MeasureError):
        figures.noise(tmp_path)
    shutil.copy(CASES / "noise" / "cells.spice", tmp_path / "cells.spice")
    (tmp_path / "noise_all.txt").write_text(EXTRACTED_NOISE_TEXT.replace("xcore.x4.", "xcore.x9."))
    with pytest.raises(measure.MeasureError):
        figures.noise(tmp_path)


def own_case(folder, code, index, corner, small_signal_db, loss_db=0.0, second=0.01, margins=(0.2, 0.2, 0.2, 0.2)):
    """One case of the full-scale bench at the largest specified signal, with a response of known corner."""
    case = f"c{code}_r{index}"
    gain = 10 ** (small_signal_db / 20)
    # a Butterworth pair whose 3.000 dB point lies exactly on the corner
    f0 = corner / (10 ** 0.3 - 1) ** 0.25
    freq = np.logspace(4, np.log10(20e6), 661)
    write_response(folder / f"fullscale_own_ac_{case}.dat", freq, biquad(freq, f0, 2 ** -0.5, gain))
    frequency = 0.9 * corner
    near = frequency * np.linspace(0.98, 1.02, 5)
    write_response(folder / f"fullscale_own_tone_{case}.dat", near, biquad(near, f0, 2 ** -0.5, gain))
    amplitude = min(0.15, 0.3 / abs(biquad(frequency, f0, 2 ** -0.5, gain)))
    (folder / f"fullscale_own_{case}.txt").write_text(f"frequency amplitude\n{frequency:.9g} {amplitude:.9g}\n")
    time = np.linspace(0, 24 / frequency, 24 * 400 + 1)
    phase = 2 * np.pi * frequency * time
    tone = amplitude * abs(biquad(frequency, f0, 2 ** -0.5, gain)) * 10 ** (-loss_db / 20)
    columns = {"time": time, "out": 0.9 + tone * np.sin(phase) + second * tone * np.sin(2 * phase),
               "vocm": 0.9 + 0 * time, "source": 1.0 + amplitude * np.sin(phase)}
    for (device, sign), margin in zip([(XMO0, -1), (XMPC0, -1), (XMN0, 1), (XMPZ7, -1)], margins):
        vdsat = 0.15 + 0.01 * np.sin(phase)
        vds = vdsat + margin + 0.1 * (1 + np.sin(phase))
        vds[time < 2 / frequency] -= 0.5
        columns[f"{device}[vds]"] = sign * vds
        columns[f"{device}[vdsat]"] = sign * vdsat
    write_table(folder / f"fullscale_own_{case}.dat", columns)
    return 2e3 * tone, 2e3 * amplitude


def own_folder(folder, seconds=(0.01, 0.01, 0.01, 0.01), losses=(0.0, 0.0, 0.0, 0.0), margins=None):
    """Codes 1 and 3 in both ranges; code 1 narrow is held by the source, the rest by out."""
    shutil.copy(CASES / "headroom" / "headroom_stacks.txt", folder / "headroom_stacks.txt")
    margins = margins or [(0.2, 0.2, 0.2, 0.2)] * 4
    levels = {}
    cases = [(1, 0, 660e3, 0.0), (3, 0, 660e3, 17.6), (1, 1, 2.65e6, 6.0), (3, 1, 2.65e6, 17.6)]
    for (code, index, corner, gain), second, loss, margin in zip(cases, seconds, losses, margins):
        levels[code, index] = own_case(folder, code, index, corner, gain, loss, second, margin)
    return levels


def test_fullscale_own_tone_level_thd_gain_and_headroom(tmp_path):
    levels = own_folder(tmp_path, seconds=(0.01, 0.1, 0.0316, 0.01), losses=(0.5, 0.0, 0.2, 0.0),
                        margins=[(0.2, 0.2, 0.2, 0.2), (0.2, 0.03, 0.2, 0.2), (0.2, 0.2, 0.2, 0.2), (0.2, 0.2, 0.08, 0.2)])
    values = dict(figures.fullscale_own(tmp_path))
    assert values["tone_narrow_c1_khz"] == pytest.approx(594.0, rel=2e-4)
    assert values["corner_wide_c3_khz"] == pytest.approx(2650.0, rel=2e-4)
    # code 1 in the narrow range at 0 dB: 300 mVpp at the source, not 600 mVpp at out
    assert values["source_pp_narrow_c1_mv"] == pytest.approx(300.0, rel=1e-3)
    assert values["out_pp_narrow_c1_mv"] == pytest.approx(levels[1, 0][0], rel=1e-3)
    assert values["out_pp_narrow_c3_mv"] == pytest.approx(600.0, rel=1e-3)
    assert values["source_pp_narrow_c3_mv"] == pytest.approx(levels[3, 0][1], rel=1e-3) and levels[3, 0][1] < 300
    assert values["thd_narrow_c1_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert values["thd_narrow_c3_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert values["thd_wide_c1_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert values["gain_error_narrow_c1_db"] == pytest.approx(0.5, abs=0.01)
    assert values["gain_error_wide_c1_db"] == pytest.approx(0.2, abs=0.01)
    assert values["gain_error_wide_c3_db"] == pytest.approx(0.0, abs=0.01)
    assert values["headroom_narrow_c3_v"] == pytest.approx(0.03, abs=2e-3)
    assert values["margin_x1_pmos_narrow_c3_v"] == pytest.approx(0.03, abs=2e-3)
    assert values["headroom_wide_c3_v"] == pytest.approx(0.08, abs=2e-3)
    assert values["margin_z2_nmos_wide_c3_v"] == pytest.approx(0.08, abs=2e-3)


def test_fullscale_own_lists_every_case_in_either_order(tmp_path):
    own_folder(tmp_path, seconds=(0.1, 0.01, 0.01, 0.0316), losses=(0.0, 0.9, 0.1, 0.0),
               margins=[(0.05,) * 4, (0.2,) * 4, (0.2,) * 4, (0.2,) * 4])
    first = figures.fullscale_own(tmp_path)
    own_folder(tmp_path, seconds=(0.0316, 0.01, 0.01, 0.1), losses=(0.0, 0.1, 0.9, 0.0),
               margins=[(0.2,) * 4, (0.2,) * 4, (0.2,) * 4, (0.05,) * 4])
    second = figures.fullscale_own(tmp_path)
    for lines in (first, second):
        assert max(value for name, value in lines if name == "thd_dbc") == pytest.approx(-20.0, abs=0.05)
        assert max(value for name, value in lines if name == "gain_error_db") == pytest.approx(0.9, abs=0.01)
        assert min(value for name, value in lines if name == "headroom_v") == pytest.approx(0.05, abs=2e-3)
    assert [value for name, value in first if name == "thd_dbc"] == pytest.approx([-20.0, -40.0, -40.0, -30.0], abs=0.05)


def test_fullscale_own_fails_on_a_wrong_tone_or_level(tmp_path):
    own_folder(tmp_path)
    (tmp_path / "fullscale_own_c3_r1.txt").write_text(f"frequency amplitude\n{0.8 * 2.65e6:g} 0.0395\n")
    with pytest.raises(measure.MeasureError, match="not 0.9 of"):
        figures.fullscale_own(tmp_path)
    own_folder(tmp_path)
    # the narrow code 1 case driven at 600 mVpp at out, twice the specified input
    text = (tmp_path / "fullscale_own_c1_r0.txt").read_text().replace(" 0.15\n", " 0.3\n")
    (tmp_path / "fullscale_own_c1_r0.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match="not the smaller"):
        figures.fullscale_own(tmp_path)


def test_fullscale_own_fails_on_missing_or_garbled_input(tmp_path):
    own_folder(tmp_path)
    (tmp_path / "fullscale_own_c1_r1.txt").write_text("frequency amplitude\n2.4e6\n")
    with pytest.raises(measure.MeasureError):
        figures.fullscale_own(tmp_path)
    own_folder(tmp_path)
    (tmp_path / "fullscale_own_ac_c3_r0.dat").unlink()
    with pytest.raises(measure.MeasureError):
        figures.fullscale_own(tmp_path)
    own_folder(tmp_path)
    table = figures.read_table(tmp_path / "fullscale_own_c3_r1.dat")
    del table["source"]
    write_table(tmp_path / "fullscale_own_c3_r1.dat", table)
    with pytest.raises(measure.MeasureError, match="source"):
        figures.fullscale_own(tmp_path)
    own_folder(tmp_path)
    table = figures.read_table(tmp_path / "fullscale_own_c1_r0.dat")
    del table[f"{XMN0}[vdsat]".lower()]
    write_table(tmp_path / "fullscale_own_c1_r0.dat", table)
    with pytest.raises(measure.MeasureError, match="vdsat"):
        figures.fullscale_own(tmp_path)
    own_folder(tmp_path)
    (tmp_path / "headroom_stacks.txt").unlink()
    with pytest.raises(measure.MeasureError):
        figures.fullscale_own(tmp_path)
