"""Controller flow script on a stand-in flow"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "ctrl_flow.sh"
STUB = ROOT / "tests" / "cases" / "ctrl_flow_stub"


def run(tmp_path, flow_home=STUB, **stub):
    env = dict(os.environ, FLOW_HOME=str(flow_home), **stub)
    print("test_ctrl_flow: flow/ctrl_flow.sh on", flow_home, stub or "")
    return subprocess.run([str(SCRIPT), str(tmp_path / "work")], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in stdout.splitlines() if " = " in line}


def test_whole_run_prints_stages_and_figures(tmp_path):
    p = run(tmp_path)
    assert p.returncode == 0, p.stderr
    for stage in ("synth", "floorplan", "place", "cts", "route", "finish"):
        assert f"ctrl_flow.sh: {stage} done in" in p.stdout
    assert "  5_2_route " in p.stdout and "sg13g2_fill_2 668" in p.stdout
    assert figures(p.stdout) == {"violations": 0, "setup_slack_ns": 0.0594,
                                 "hold_slack_ns": -0.0502}


def test_both_clk_edges_reach_the_flow_and_the_reader(tmp_path):
    p = run(tmp_path)
    assert p.returncode == 0, p.stderr
    log = (tmp_path / "work" / "flow.log").read_text()
    assert "stub: finish with CLK_TRANSITIONS 0.03 0.2" in log
    for transition in ("0.03", "0.2"):
        for section in ("slow setup", "slow hold", "fast setup", "fast hold"):
            assert f"ctrl_reports.py: {section} at CLK transition {transition} ns" in p.stdout
    assert "worst hold -0.0502 ns, slow at CLK transition 0.2 ns" in p.stdout


def test_failed_stage_fails(tmp_path):
    p = run(tmp_path, STUB_FAIL="route")
    assert p.returncode != 0
    assert "failed in route" in p.stderr
    assert "ctrl_flow.sh: finish" not in p.stdout
    assert figures(p.stdout) == {}


def test_missing_timing_report_fails(tmp_path):
    p = run(tmp_path, STUB_SKIP="timing")
    assert p.returncode != 0
    assert "can't read" in p.stderr
    assert figures(p.stdout) == {}


def test_earlier_reports_are_not_read(tmp_path):
    assert run(tmp_path).returncode == 0
    p = run(tmp_path, STUB_SKIP="timing")
    assert p.returncode != 0 and figures(p.stdout) == {}


def test_flow_without_makefile_fails(tmp_path):
    p = run(tmp_path, flow_home=tmp_path)
    assert p.returncode != 0 and "FLOW_HOME" in p.stderr
