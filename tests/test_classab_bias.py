import shutil
from pathlib import Path

import pytest

from ikabb import figures, measure

CASE = Path(__file__).parent / "cases" / "classab_bias"

IDLE_HEADER = "conveyor supply iq_p_ua iq_n_ua control_p_ua control_n_ua abp_room_v abn_room_v"
PEAK_HEADER = "supply peak_ua unit_p_ua unit_n_ua"


def write_case(folder, idle, peaks):
    """idle: (conveyor, supply) -> six values; peaks: supply -> {peak: (unit_p, unit_n)}."""
    lines = [IDLE_HEADER] + [f"{conveyor} {supply} " + " ".join(str(value) for value in values)
                             for (conveyor, supply), values in idle.items()]
    (folder / "classab_bias.txt").write_text("\n".join(lines) + "\n")
    lines = [PEAK_HEADER] + [f"{supply} {peak} {unit_p} {unit_n}"
                             for supply, points in peaks.items() for peak, (unit_p, unit_n) in points.items()]
    (folder / "classab_peak.txt").write_text("\n".join(lines) + "\n")


def even_case():
    idle = {(conveyor, supply): [5.0, 5.0, 5.0, 5.0, 0.3, 0.3]
            for conveyor in ("ccii1", "ccii2") for supply in ("1.62", "1.8", "1.98")}
    peaks = {supply: {0: (5.0, 5.0), 46: (16.0, 4.0), -46: (4.0, 16.0)} for supply in ("1.62", "1.8", "1.98")}
    return idle, peaks


def values_of(lines):
    values = {}
    for name, value in lines:
        values.setdefault(name, []).append(value)
    return values


def test_figures_of_a_known_case(tmp_path):
    idle, peaks = even_case()
    idle["ccii2", "1.62"] = [2.5, 4.0, 9.0, 11.0, 0.12, 0.25]
    idle["ccii1", "1.98"] = [10.0, 6.0, 7.0, 4.0, 0.9, 0.08]
    # the PMOS row keeps a quarter of its 4 uA while x sinks, the NMOS row 0.8 of its 5 uA while x sources
    peaks["1.62"] = {0: (4.0, 5.0), 46: (15.5, 4.0), -46: (1.0, 16.5)}
    write_case(tmp_path, idle, peaks)
    values = values_of(figures.classab_bias(tmp_path))
    assert min(values["iq_ratio"]) == pytest.approx(0.5)
    assert max(values["iq_ratio"]) == pytest.approx(2.0)
    assert len(values["iq_ratio"]) == 12
    assert values["iq_p_ccii2_1v62_ua"] == [pytest.approx(2.5)]
    assert values["iq_n_ccii1_1v98_ua"] == [pytest.approx(6.0)]
    assert min(values["room_v"]) == pytest.approx(0.08)
    assert values["abp_room_ccii2_1v62_v"] == [pytest.approx(0.12)]
    assert values["abn_room_ccii1_1v98_v"] == [pytest.approx(0.08)]
    assert values["weak_p_sinking_1v62"] == [pytest.approx(0.25)]
    assert values["weak_n_sourcing_1v62"] == [pytest.approx(0.8)]
    assert values["weak_row_ratio"] == [pytest.approx(0.25), pytest.approx(0.8), pytest.approx(0.8)]


def test_weaker_row_is_picked_in_either_order(tmp_path):
    idle, peaks = even_case()
    peaks["1.62"] = {0: (5.0, 5.0), 46: (16.0, 3.0), -46: (2.0, 14.0)}
    peaks["1.8"] = {0: (5.0, 5.0), 46: (16.0, 2.0), -46: (3.0, 14.0)}
    write_case(tmp_path, idle, peaks)
    values = values_of(figures.classab_bias(tmp_path))
    assert values["weak_row_ratio"][:2] == [pytest.approx(0.4), pytest.approx(0.4)]
    assert values["weak_p_sinking_1v62"] == [pytest.approx(0.4)]
    assert values["weak_n_sourcing_1v8"] == [pytest.approx(0.4)]


def test_the_extracted_run_at_ss_cold(tmp_path):
    values = values_of(figures.classab_bias(CASE))
    assert values["iq_p_ccii1_1v62_ua"] == [pytest.approx(4.02375)]
    assert min(values["iq_ratio"]) == pytest.approx(3.63882 / 5)
    assert min(values["room_v"]) == pytest.approx(0.141698)
    assert values["weak_row_ratio"][0] == pytest.approx(1.3661 / 4.02375)


@pytest.mark.parametrize("name", ["classab_bias.txt", "classab_peak.txt"])
def test_a_missing_file_fails(tmp_path, name):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError):
        figures.classab_bias(tmp_path)
    assert figures.main(["figures", "classab_bias", str(tmp_path)]) == 1


@pytest.mark.parametrize("name, old, new", [
    ("classab_bias.txt", "ccii2 1.98", "ccii3 1.98"),
    ("classab_bias.txt", "ccii1 1.8 ", "ccii1 1.98 "),
    ("classab_bias.txt", "ccii1 1.62 4.02375", "ccii1 1.62 nan"),
    ("classab_bias.txt", "ccii1 1.62 4.02375", "ccii1 1.62 4.o2375"),
    ("classab_bias.txt", "ccii1 1.62 4.02375", "ccii1 1.62 -4.02375"),
    ("classab_bias.txt", "iq_p_ua", "iq_ua"),
    ("classab_peak.txt", "1.8 -46 ", "1.8 -23 "),
    ("classab_peak.txt", "1.98 0 4.71923 4.68003\n", ""),
    ("classab_peak.txt", "1.62 46 14.8577 3.37779", "1.62 46 14.8577"),
    ("classab_peak.txt", "1.62 -46 1.3661", "1.62 -46 inf"),
    ("classab_peak.txt", "1.62 0 ", "1.65 0 "),
])
def test_a_garbled_case_fails(tmp_path, name, old, new):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    text = (tmp_path / name).read_text()
    assert old in text
    (tmp_path / name).write_text(text.replace(old, new))
    with pytest.raises((measure.MeasureError, ValueError)):
        figures.classab_bias(tmp_path)
    assert figures.main(["figures", "classab_bias", str(tmp_path)]) == 1
