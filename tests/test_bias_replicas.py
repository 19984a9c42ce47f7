"""The cascode bias replicas in bias.sch must be copies of the conveyors' own units and cascodes."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
XSCHEM = ROOT / "xschem"

DEVICE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=(\S+) L=(\S+) W=(\S+) nf=(\d+) ")


def devices(text):
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            model, name, length, width, fingers = match.groups()
            found[name] = (model, float(width), float(length), int(fingers))
    return found


def replica_faults(bias, core, ccii2, zout):
    """What is wrong with the pc, nc and pc2 replicas of bias against the cells they copy."""
    wanted = {
        "pc": (core["Mo0"], core["Mpc0"]),
        "nc": (core["Ms0"], core["Mnc0"]),
        "pq": (ccii2["Mo0"], zout["Mpz0"]),
    }
    faults = []
    if zout["Mp0"] != ccii2["Mo0"]:
        faults.append("zout's push unit is not CCII2's")
    for prefix, (unit, cascode) in wanted.items():
        strings = sorted(name for name in bias if re.fullmatch(rf"M{prefix}c\d+", name))
        if len(strings) != 2:
            faults.append(f"{prefix}: {len(strings)} strings where the 10 uA reference makes two")
        lengths = set()
        for string in strings:
            index = string[len(prefix) + 2:]
            if bias[string] != cascode:
                faults.append(f"{string} is not a copy of the cascode")
            units = [name for name in bias if re.fullmatch(rf"M{prefix}u{index}(_\d+)?_\d+", name)]
            lengths.add(len(units))
            faults += [f"{name} is not a copy of the unit" for name in units if bias[name] != unit]
        if len(lengths) > 1 or lengths == {0}:
            faults.append(f"{prefix}: the strings hold unequal or no unit copies")
    return faults


def cells():
    return [devices((XSCHEM / f"{name}.sch").read_text()) for name in ("bias", "ccii1_core", "ccii2", "zout")]


def test_replicas_copy_the_units_and_cascodes():
    assert replica_faults(*cells()) == []


def test_an_off_size_copy_or_a_short_string_is_caught():
    bias, core, ccii2, zout = cells()
    resized = dict(bias, Mncu1_0=bias["Mncu1_0"][:2] + (16.0, 1))
    assert replica_faults(resized, core, ccii2, zout) == ["Mncu1_0 is not a copy of the unit"]
    short = {name: value for name, value in bias.items() if name != "Mpqu0_0_0"}
    assert replica_faults(short, core, ccii2, zout) == ["pq: the strings hold unequal or no unit copies"]
    old_unit = dict(ccii2, Mo0=("pfet_01v8_lvt", 48.0, 2.0, 2))
    assert "zout's push unit is not CCII2's" in replica_faults(bias, core, old_unit, zout)


def test_a_missing_cell_device_fails():
    bias, core, ccii2, zout = cells()
    with pytest.raises(KeyError):
        replica_faults(bias, {name: value for name, value in core.items() if name != "Mpc0"}, ccii2, zout)


def test_bias_schematic_is_what_its_script_writes(tmp_path):
    script = (XSCHEM / "bias.py").read_text().replace("Path(__file__).with_suffix(\".sch\")", "Path(sys.argv[1])")
    assert script != (XSCHEM / "bias.py").read_text()
    copy = tmp_path / "bias_copy.py"
    copy.write_text("import sys\n" + script)
    subprocess.run([sys.executable, str(copy), str(tmp_path / "bias.sch")], cwd=XSCHEM, check=True,
                   env={"PYTHONPATH": str(XSCHEM)})
    assert (tmp_path / "bias.sch").read_text() == (XSCHEM / "bias.sch").read_text()
