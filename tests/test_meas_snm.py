"""Known-answer tests of the noise-margin script."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
V = np.round(np.arange(0, 1201) * 1e-3, 6)     # vin 0..1.2 V in 1 mV steps


def inv(v, m=0.6, t=0.6, g=4.0, lo=0.0, hi=1.2):
    return np.clip(m - g * (v - t), lo, hi)


def write(path, vin, qa, qb, names=("v-sweep", "v(vin)", "v(qa)", "v(qb)")):
    with open(path, "w") as fh:
        fh.write(" " + " ".join("%-15s" % n for n in names) + "\n")
        for a, b, c in zip(vin, qa, qb):
            fh.write(" %.8e  %.8e  %.8e  %.8e \n" % (a, a, b, c))
    return path


def snm(path):
    p = subprocess.run([sys.executable, "-m", "meas.snm", str(path)], cwd=ROOT,
                       capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, v = line.split("=")
        figs[k.strip()] = float(v)
    return p.returncode, figs, p.stderr


def check(figs, read, lobe1, lobe2):
    assert figs["read_snm_mv"] == pytest.approx(read, abs=0.5)
    assert figs["snm_lobe1_mv"] == pytest.approx(lobe1, abs=0.5)
    assert figs["snm_lobe2_mv"] == pytest.approx(lobe2, abs=0.5)


# Both inverters m = 0.6, t = 0.6, g = 4: linear from 0.45 to 0.75 V, so each lobe holds the
# square [0, 0.45] x [0.75, 1.2].
def test_symmetric_pair(tmp_path):
    rc, figs, err = snm(write(tmp_path / "b.txt", V, inv(V), inv(V)))
    assert rc == 0, err
    check(figs, 450, 450, 450)


# Half 2 with t = 0.7: lobe 1 runs from (0.08, 0.83) on curve 2 to curve 1's knee (0.45, 1.2),
# 370 mV, and lobe 2 from (0.73, 0.08) on curve 1 to curve 2's knee (1.2, 0.55), 470 mV.
def test_lobe1_smaller(tmp_path):
    rc, figs, err = snm(write(tmp_path / "b.txt", V, inv(V), inv(V, t=0.7)))
    assert rc == 0, err
    check(figs, 370, 370, 470)


def test_lobe2_smaller(tmp_path):
    rc, figs, err = snm(write(tmp_path / "b.txt", V, inv(V, t=0.7), inv(V)))
    assert rc == 0, err
    check(figs, 370, 470, 370)


def test_sweep_downwards_and_plain_names(tmp_path):
    path = write(tmp_path / "b.txt", V[::-1], inv(V[::-1]), inv(V[::-1], t=0.7),
                 names=("v-sweep", "vin", "qa", "qb"))
    rc, figs, err = snm(path)
    assert rc == 0, err
    check(figs, 370, 370, 470)


# Half 2 with a read-disturbed low rail of 0.4 V, above half 1's threshold: the curves meet only at
# (1.2, 0). Lobe 1's widest separation is where y = x + 0.3 passes curve 2's knee (0.4, 0.7),
# -140 mV, and lobe 2 runs from curve 1's knee (0.4, 0) to curve 2 at (0.96, 0.56), 560 mV.
def test_one_stable_state_prints_negative(tmp_path):
    qa = inv(V, m=0.6, t=0.25)
    qb = inv(V, m=0.8, t=0.6, lo=0.4)
    rc, figs, err = snm(write(tmp_path / "b.txt", V, qa, qb))
    assert rc == 0, err
    check(figs, -140, -140, 560)
    rc, figs, err = snm(write(tmp_path / "s.txt", V, qb, qa))
    assert rc == 0, err
    check(figs, -140, 560, -140)


def test_smooth_curves_agree_with_fine_grid(tmp_path):
    # a smooth symmetric pair: the coarse 10 mV sweep must agree with the 1 mV sweep within 2 mV
    def f(v):
        return 0.6 - 0.6 * np.tanh(5 * (v - 0.6))
    fine = snm(write(tmp_path / "f.txt", V, f(V), f(V)))
    vc = V[::10]
    coarse = snm(write(tmp_path / "c.txt", vc, f(vc), f(vc)))
    assert fine[0] == 0 and coarse[0] == 0
    assert coarse[1]["read_snm_mv"] == pytest.approx(fine[1]["read_snm_mv"], abs=2)
    assert 100 < fine[1]["read_snm_mv"] < 600


# tests/cases/snm_five_crossings.txt is the noise-margin bench's butterfly of a bitcell whose pull-up
# gates sit on their own drains (the planted fault bitcell_pullup_gate, tt, 1.08 V, -40 C, every
# second row kept). Both halves have a gain near one, so the curves nearly coincide and cross five
# times; between the crossings they stay within 0.42 mV of each other along every diagonal, so the
# lobes beside the two data states are below 1 mV.
def test_five_crossings_take_the_lobes_beside_the_data_states():
    rc, figs, err = snm(ROOT / "tests" / "cases" / "snm_five_crossings.txt")
    assert rc == 0, err
    assert "cross 5 times" in err
    assert 0 < figs["read_snm_mv"] < 1.0
    assert figs["snm_lobe1_mv"] == pytest.approx(figs["snm_lobe2_mv"], abs=0.05)


@pytest.mark.parametrize("case", ["missing", "no_qb", "garbled", "nan", "short", "rising",
                                  "open_lobe", "empty", "repeated_scale"])
def test_bad_input_fails(tmp_path, case):
    path = tmp_path / "b.txt"
    if case == "missing":
        path = tmp_path / "nothing_here.txt"
    elif case == "no_qb":
        write(path, V, inv(V), inv(V), names=("v-sweep", "v(vin)", "v(qa)", "v(qc)"))
    elif case == "garbled":
        write(path, V, inv(V), inv(V))
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e-01", "e-O1", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "nan":
        qa = inv(V)
        qa[300] = np.nan
        write(path, V, qa, inv(V))
    elif case == "short":
        write(path, V[::200], inv(V[::200]), inv(V[::200]))
    elif case == "rising":
        write(path, V, 1.2 - inv(V), inv(V))
    elif case == "open_lobe":
        # vin swept over 0.3..0.9 V only: both stable states lie outside the sweep
        s = (V >= 0.3) & (V <= 0.9)
        write(path, V[s], inv(V[s]), inv(V[s]))
    elif case == "empty":
        path.write_text("")
    elif case == "repeated_scale":
        path.write_text(" v-sweep v(vin) v-sweep v(qa) v-sweep v(qb)\n" +
                        "".join(" %g %g %g %g %g %g\n" % (a, a, a, b, a, c)
                                for a, b, c in zip(V, inv(V), inv(V))))
    rc, figs, err = snm(path)
    assert rc != 0
    assert figs == {}
    assert "error" in err
