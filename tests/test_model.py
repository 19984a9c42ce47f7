import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ikabb import model, model_bench
from ikabb.model import ModelError

CASES = Path(__file__).parent / "cases" / "model"
FREQ = np.logspace(3, 8, 2001)


def biquad(freq, f0, q):
    s = 1j * freq / f0
    return 1 / (s * s + s / q + 1)


def chebyshev(freq, f3):
    (f1, q1), (f2, q2) = model.CHEBYSHEV_LOW_Q, model.CHEBYSHEV_HIGH_Q
    return biquad(freq, f1 * f3, q1) * biquad(freq, f2 * f3, q2)


# Measurement on analytic responses
def test_corner_of_a_butterworth_biquad_is_f0():
    assert model.f3db(FREQ, 3.0 * biquad(FREQ, 700e3, 1 / np.sqrt(2))) == pytest.approx(700e3, rel=2e-3)


def test_corner_of_the_chebyshev_pairs_is_f3():
    assert model.f3db(FREQ, chebyshev(FREQ, 2.8e6)) == pytest.approx(2.8e6, rel=5e-3)


def test_swapped_pole_pairs_move_the_corner():
    (f1, q1), (f2, q2) = model.CHEBYSHEV_LOW_Q, model.CHEBYSHEV_HIGH_Q
    swapped = biquad(FREQ, f1 * 700e3, q2) * biquad(FREQ, f2 * 700e3, q1)
    assert model.f3db(FREQ, swapped) == pytest.approx(0.9375 * 700e3, rel=5e-3)


def test_corner_refuses_a_flat_response():
    with pytest.raises(model.measure.MeasureError):
        model.f3db(FREQ, np.ones_like(FREQ))


# The ideal channel against the closed forms
def ideal_values(f3):
    """Element values that put stage 1 on the low-Q pair and stage 2 on the high-Q pair."""
    source, r1, r2, r3 = 1e3, 2.58e3, 2.93e3, 20.9e3
    w0, q = 2 * np.pi * model.CHEBYSHEV_LOW_Q[0] * f3, model.CHEBYSHEV_LOW_Q[1]
    ra = source + r1
    product = (ra + r2) / (ra * r2 * r3 * w0 ** 2)
    k = w0 / q * ra * r3 * product
    roots = np.roots([-(r3 / ra + 1), k / ra, -product])
    c2 = float(max(root.real for root in roots if root.real > 0 and abs(root.imag) < 1e-20))
    c1 = product / c2
    w0, q = 2 * np.pi * model.CHEBYSHEV_HIGH_Q[0] * f3, model.CHEBYSHEV_HIGH_Q[1]
    s2_r1 = 2.95e3
    s2_r2 = 4 * q * q * s2_r1
    c = 1 / (w0 * np.sqrt(s2_r1 * s2_r2))
    resistors = {"s1_r1": r1, "s1_r2": r2, "s1_r3": r3, "s2_r1": s2_r1, "s2_r2": s2_r2, "rl": 6.36e3}
    capacitors = {"s1c1": c1, "s1c2": c2, "s2c1": c, "s2c2": c}
    return resistors, capacitors, source


def test_ideal_channel_is_the_chebyshev_response():
    resistors, capacitors, source = ideal_values(700e3)
    channel = model.ideal_channel(resistors, {"narrow": capacitors, "wide": capacitors}, source)
    for code in model.CODES:
        gain = model.response(channel, code, "narrow", FREQ)
        expected = model.ideal_gain(code, channel) * chebyshev(FREQ, 700e3)
        assert np.max(np.abs(20 * np.log10(np.abs(gain / expected)))) < 1e-3
    assert model.ideal_gain(3, channel) / model.ideal_gain(0, channel) == pytest.approx(8.0)
    assert model.f3db(FREQ, model.response(channel, 0, "narrow", FREQ)) == pytest.approx(700e3, rel=5e-3)


