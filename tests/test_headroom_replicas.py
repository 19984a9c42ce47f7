"""The headroom and full-scale benches read the drawn core through replicas, which must keep the core's sizes."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "replicas.inc"


def core_sizes():
    spec = importlib.util.spec_from_file_location("ccii1_core", ROOT / "xschem" / "ccii1_core.py")
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT / "xschem"))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.pop(0)
    core = module
    return {
        "xrep_unit": ("pfet_01v8_lvt", core.UNIT_P), "xrep_zunit": ("pfet_01v8_lvt", core.UNIT_P),
        "xrep_pcas": ("pfet_01v8_lvt", core.CASCODE_P), "xrep_zpcas": ("pfet_01v8_lvt", core.CASCODE_P),
        "xrep_sink": ("nfet_01v8_lvt", core.UNIT_N), "xrep_zsink": ("nfet_01v8_lvt", core.UNIT_N),
        "xrep_ncas": ("nfet_01v8_lvt", core.CASCODE_N), "xrep_zncas": ("nfet_01v8_lvt", core.CASCODE_N),
        "xrep_mirror": ("pfet_01v8_lvt", core.MIRROR), "xrep_pair": ("nfet_01v8_lvt", core.PAIR),
    }


def wrong_replicas(deck):
    """Names of the replicas whose model or size is not the core's, or that are missing."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("xrep_"):
            sizes = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[5], float(sizes["W"]), float(sizes["L"]), int(sizes["nf"]))
    wrong = []
    for name, (model, size) in core_sizes().items():
        if found.get(name) != (f"sky130_fd_pr__{model}", size["w"], size["length"], size["fingers"]):
            wrong.append(name)
    return wrong


def test_every_replica_has_its_core_device_size():
    assert wrong_replicas(DECK.read_text()) == []


def test_a_replica_off_size_or_missing_is_caught():
    deck = DECK.read_text()
    resized = deck.replace("xrep_pcas c_x c_pc c_p vdd sky130_fd_pr__pfet_01v8_lvt W=32", "xrep_pcas c_x c_pc c_p vdd sky130_fd_pr__pfet_01v8_lvt W=24")
    assert resized != deck
    assert wrong_replicas(resized) == ["xrep_pcas"]
    dropped = "\n".join(line for line in deck.splitlines() if not line.startswith("xrep_mirror"))
    assert wrong_replicas(dropped) == ["xrep_mirror"]
