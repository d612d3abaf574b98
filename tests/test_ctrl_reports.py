"""Short tests of the flow report reader."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "ctrl_reports.py"
CASES = ROOT / "tests" / "cases"


def run(tmp_path, timing=None, log="ctrl_route_clean.log", drc="ctrl_route_drc_empty.rpt",
        corners=None):
    report = tmp_path / "timing.rpt"
    report.write_text(timing if timing is not None else (CASES / "ctrl_timing.rpt").read_text())
    args = [sys.executable, str(SCRIPT), "--route-log", str(CASES / log),
            "--drc-report", str(CASES / drc), "--timing", str(report)]
    if corners:
        args += ["--corners", *corners]
    p = subprocess.run(args, capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return p, figures


def test_known_answer(tmp_path):
    p, figures = run(tmp_path)
    assert p.returncode == 0, p.stderr
    # the latch borrows 3.2949 of 3.6928 ns, so its margin 0.3979 replaces its zero slack
    assert figures == {"violations": 0, "setup_slack_ns": 0.0631, "hold_slack_ns": 2.8878}
    assert "slow setup worst 0.0631 ns at g_wl[11].u_d" in p.stdout


def test_worst_corner_in_both_orders(tmp_path):
    text = (CASES / "ctrl_timing.rpt").read_text()
    swapped = text.replace("slow setup", "x setup").replace("fast setup", "slow setup") \
                  .replace("x setup", "fast setup").replace("slow hold", "x hold") \
                  .replace("fast hold", "slow hold").replace("x hold", "fast hold")
    for case in (text, swapped):
        for corners in (["slow", "fast"], ["fast", "slow"]):
            p, figures = run(tmp_path, timing=case, corners=corners)
            assert p.returncode == 0, p.stderr
            assert figures["setup_slack_ns"] == 0.0631
            assert figures["hold_slack_ns"] == 2.8878


def test_borrow_margin_is_the_latch_figure(tmp_path):
    # with the data check's slack raised, the latch's borrow margin (0.3979) is the worst setup
    text = (CASES / "ctrl_timing.rpt").read_text()
    text = text.replace("0.0631   slack (MET)", "1.0631   slack (MET)")
    text = text.replace("0.3304   slack (MET)", "1.3304   slack (MET)")
    p, figures = run(tmp_path, timing=text)
    assert p.returncode == 0, p.stderr
    assert figures["setup_slack_ns"] == 0.3979


def test_violated_path(tmp_path):
    text = (CASES / "ctrl_timing.rpt").read_text().replace(
        "3.5376   slack (MET)", "-0.0200   slack (VIOLATED)")
    p, figures = run(tmp_path, timing=text)
    assert p.returncode == 0, p.stderr
    assert figures["hold_slack_ns"] == -0.02


def test_routing_violations_add_drc_and_antenna_nets(tmp_path):
    p, figures = run(tmp_path, log="ctrl_route_dirty.log", drc="ctrl_route_drc_two.rpt")
    assert p.returncode == 0, p.stderr
    assert figures["violations"] == 3


def test_missing_section_fails(tmp_path):
    p, figures = run(tmp_path, timing=(CASES / "ctrl_timing_no_fast_hold.rpt").read_text())
    assert p.returncode != 0 and "fast hold" in p.stderr
    assert figures == {}


def test_garbled_report_fails(tmp_path):
    p, figures = run(tmp_path, timing=(CASES / "ctrl_timing_garbled.rpt").read_text())
    assert p.returncode != 0 and "error" in p.stderr
    assert figures == {}


def test_section_without_paths_fails(tmp_path):
    text = (CASES / "ctrl_timing.rpt").read_text()
    start = text.index("Startpoint: A[3]", text.index("fast hold"))
    p, figures = run(tmp_path, timing=text[:start] + "No paths found.\n")
    assert p.returncode != 0 and "no timing paths" in p.stderr


def test_inconsistent_slack_fails(tmp_path):
    text = (CASES / "ctrl_timing.rpt").read_text().replace(
        "2.8878   slack (MET)", "-2.8878   slack (MET)")
    p, figures = run(tmp_path, timing=text)
    assert p.returncode != 0 and "marked MET" in p.stderr


def test_route_log_without_final_antenna_check_fails(tmp_path):
    p, figures = run(tmp_path, log="ctrl_route_no_antenna.log")
    assert p.returncode != 0 and "antenna" in p.stderr


def test_drc_report_disagreeing_with_log_fails(tmp_path):
    p, figures = run(tmp_path, drc="ctrl_route_drc_two.rpt")
    assert p.returncode != 0 and "DRC report" in p.stderr


def test_missing_file_fails(tmp_path):
    p, figures = run(tmp_path, log="no_such.log")
    assert p.returncode != 0 and "can't read" in p.stderr
