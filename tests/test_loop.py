import numpy as np
import pytest

from ikabb import figures, measure

F0 = {0: 0.7e6, 1: 2.8e6}


def two_pole_loop(freq, dc, second=100e6):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * second)))


def write_loop(path, dc, second=100e6):
    freq = np.logspace(4, np.log10(3e9), 1500)
    rows = [f"{f:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(freq, two_pole_loop(freq, dc, second))]
    path.write_text("\n".join(rows) + "\n")


def bandpass(freq, centre, q=5.0):
    s = 1j * freq / centre
    return s / q / (s * s + s / q + 1)


def crest_response(freq, span):
    """A Butterworth corner at F0, an x current of 0.1 mA/V peaking at half of it, and ten times that past it."""
    s = 1j * freq / F0[span]
    gain = 1 / (s * s + np.sqrt(2) * s + 1)
    current = 1e-4 * bandpass(freq, F0[span] / 2) + 1e-3 * (freq > 1.5 * F0[span])
    return gain, current


# x1's crest is 0.15 V times 0.1 mA/V; x2's trials give 10 uA sunk and 15 uA sourced
X1_CREST = 15e-6
X2_TRIAL = "10e-6 0.9 0.6 1.1"


def write_crests(folder, spans, x2=X2_TRIAL, rest=False, x1=X1_CREST):
    for span in spans:
        freq = np.sort(np.append(np.logspace(4, 8, 161), F0[span] / 2))
        gain, current = crest_response(freq, span)
        rows = [f"{f:.9e} {g.real:.9e} {g.imag:.9e} {i.real:.9e} {i.imag:.9e}" for f, g, i in zip(freq, gain, current)]
        (folder / f"crest_r{span}.dat").write_text("frequency out out i i\n" + "\n".join(rows) + "\n")
    (folder / "crest_x2.txt").write_text(f"trial_a out_rest_v out_sink_v out_source_v\n{x2}\n")
    trial, rest_v, sunk, sourced = (float(word) for word in x2.split())
    currents = {1: {"crest_sink": x1, "crest_source": -x1, "overload_sink": 46e-6, "overload_source": -46e-6},
                2: {"crest_sink": trial * 0.3 / (rest_v - sunk), "crest_source": -trial * 0.3 / (sourced - rest_v)}}
    lines = ["span conveyor case current_a"]
    for span in spans:
        for conveyor, cases in currents.items():
            if rest:
                lines.append(f"{span} {conveyor} rest 0")
            lines += [f"{span} {conveyor} {case} {current:.6e}" for case, current in cases.items()]
    (folder / "crest_currents.txt").write_text("\n".join(lines) + "\n")


# loop gains at DC by case, unequal so that a record read under the wrong name shows
CREST_DC = {"crest_sink": 300.0, "crest_source": 30.0, "overload_sink": 3000.0, "overload_source": 10.0}


def write_loops(folder, dc_by_conveyor):
    for conveyor, dc in dc_by_conveyor.items():
        for span in (0, 1):
            for code in (0, 3):
                write_loop(folder / f"loop_ccii{conveyor}_r{span}_c{code}.dat", dc)
            for case in figures.CREST_CASES[conveyor]:
                write_loop(folder / f"loop_ccii{conveyor}_r{span}_c0_{case}.dat", CREST_DC[case] * conveyor)
    write_crests(folder, (0, 1))


def loop_db(dc, at):
    return 20 * np.log10(np.abs(two_pole_loop(np.array([at]), dc))[0])


def margin(dc):
    freq = np.logspace(4, np.log10(3e9), 1500)
    return measure.phase_margin(freq, two_pole_loop(freq, dc))[0]


def test_loop_gain_at_one_fifth_of_each_corner_and_at_the_tone(tmp_path):
    write_loops(tmp_path, {1: 100.0, 2: 1000.0})
    values = dict(figures.loop(tmp_path))
    assert values["loop_gain_ccii1_r0_c0_140k_db"] == pytest.approx(loop_db(100, 140e3), abs=0.01)
    assert values["loop_gain_ccii1_r1_c3_560k_db"] == pytest.approx(loop_db(100, 560e3), abs=0.01)
    assert values["loop_gain_ccii2_r0_c3_140k_db"] == pytest.approx(loop_db(1000, 140e3), abs=0.01)
    assert values["loop_gain_ccii2_r1_c0_560k_db"] == pytest.approx(loop_db(1000, 560e3), abs=0.01)
    assert values["loop_gain_ccii2_r1_c3_2520k_db"] == pytest.approx(loop_db(1000, 2.52e6), abs=0.01)
    assert len([name for name in values if name.startswith("loop_gain_") and name.endswith("_140k_db")]) == 4 + 6
    assert len([name for name in values if name.endswith("_2520k_db")]) == 8 + 12
    assert "pm_ccii2_r1_c0_deg" in values and "ugf_ccii1_r0_c0_mhz" in values


def test_crest_margins_by_case(tmp_path):
    write_loops(tmp_path, {1: 100.0, 2: 1000.0})
    lines = figures.loop(tmp_path)
    values = dict(lines)
    assert values["pm_ccii1_r0_c0_crest_sink_deg"] == pytest.approx(margin(300))
    assert values["pm_ccii1_r1_c0_crest_source_deg"] == pytest.approx(margin(30))
    assert values["pm_ccii2_r0_c0_crest_source_deg"] == pytest.approx(margin(60))
    assert values["pm_ccii1_r0_c0_overload_sink_deg"] == pytest.approx(margin(3000))
    assert values["loop_gain_ccii2_r1_c0_crest_sink_2520k_db"] == pytest.approx(loop_db(600, 2.52e6), abs=0.01)
    # the row's figure takes the eight crest cases, and neither the idle nor the overload ones
    crest = sorted(value for name, value in lines if name == "pm_crest_deg")
    expected = sorted(margin(dc * conveyor) for conveyor in (1, 2) for _ in (0, 1) for dc in (300, 30))
    assert crest == pytest.approx(expected)
    assert len([name for name, _ in lines if name == "pm_deg"]) == 8
    assert values["current_ccii1_r1_c0_crest_source_ua"] == pytest.approx(-15.0, rel=1e-6)
    assert values["current_ccii2_r0_c0_crest_source_ua"] == pytest.approx(-15.0, rel=1e-6)
    assert values["current_ccii2_r0_c0_crest_sink_ua"] == pytest.approx(10.0, rel=1e-6)


def test_crest_currents_from_their_runs(tmp_path):
    write_crests(tmp_path, (0, 1))
    forced, lines = figures.crest_currents(tmp_path, (0, 1))
    values = dict(lines)
    assert values["crest_x1_r0_ua"] == pytest.approx(15.0, rel=1e-6)
    assert values["crest_x1_r1_ua"] == pytest.approx(15.0, rel=1e-6)
    assert values["crest_x2_sink_ua"] == pytest.approx(10.0, rel=1e-9)
    assert values["crest_x2_source_ua"] == pytest.approx(15.0, rel=1e-9)
    assert forced[1, 2, "crest_source"] == pytest.approx(-15e-6, rel=1e-6)
    # the other way round: out moves less when sunk
    write_crests(tmp_path, (0,), x2="10e-6 0.9 0.75 1.3")
    values = dict(figures.crest_currents(tmp_path, (0,))[1])
    assert values["crest_x2_sink_ua"] == pytest.approx(20.0, rel=1e-9)
    assert values["crest_x2_source_ua"] == pytest.approx(7.5, rel=1e-9)


@pytest.mark.parametrize("x1", [2 * X1_CREST, -X1_CREST])
def test_crest_currents_fail_when_the_forced_current_is_not_the_crest(tmp_path, x1):
    write_crests(tmp_path, (0,), x1=x1)
    with pytest.raises(measure.MeasureError):
        figures.crest_currents(tmp_path, (0,))


def test_crest_currents_fail_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.crest_currents(tmp_path, (0,))
    write_crests(tmp_path, (0,))
    (tmp_path / "crest_x2.txt").write_text("trial_a out_rest_v out_sink_v out_source_v\n10e-6 0.9 0.6\n")
    with pytest.raises(measure.MeasureError):
        figures.crest_currents(tmp_path, (0,))
    # a sunk trial that raises out
    write_crests(tmp_path, (0,), x2="10e-6 0.9 1.1 0.6")
    with pytest.raises(measure.MeasureError):
        figures.crest_currents(tmp_path, (0,))
    write_crests(tmp_path, (0,))
    (tmp_path / "crest_r0.dat").unlink()
    with pytest.raises(measure.MeasureError):
        figures.crest_currents(tmp_path, (0,))


def test_loop_fails_on_a_missing_record(tmp_path):
    write_loops(tmp_path, {1: 100.0, 2: 1000.0})
    (tmp_path / "loop_ccii2_r1_c3.dat").unlink()
    with pytest.raises(measure.MeasureError):
        figures.loop(tmp_path)
    write_loops(tmp_path, {1: 100.0, 2: 1000.0})
    (tmp_path / "loop_ccii1_r1_c0_overload_source.dat").unlink()
    with pytest.raises(measure.MeasureError):
        figures.loop(tmp_path)


def test_loop_fails_on_a_crest_case_that_was_not_forced(tmp_path):
    write_loops(tmp_path, {1: 100.0, 2: 1000.0})
    path = tmp_path / "crest_currents.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if line != "1 2 crest_sink 1.000000e-05") + "\n")
    with pytest.raises(measure.MeasureError):
        figures.loop(tmp_path)


def ringing_record(ratio, polarity=1.0, settled=0.9):
    """A 20 MHz step response whose second extremum is the given fraction of its first, after a step at 20 ns."""
    time = np.linspace(0, 320e-9, 6401)
    omega = 2 * np.pi * 20e6
    alpha = omega * np.log(1 / ratio) / np.pi
    after = np.clip(time - 20e-9, 0, None)
    return time, settled + polarity * 5e-3 * np.exp(-alpha * after) * np.sin(omega * after)


@pytest.mark.parametrize("polarity", [1.0, -1.0])
def test_ringing_of_a_damped_step(polarity):
    time, signal = ringing_record(0.3, polarity)
    assert measure.ringing(time, signal, 20e-9, 50e-9) == pytest.approx(30.0, abs=0.1)


def test_ringing_without_overshoot_is_zero():
    time = np.linspace(0, 320e-9, 6401)
    after = np.clip(time - 20e-9, 0, None)
    signal = 1.0 + 5e-3 * (np.exp(-after / 10e-9) - np.exp(-after / 2e-9))
    assert measure.ringing(time, signal, 20e-9, 50e-9) == pytest.approx(0.0, abs=1e-6)


def test_ringing_fails_without_a_step_or_a_settling_window():
    time, signal = ringing_record(0.3)
    with pytest.raises(measure.MeasureError):
        measure.ringing(time, signal, 300e-9, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.ringing(time, np.full_like(time, 0.9), 20e-9, 50e-9)


RING_BY_CASE = {(1, "rest"): 0.02, (1, "crest_sink"): 0.3, (1, "crest_source"): 0.1, (1, "overload_sink"): 0.5,
                (1, "overload_source"): 0.2, (2, "rest"): 0.05, (2, "crest_sink"): 0.15, (2, "crest_source"): 0.25}


def crest_step_folder(folder):
    write_crests(folder, (0,), rest=True)
    for (conveyor, case), ratio in RING_BY_CASE.items():
        time, signal = ringing_record(ratio)
        rows = [f"{t:.9e} {v:.9e}" for t, v in zip(time, signal)]
        (folder / f"step_ccii{conveyor}_{case}.dat").write_text("\n".join(rows) + "\n")


def test_crest_step_ringing_by_case(tmp_path):
    crest_step_folder(tmp_path)
    lines = figures.crest_step(tmp_path)
    values = dict(lines)
    assert values["ring_ccii1_crest_sink_pct"] == pytest.approx(30.0, abs=0.1)
    assert values["ring_ccii2_crest_source_pct"] == pytest.approx(25.0, abs=0.1)
    assert values["ring_ccii1_overload_sink_pct"] == pytest.approx(50.0, abs=0.1)
    assert values["ring_ccii2_rest_pct"] == pytest.approx(5.0, abs=0.1)
    # the row's figure takes the four crest cases only
    assert sorted(value for name, value in lines if name == "ring_pct") == pytest.approx([10.0, 15.0, 25.0, 30.0], abs=0.1)


def test_crest_step_fails_on_a_missing_step(tmp_path):
    crest_step_folder(tmp_path)
    (tmp_path / "step_ccii2_crest_sink.dat").unlink()
    with pytest.raises(measure.MeasureError):
        figures.crest_step(tmp_path)
