"""Short tests of the flow report reader."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "ctrl_reports.py"
CASES = ROOT / "tests" / "cases"
TRANSITIONS = ["0.03", "0.2"]


def run(tmp_path, timing=None, log="ctrl_route_clean.log", drc="ctrl_route_drc_empty.rpt",
        corners=None, transitions=TRANSITIONS):
    report = tmp_path / "timing.rpt"
    report.write_text(timing if timing is not None else (CASES / "ctrl_timing.rpt").read_text())
    args = [sys.executable, str(SCRIPT), "--route-log", str(CASES / log),
            "--drc-report", str(CASES / drc), "--timing", str(report)]
    if corners:
        args += ["--corners", *corners]
    if transitions:
        args += ["--clk-transitions", *transitions]
    print("test_ctrl_reports:", " ".join(args[1:]))
    p = subprocess.run(args, capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return p, figures


def swap_titles(text, first, second):
    """Exchange two words in the section titles only, not in the paths."""
    lines = text.splitlines(keepends=True)
    for i in range(1, len(lines) - 1):
        if lines[i - 1].startswith("=" * 74) and lines[i + 1].startswith("-" * 74):
            words = [second if word == first else first if word == second else word
                     for word in lines[i].split()]
            lines[i] = " ".join(words) + "\n"
    return "".join(lines)


def test_known_answer(tmp_path):
    p, figures = run(tmp_path)
    assert p.returncode == 0, p.stderr
    assert figures == {"violations": 0, "setup_slack_ns": 0.0594, "hold_slack_ns": -0.0502}
    for line in ("slow setup at CLK transition 0.03 ns: worst 0.0594 ns at g_wl[7].u_d",
                 "slow hold at CLK transition 0.03 ns: worst 0.0554 ns at g_ld[0].u_l",
                 "fast setup at CLK transition 0.03 ns: worst 0.3347 ns at g_wl[5].u_d",
                 "fast hold at CLK transition 0.03 ns: worst 0.0770 ns at g_ld[0].u_l",
                 "slow setup at CLK transition 0.2 ns: worst 0.1294 ns at g_wl[7].u_d",
                 "slow hold at CLK transition 0.2 ns: worst -0.0502 ns at g_ld[0].u_l",
                 "fast setup at CLK transition 0.2 ns: worst 0.3720 ns at g_wl[5].u_d",
                 "fast hold at CLK transition 0.2 ns: worst 0.0105 ns at g_ld[0].u_l",
                 "worst setup 0.0594 ns, slow at CLK transition 0.03 ns, at g_wl[7].u_d",
                 "worst hold -0.0502 ns, slow at CLK transition 0.2 ns, at g_ld[0].u_l"):
        assert "ctrl_reports.py: " + line in p.stdout


def test_worst_transition_in_both_orders(tmp_path):
    # the sharp end holds the worst setup and the slow end the worst hold, then the other way
    text = (CASES / "ctrl_timing.rpt").read_text()
    swapped = swap_titles(text, "0.03", "0.2")
    for case, setup_at, hold_at in ((text, "0.03", "0.2"), (swapped, "0.2", "0.03")):
        for transitions in (TRANSITIONS, TRANSITIONS[::-1]):
            p, figures = run(tmp_path, timing=case, transitions=transitions)
            assert p.returncode == 0, p.stderr
            assert figures["setup_slack_ns"] == 0.0594
            assert figures["hold_slack_ns"] == -0.0502
            assert f"worst setup 0.0594 ns, slow at CLK transition {setup_at} ns" in p.stdout
            assert f"worst hold -0.0502 ns, slow at CLK transition {hold_at} ns" in p.stdout


def test_worst_corner_in_both_orders(tmp_path):
    text = (CASES / "ctrl_timing.rpt").read_text()
    swapped = swap_titles(text, "slow", "fast")
    for case, corner in ((text, "slow"), (swapped, "fast")):
        for corners in (["slow", "fast"], ["fast", "slow"]):
            p, figures = run(tmp_path, timing=case, corners=corners)
            assert p.returncode == 0, p.stderr
            assert figures["setup_slack_ns"] == 0.0594
            assert figures["hold_slack_ns"] == -0.0502
            assert f"worst hold -0.0502 ns, {corner} at CLK transition 0.2 ns" in p.stdout


def test_borrow_margin_is_the_latch_figure(tmp_path):
    # with every data check's slack raised, the latch's borrow margin is the worst setup: it
    # borrows 3.2999 of 3.6968 ns at slow and a sharp edge
    text = (CASES / "ctrl_timing.rpt").read_text()
    for slack in ("0.0594", "0.1294", "0.3347", "0.3720"):
        assert text.count(f" {slack}   slack (MET)") == 1
        text = text.replace(f" {slack}   slack (MET)", f"1{slack}   slack (MET)")
    p, figures = run(tmp_path, timing=text)
    assert p.returncode == 0, p.stderr
    assert figures["setup_slack_ns"] == 0.3969
    assert "worst setup 0.3969 ns, slow at CLK transition 0.03 ns, at g_la[0].u_l" in p.stdout


def test_violated_path(tmp_path):
    text = (CASES / "ctrl_timing.rpt").read_text().replace(
        "0.0105   slack (MET)", "-0.0800   slack (VIOLATED)", 1)
    p, figures = run(tmp_path, timing=text)
    assert p.returncode == 0, p.stderr
    assert figures["hold_slack_ns"] == -0.08
    assert "worst hold -0.0800 ns, fast at CLK transition 0.2 ns" in p.stdout


def test_routing_violations_add_drc_and_antenna_nets(tmp_path):
    p, figures = run(tmp_path, log="ctrl_route_dirty.log", drc="ctrl_route_drc_two.rpt")
    assert p.returncode == 0, p.stderr
    assert figures["violations"] == 3


def test_missing_section_fails(tmp_path):
    p, figures = run(tmp_path, timing=(CASES / "ctrl_timing_no_fast_hold.rpt").read_text())
    assert p.returncode != 0 and "'fast hold CLK 0.03' is missing" in p.stderr
    assert figures == {}


def test_missing_transition_fails(tmp_path):
    # a report timed at one edge only can't stand for the range
    p, figures = run(tmp_path, transitions=["0.03", "0.2", "0.1"])
    assert p.returncode != 0 and "'slow setup CLK 0.1' is missing" in p.stderr
    assert figures == {}


def test_section_not_asked_for_fails(tmp_path):
    p, figures = run(tmp_path, transitions=["0.03"])
    assert p.returncode != 0 and "'fast hold CLK 0.2' was not asked for" in p.stderr
    assert figures == {}


def test_transitions_are_required(tmp_path):
    p, figures = run(tmp_path, transitions=None)
    assert p.returncode != 0 and "--clk-transitions" in p.stderr
    assert figures == {}


def test_title_without_transition_fails(tmp_path):
    text = (CASES / "ctrl_timing.rpt").read_text().replace("slow hold CLK 0.2\n", "slow hold\n")
    p, figures = run(tmp_path, timing=text)
    assert p.returncode != 0 and "unknown section 'slow hold'" in p.stderr
    assert figures == {}


def test_same_transition_twice_fails(tmp_path):
    text = (CASES / "ctrl_timing.rpt").read_text().replace("fast hold CLK 0.03\n",
                                                           "fast hold CLK 0.20\n")
    p, figures = run(tmp_path, timing=text)
    assert p.returncode != 0 and "appears twice" in p.stderr
    assert figures == {}


def test_garbled_report_fails(tmp_path):
    p, figures = run(tmp_path, timing=(CASES / "ctrl_timing_garbled.rpt").read_text())
    assert p.returncode != 0 and "error" in p.stderr
    assert figures == {}


def test_section_without_paths_fails(tmp_path):
    text = (CASES / "ctrl_timing.rpt").read_text()
    start = text.index("Startpoint:", text.index("fast hold CLK 0.2"))
    p, figures = run(tmp_path, timing=text[:start] + "No paths found.\n")
    assert p.returncode != 0 and "no timing paths" in p.stderr


def test_inconsistent_slack_fails(tmp_path):
    text = (CASES / "ctrl_timing.rpt").read_text().replace(
        "0.0554   slack (MET)", "-0.0554   slack (MET)")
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
