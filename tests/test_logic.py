import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# Cases from the decode's own flow runs: the clean route and its slow timing log, and a route
# stopped after its first iteration (DETAILED_ROUTE_ARGS="-droute_end_iter 0") with two violations
CASES = ROOT / "tests/cases/logic_flow"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


figures = load("flow/figures.py", "flow_figures")
spice_netlist = load("tb/spice_netlist.py", "spice_netlist")


# flow figures

def sta_log(corner, setup, hold):
    return (f"Startpoint: gain[1] (input port clocked by virtual)\n"
            f"                          17.47   slack (MET)\n"
            f"slack_setup_{corner}_ns = {setup:.4f}\n"
            f"slack_hold_{corner}_ns = {hold:.4f}\n")


def work_folder(tmp_path, slow, fast, report="route_drc_first_iteration.rpt",
                metrics="route_first_iteration.json"):
    (tmp_path / "sta_slow.log").write_text(sta_log("slow", *slow))
    (tmp_path / "sta_fast.log").write_text(sta_log("fast", *fast))
    reports = tmp_path / "reports" / figures.DESIGN
    logs = tmp_path / "logs" / figures.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report is not None:
        shutil.copy(CASES / report, reports / "5_route_drc.rpt")
    if metrics is not None:
        shutil.copy(CASES / metrics, logs / "5_2_route.json")
    return tmp_path


def test_slacks_of_a_real_timing_log():
    slacks = figures.corner_slacks((CASES / "sta_slow.log").read_text(), "slow")
    assert slacks == {"setup": pytest.approx(17.4739), "hold": pytest.approx(0.7976)}


def test_slacks_of_the_other_corner_are_refused():
    with pytest.raises(figures.FlowError):
        figures.corner_slacks((CASES / "sta_slow.log").read_text(), "fast")


@pytest.mark.parametrize("text", [
    "slack_setup_slow_ns = 1.0\n",
    "slack_setup_slow_ns = 1.0\nslack_hold_slow_ns = 1.0\nslack_hold_slow_ns = 2.0\n",
    "slack_setup_slow_ns = 1.0\nslack_hold_slow_ns = INF\n",
    "slack_setup_slow_ns = 1.0\nslack_hold_slow_ns = nan\n",
    "slack_setup_slow_ns = 1.0\nslack_removal_slow_ns = 1.0\n",
    "",
])
def test_missing_or_garbled_slacks_fail(text):
    with pytest.raises(figures.FlowError):
        figures.corner_slacks(text, "slow")


def test_violations_of_a_real_unfinished_route():
    report = (CASES / "route_drc_first_iteration.rpt").read_text()
    metrics = json.loads((CASES / "route_first_iteration.json").read_text())
    assert figures.route_violations(report, metrics) == 2


def test_clean_route_has_an_empty_report():
    metrics = json.loads((CASES / "route_clean.json").read_text())
    assert figures.route_violations("", metrics) == 0


def test_report_that_disagrees_with_the_metrics_fails():
    report = (CASES / "route_drc_first_iteration.rpt").read_text()
    with pytest.raises(figures.FlowError):
        figures.route_violations(report, json.loads((CASES / "route_clean.json").read_text()))
    with pytest.raises(figures.FlowError):
        figures.route_violations(report, {})


def test_garbled_report_fails():
    metrics = json.loads((CASES / "route_first_iteration.json").read_text())
    report = (CASES / "route_drc_first_iteration.rpt").read_text()
    with pytest.raises(figures.FlowError):
        figures.route_violations("routing aborted\n" + report, metrics)