def test_ideal_stages_match_their_equations():
    resistors, capacitors, source = ideal_values(700e3)
    s = 2j * np.pi * FREQ
    first = model.stage1_transadmittance(s, 0.25, source + resistors["s1_r1"], resistors["s1_r2"], resistors["s1_r3"],
                                         capacitors["s1c1"], capacitors["s1c2"])
    second = model.stage2_current_gain(s, resistors["s2_r1"], resistors["s2_r2"], capacitors["s2c1"], capacitors["s2c2"])
    chain = np.abs(first * 4 * second * resistors["rl"])
    channel = model.ideal_channel(resistors, {"narrow": capacitors, "wide": capacitors}, source)
    assert np.allclose(np.abs(model.response(channel, 0, "narrow", FREQ)), chain, rtol=1e-6)


# Worst of the two ranges
def test_worst_error_takes_the_larger_range_in_either_order():
    assert model.worst_error({"narrow": 0.8, "wide": -2.6}) == (2.6, "wide")
    assert model.worst_error({"narrow": -2.6, "wide": 0.8}) == (2.6, "narrow")
    assert model.worst_error({"narrow": 1.0, "wide": 3.0}) == (3.0, "wide")
    assert model.worst_error({"narrow": 3.0, "wide": 1.0}) == (3.0, "narrow")


def test_corner_error_is_signed_against_the_transistors():
    assert model.corner_error_pct(693e3, 700e3) == pytest.approx(-1.0)
    assert model.corner_error_pct(707e3, 700e3) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        model.corner_error_pct(700e3, 0.0)


# Passband gain at each code
def unity_channel():
    """The ideal channel with RL equal to the source, R1 and R2, so that code 0 is 0 dB."""
    resistors, capacitors, source = ideal_values(700e3)
    resistors["rl"] = source + resistors["s1_r1"] + resistors["s1_r2"]
    return model.ideal_channel(resistors, {"narrow": capacitors, "wide": capacitors}, source)


def step_gains(narrow, wide):
    """Gains that sit the given errors in dB above code x 20 log 2."""
    return {(span, code): model.STEP_DB * code + errors[code] for span, errors in (("narrow", narrow), ("wide", wide))
            for code in model.CODES}


def test_unity_channel_sits_on_the_steps():
    errors = model.gain_errors(model.passband_gains(unity_channel()))
    assert max(abs(error) for error in errors.values()) < 1e-3
    assert model.STEP_DB == pytest.approx(6.0206, abs=1e-4)


def test_gain_errors_of_known_alphas():
    channel = unity_channel()
    channel.conveyors["narrow"]["ccii1"].alpha[1] *= 1.25
    channel.conveyors["wide"]["ccii2"].alpha[0] = 3.5
    errors = model.gain_errors(model.passband_gains(channel))
    assert errors["narrow", 1] == pytest.approx(1.938, abs=2e-3)
    for code in (0, 2, 3):
        assert errors["narrow", code] == pytest.approx(0.0, abs=1e-3)
    for code in model.CODES:
        assert errors["wide", code] == pytest.approx(-1.160, abs=2e-3)
    assert model.worst_gain_error(model.passband_gains(channel)) == (pytest.approx(1.938, abs=2e-3), "narrow", 1)


def test_worst_gain_error_takes_the_larger_magnitude_in_either_order():
    small, large = [0.0, 0.1, -0.2, 0.3], [0.0, -0.45, 0.1, 0.2]
    assert model.worst_gain_error(step_gains(small, large)) == (pytest.approx(0.45), "wide", 1)
    assert model.worst_gain_error(step_gains(large, small)) == (pytest.approx(0.45), "narrow", 1)
    assert model.worst_gain_error(step_gains([0.0, 0.0, 0.0, -0.6], [0.5, 0.0, 0.0, 0.0])) == (pytest.approx(0.6), "narrow", 3)
    assert model.worst_gain_error(step_gains([0.5, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, -0.6])) == (pytest.approx(0.6), "wide", 3)


def test_a_missing_or_garbled_gain_raises():
    gains = step_gains([0.0] * 4, [0.0] * 4)
    del gains["wide", 2]
    with pytest.raises(ModelError, match="wide code 2"):
        model.worst_gain_error(gains)
    with pytest.raises(ModelError, match="narrow code 3"):
        model.worst_gain_error(step_gains([0.0, 0.0, 0.0, np.nan], [0.0] * 4))


