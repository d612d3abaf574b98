"""Layout rules script tests"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def run_script(*args):
    print(f"running rules.py {' '.join(str(a) for a in args)}")
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def run_case(tmp_path, name, reverse=False):
    gds = tmp_path / f"{name}{'_reversed' if reverse else ''}.gds"
    rules.write_case_gds(CASES / f"rules_{name}.txt", gds, reverse=reverse)
    result = run_script(gds)
    figures = dict(re.findall(r"^(\w+_violations) = (\d+)$", result.stdout, re.M))
    found = [line for line in result.stdout.splitlines() if re.match(r"^(LU\.b|T?M\d\.\w+)  ", line)]
    return result.returncode, {k: int(v) for k, v in figures.items()}, found


def run_both_orders(tmp_path, name):
    forward = run_case(tmp_path, name)
    backward = run_case(tmp_path, name, reverse=True)
    assert forward == backward, f"{name}: result depends on shape order"
    return forward


# Clean layout and edges that pass

@pytest.mark.parametrize("name", ["clean", "width_under", "run_under"])
def test_passes(tmp_path, name):
    code, figures, found = run_both_orders(tmp_path, name)
    assert figures == {"lu_b_violations": 0, "wide_spacing_violations": 0}, found
    assert code == 0


# LU.b

def test_lu_b_far_edge(tmp_path):
    code, figures, found = run_both_orders(tmp_path, "lu_b_far")
    assert figures == {"lu_b_violations": 1, "wide_spacing_violations": 0}
    assert found == ["LU.b  N+ at (21.500, 0.000) um is 20.500 um from the nearest substrate tie "
                     "(max 20.000 um)"]
    assert code == 1


def test_lu_b_between_ties(tmp_path):
    code, figures, found = run_both_orders(tmp_path, "lu_b_between")
    assert figures == {"lu_b_violations": 1, "wide_spacing_violations": 0}
    place = re.match(r"LU\.b  N\+ at \(([\d.]+), ([\d.]+)\) um is ([\d.]+) um", found[0])
    assert abs(float(place[1]) - 21.5) <= 0.002 and abs(float(place[3]) - 20.5) <= 0.002, found
    assert code == 1


# Wide-line spacing

@pytest.mark.parametrize("name, expected", [
    ("m1_wide", "M1.e  Metal1 space 0.210 um < 0.220 um beside a line wider than 0.300 um "
                "at (1.000, 0.455) um"),
    ("m3_wide", "M3.e  Metal3 space 0.230 um < 0.240 um beside a line wider than 0.390 um "
                "at (1.000, 0.515) um"),
    ("m2_very_wide", "M2.f  Metal2 space 0.550 um < 0.600 um beside a line wider than 10.000 um "
                     "at (6.000, 11.275) um"),
    ("tm2_wide", "TM2.bR  TopMetal2 space 4.900 um < 5.000 um beside a line wider than 5.000 um "
                 "at (30.000, 8.450) um"),
    ("width_over", "M1.e  Metal1 space 0.210 um < 0.220 um beside a line wider than 0.300 um "
                   "at (1.000, 0.415) um"),
    ("run_over", "M1.e  Metal1 space 0.210 um < 0.220 um beside a line wider than 0.300 um "
                 "at (4.450, 0.455) um"),
    ("step", "M1.e  Metal1 space 0.200 um < 0.220 um beside a line wider than 0.300 um "
             "at (3.000, 0.450) um"),
])
def test_wide_spacing(tmp_path, name, expected):
    code, figures, found = run_both_orders(tmp_path, name)
    assert figures == {"lu_b_violations": 0, "wide_spacing_violations": 1}, found
    assert found == [expected]
    assert code == 1


# Inputs that can't be checked

def test_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2 and "no such file" in result.stderr


def test_garbled_case(tmp_path):
    with pytest.raises(ValueError, match="rules_garbled.txt:3"):
        rules.write_case_gds(CASES / "rules_garbled.txt", tmp_path / "garbled.gds")


def test_unreadable_gds():
    result = run_script(CASES / "rules_garbled.txt")
    assert result.returncode == 2 and "can't read" in result.stderr


def test_missing_top_cell(tmp_path):
    gds = tmp_path / "clean.gds"
    rules.write_case_gds(CASES / "rules_clean.txt", gds)
    result = run_script(gds, "--top", "nocell")
    assert result.returncode == 2 and "no cell 'nocell'" in result.stderr


def test_no_needed_layers(tmp_path):
    code, figures, found = run_case(tmp_path, "no_layers")
    assert code == 2 and figures == {}