@pytest.mark.parametrize("slow, fast, worst", [
    ((17.5, 0.8), (18.4, 0.2), 0.2),
    ((17.5, 0.2), (18.4, 0.8), 0.2),
    ((-0.3, 0.8), (18.4, 0.2), -0.3),
    ((17.5, 0.8), (-0.3, 0.2), -0.3),
])
def test_worst_slack_over_checks_and_corners(tmp_path, slow, fast, worst):
    values = figures.figures(work_folder(tmp_path, slow, fast))
    assert values["slack_ns"] == pytest.approx(worst)
    assert values["slack_hold_fast_ns"] == pytest.approx(fast[1])
    assert values["slack_setup_slow_ns"] == pytest.approx(slow[0])
    assert values["violations"] == 2


def test_missing_report_is_a_failure_not_a_zero(tmp_path):
    work = work_folder(tmp_path, (1, 1), (1, 1), report=None, metrics="route_clean.json")
    with pytest.raises(OSError):
        figures.figures(work)


def test_missing_timing_log_fails(tmp_path):
    work = work_folder(tmp_path, (1, 1), (1, 1))
    (work / "sta_fast.log").unlink()
    with pytest.raises(OSError):
        figures.figures(work)
    assert figures.main(["figures.py", str(work)]) == 1


# SPICE netlist to Verilog

LIBRARY = """
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""

BLACKBOXES = """
module sky130_fd_sc_hd__nand2_1 (Y, A, B, VPWR, VGND, VPB, VNB);
    output Y;
    input A;
    input B;
endmodule
module sky130_fd_sc_hd__inv_1 (Y, A, VPWR, VGND, VPB, VNB);
    output Y;
    input A;
endmodule
"""

DECK = """* two cells
.subckt dec vdd vss sel1 sel0 hold out1 out1_b
Xa sel1 sel0 vss vss vdd vdd out1_b sky130_fd_sc_hd__nand2_1
Xb out1_b vss vss vdd
+ vdd out1 sky130_fd_sc_hd__inv_1
Xc hold vss vss vdd vdd unused sky130_fd_sc_hd__inv_1
.ends
"""


def test_cells_keep_the_kit_pin_order_and_buses():
    text = spice_netlist.to_verilog(DECK, "dec", LIBRARY, BLACKBOXES, "deck.spice")
    assert text.splitlines()[0].startswith("// Generated by tb/spice_netlist.py from deck.spice")
    assert "module dec (sel, hold, out, out_b);" in text
    assert "  input [1:0] sel;" in text
    assert "  input hold;" in text
    assert "  output [1:1] out;" in text
    assert "  assign sel0 = sel[0];" in text
    assert "  assign out_b[1] = out1_b;" in text
    assert ("sky130_fd_sc_hd__nand2_1 xa (.A(sel1), .B(sel0), .VGND(vss), .VNB(vss), "
            ".VPB(vdd), .VPWR(vdd), .Y(out1_b));") in text
    assert "sky130_fd_sc_hd__inv_1 xb (.A(out1_b), .VGND(vss), .VNB(vss), .VPB(vdd), .VPWR(vdd), .Y(out1));" in text


@pytest.mark.parametrize("deck, name", [
    (DECK, "other"),
    (DECK.replace(".ends\n", ""), "dec"),
    (DECK.replace("Xa sel1 sel0", "Xa sel1"), "dec"),
    (DECK.replace("nand2_1\n", "nand2_4\n", 1), "dec"),
    (DECK.replace("Xc hold", "R1 hold vss 1k\nXc hold"), "dec"),
    (DECK.replace(" out1_b\n", " out1_b out1_b\n", 1), "dec"),
])
def test_broken_decks_fail(deck, name):
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.to_verilog(deck, name, LIBRARY, BLACKBOXES, "deck.spice")


def test_the_channel_netlist_translates_with_the_kit():
    if not spice_netlist.KIT.is_dir():
        pytest.fail(f"no kit at {spice_netlist.KIT}")
    result = subprocess.run(["python3", "tb/spice_netlist.py", "spice/ctrl.spice"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert "module ctrl (gain, range, en, en_b, narrow);" in result.stdout
    assert "  output [3:1] en_b;" in result.stdout
    assert result.stdout.count("sky130_fd_sc_hd__") == 7