def test_gain_figures_lead_with_the_worst_error():
    channel = unity_channel()
    channel.conveyors["narrow"]["ccii2"].alpha[0] = 3.5
    printed = dict(model_bench.gain_figures(channel))
    assert model_bench.gain_figures(channel)[0][0] == "gain_error_db"
    assert printed["gain_error_db"] == pytest.approx(1.160, abs=2e-3)
    assert printed["gain_model_wide_c3_db"] == pytest.approx(18.062, abs=2e-3)
    assert printed["gain_error_narrow_c2_db"] == pytest.approx(-1.160, abs=2e-3)


def test_the_model_reads_without_its_bench():
    done = subprocess.run([sys.executable, "-c", "import sys, ikabb.model; print('ikabb.model_bench' in sys.modules)"],
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "False"


# Conveyor values from block records
TRUE = dict(follower=1.0005, rx=25.0, lx=10e-6, gx=0.4e-6, cx=300e-15, cy=80e-15, alpha=0.5, tau=-2e-10, gz=0.2e-6, cz=210e-15)
LOAD = 2.93e3


def write_record(path, freq, columns):
    lines = ["frequency " + " ".join(f"{name} {name}" for name in columns)]
    for index, frequency in enumerate(freq):
        lines.append(f"{frequency:.9e} " + " ".join(f"{value[index].real:.12e} {value[index].imag:.12e}" for value in columns.values()))
    path.write_text("\n".join(lines) + "\n")


def block_runs(folder, true):
    """The block's three runs, solved from the conveyor's own equations."""
    freq = np.logspace(4, np.log10(30e6), 301)
    s = 2j * np.pi * freq
    zx, inner, zz = true["rx"] + s * true["lx"], true["gx"] + s * true["cx"], true["gz"] + s * true["cz"]
    alpha = true["alpha"] * (1 + s * true["tau"])
    for port, (vy, vd, vz) in {"y": (1, 0, 0), "drive": (0, 1, 0), "z": (0, 0, 1)}.items():
        vx = (true["follower"] * vy * LOAD + vd * zx) / (LOAD + zx)
        into_x = (vd - vx) / LOAD
        columns = {"v(x)": vx, "i(vx)": into_x, "i(vy)": -s * true["cy"] * vy * np.ones_like(s),
                   "i(vz)": alpha * (-into_x + inner * vx) - zz * vz}
        write_record(folder / f"ccii_{port}.dat", freq, columns)


def test_conveyor_values_come_back_from_its_records(tmp_path):
    block_runs(tmp_path, TRUE)
    for span, unit in model_bench.conveyor(tmp_path, "ccii", {0: ""}).items():
        assert unit.rx == pytest.approx(TRUE["rx"], rel=1e-3)
        assert unit.lx == pytest.approx(TRUE["lx"], rel=1e-3)
        assert unit.follower == pytest.approx(TRUE["follower"], rel=1e-6)
        assert unit.alpha[0] == pytest.approx(TRUE["alpha"], rel=1e-4)
        assert unit.tau[0] == pytest.approx(TRUE["tau"], rel=1e-2)
        assert unit.cy == pytest.approx(TRUE["cy"], rel=1e-3)
        assert unit.cx == pytest.approx(TRUE["cx"], rel=1e-2)
        assert unit.gx == pytest.approx(TRUE["gx"], rel=2e-2)
        assert unit.gz[0] == pytest.approx(TRUE["gz"], rel=1e-3)
        assert unit.cz[0] == pytest.approx(TRUE["cz"], rel=1e-3)


def test_a_missing_conveyor_run_raises(tmp_path):
    block_runs(tmp_path, TRUE)
    (tmp_path / "ccii_z.dat").unlink()
    with pytest.raises(ModelError, match="ccii_z.dat is missing"):
        model_bench.conveyor(tmp_path, "ccii", {0: ""})


def test_a_garbled_conveyor_run_raises(tmp_path):
    block_runs(tmp_path, TRUE)
    record = tmp_path / "ccii_drive.dat"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:]) + "\n")
    with pytest.raises(ModelError, match="not numeric"):
        model_bench.conveyor(tmp_path, "ccii", {0: ""})


def test_a_conveyor_with_negative_x_resistance_raises(tmp_path):
    block_runs(tmp_path, TRUE | {"rx": -25.0})
    with pytest.raises(ModelError, match="not a conveyor"):
        model_bench.conveyor(tmp_path, "ccii", {0: ""})


@pytest.mark.parametrize("name", ["garbled_header.dat", "not_numeric.dat", "short_row.dat", "no_rows.dat", "absent.dat"])
def test_garbled_or_missing_records_raise(name):
    with pytest.raises(ModelError):
        model_bench.read_record(CASES / name, ["v(out)"])


# an ngspice ascii noise file that promises three points and stops after two
TRUNCATED_NOISE = (
    'Title: noise\n'
    'No. Variables: 2\n'
    'No. Points: 3\n'
    'Variables:\n'
    '\t0\tfrequency\tfrequency\n'
    '\t1\tonoise.m.xbias.xmref.msky130_fd_pr__nfet_01v8\tvoltage-density\n'
    'Values:\n'
    '0\t1e3\n'
    '\t1e-12\n'
    '1\t1e4\n'
    '\t1e-12\n'
)


def test_truncated_noise_run_raises(tmp_path):
    (tmp_path / "truncated_noise.raw").write_text(TRUNCATED_NOISE)
    with pytest.raises(ModelError):
        model_bench.read_raw(tmp_path / "truncated_noise.raw")


def test_noise_of_an_unknown_device_raises():
    record = {"frequency": np.array([1e3, 1e4]), "onoise.m.xother.xm1.msky130_fd_pr__nfet_01v8": np.array([1e-9, 1e-9])}
    with pytest.raises(ModelError, match="unknown device"):
        model_bench.noise_groups(record, model_bench.ccii2_device)


def test_noise_groups_add_powers():
    freq = np.array([1e3, 1e4])
    record = {"frequency": freq,
              "onoise.m.xconv.xm1.msky130_fd_pr__nfet_01v8_lvt": np.array([3e-9, 3e-9]),
              "onoise.m.xconv.xm1.msky130_fd_pr__nfet_01v8_lvt.id": np.array([1.0, 1.0]),
              "onoise.m.xconv.xms0.msky130_fd_pr__nfet_01v8": np.array([4e-9, 4e-9]),
              "onoise.m.xz.xmn0.msky130_fd_pr__nfet_01v8": np.array([1e-9, 2e-9]),
              "onoise.m.xz.xmn1.msky130_fd_pr__nfet_01v8": np.array([2e-9, 2e-9]),
              "onoise_r.xr1.x0.rbody": np.array([9.0, 9.0])}
    groups = model_bench.noise_groups(record, model_bench.ccii2_device)
    assert groups["y"] == pytest.approx([9e-18, 9e-18])
    assert groups["x"] == pytest.approx([16e-18, 16e-18])
    assert groups["z"] == pytest.approx([5e-18, 8e-18])


def test_resistor_noise_of_the_source_alone_is_4ktr():
    resistors, capacitors, source = ideal_values(700e3)
    channel = model.ideal_channel(resistors, {"narrow": capacitors, "wide": capacitors}, source)
    channel.wires |= {"rvcm": 1e9, "rvocm": 1e9, "radc": 1e-9}
    quiet = model.NoiseSources([1e2, 1e7], *([[0.0, 0.0]] * 6))
    freq = np.logspace(3, np.log10(700e3), 201)
    _, parts = model.input_noise(channel, quiet, 3, "narrow", freq)
    expected = np.sqrt(4 * model.BOLTZMANN * 300.15 * source * (700e3 - 1e3))
    assert model.integrated(freq, parts["rsource"]) == pytest.approx(expected, rel=1e-3)


def test_netlist_element_on_other_nodes_raises():
    with pytest.raises(ModelError, match="expects"):
        model_bench.element({"xr1": ["in", "b", "vss", "sky130_fd_pr__res_high_po_5p73", "L=1"]}, "xr1", ("in", "a", "vss"))
