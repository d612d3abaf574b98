"""Known-answer tests of the offset script."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.08


def sweep_file(path, i0, slope=1, down=False, names=("i-sweep", "v(q)"), grid=None):
    i = np.round(np.arange(-100, 101) * 0.1e-6, 12) if grid is None else grid   # -10..10 uA in 0.1 uA
    if down:
        i = i[::-1]
    k = slope * 0.3 / 1e-6                                  # 0.3 V a microampere
    q = np.clip(VDD / 2 - k * (i - i0), 0, VDD)
    with open(path, "w") as fh:
        fh.write(" %-15s %-15s\n" % names)
        for a, b in zip(i, q):
            fh.write(" %.10e  %.10e \n" % (a, b))
    return path


def icell_file(path, icell):
    path.write_text(" time            v(bl)           i(vclamp)\n"
                    " 0.00000000e+00  1.10000000e+00  9.00000000e-05\n"
                    " 1.00000000e-09  1.05000000e+00  %.8e\n" % icell)
    return path


def offset(sweep, icell, vdd=VDD, coarse=None):
    extra = ["--coarse", str(coarse)] if coarse else []
    p = subprocess.run([sys.executable, "-m", "meas.offset", "--sweep", str(sweep), "--icell",
                        str(icell), "--vdd", str(vdd)] + extra, cwd=ROOT, capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, v = line.split("=")
        figs[k.strip()] = float(v)
    return p.returncode, figs, p.stderr


@pytest.mark.parametrize("i0,slope,down", [(1.234e-6, 1, False), (-2.5e-6, 1, False),
                                            (1.234e-6, -1, False), (-2.5e-6, -1, True),
                                            (0.35e-6, 1, True)])
def test_known_offset(tmp_path, i0, slope, down):
    rc, figs, err = offset(sweep_file(tmp_path / "s.txt", i0, slope, down),
                           icell_file(tmp_path / "c.txt", 20e-6))
    assert rc == 0, err
    assert figs["offset_ua"] == pytest.approx(i0 * 1e6, abs=1e-4)
    assert figs["icell_ua"] == pytest.approx(20.0, abs=1e-4)
    assert figs["offset_over_icell"] == pytest.approx(i0 / 20e-6, abs=1e-4)


def test_plain_q_name(tmp_path):
    rc, figs, err = offset(sweep_file(tmp_path / "s.txt", -0.8e-6, names=("i-sweep", "q")),
                           icell_file(tmp_path / "c.txt", 8e-6))
    assert rc == 0, err
    assert figs["offset_over_icell"] == pytest.approx(-0.1, abs=1e-4)


def test_threshold_is_half_vdd(tmp_path):
    # the same data judged at vdd = 1.2 V puts the crossing of 0.6 V at i0 - 0.06 V / (0.3 V/uA)
    rc, figs, err = offset(sweep_file(tmp_path / "s.txt", 1e-6), icell_file(tmp_path / "c.txt", 20e-6),
                           vdd=1.2)
    assert rc == 0, err
    assert figs["offset_ua"] == pytest.approx(1.0 - 0.2, abs=1e-4)


@pytest.mark.parametrize("case", ["no_crossing", "two_crossings", "icell_negative", "icell_zero",
                                  "missing_sweep", "missing_icell", "no_q", "garbled", "extra_field",
                                  "inf", "not_monotonic", "one_row"])
def test_bad_input_fails(tmp_path, case):
    s = sweep_file(tmp_path / "s.txt", 1e-6)
    c = icell_file(tmp_path / "c.txt", 20e-6)
    if case == "no_crossing":
        s = sweep_file(tmp_path / "s.txt", 50e-6)
    elif case == "two_crossings":
        lines = s.read_text().splitlines()
        # a dip through vdd/2 far from the real crossing
        a = lines[20].split()
        lines[20] = " %s  %.10e " % (a[0], 0.1)
        s.write_text("\n".join(lines) + "\n")
    elif case == "icell_negative":
        c = icell_file(tmp_path / "c.txt", -20e-6)
    elif case == "icell_zero":
        c = icell_file(tmp_path / "c.txt", 0.0)
    elif case == "missing_sweep":
        s = tmp_path / "none.txt"
    elif case == "missing_icell":
        c = tmp_path / "none.txt"
    elif case == "no_q":
        s = sweep_file(tmp_path / "s.txt", 1e-6, names=("i-sweep", "v(qb)"))
    elif case == "garbled":
        s.write_text(s.read_text().replace("e-06", "e-O6", 1))
    elif case == "extra_field":
        s.write_text(s.read_text().replace("e-06", "e-06 7", 1))
    elif case == "inf":
        c.write_text(c.read_text().replace("%.8e" % 20e-6, "inf"))
    elif case == "not_monotonic":
        lines = s.read_text().splitlines()
        lines[10], lines[11] = lines[11], lines[10]
        s.write_text("\n".join(lines) + "\n")
    elif case == "one_row":
        s.write_text(" i-sweep v(q)\n 1e-6 0.54\n")
    rc, figs, err = offset(s, c)
    assert rc != 0
    assert figs == {}
    assert "error" in err


COARSE = np.round(np.arange(-25, 26) * 2e-6, 12)          # -50..50 uA in 2 uA steps


def fine_grid(centre):
    return np.round(np.arange(-20, 21) * 0.1e-6 + centre, 12)


@pytest.mark.parametrize("i0,slope,down", [(3.37e-6, 1, False), (-7.91e-6, -1, True), (0.05e-6, 1, True)])
def test_coarse_then_fine(tmp_path, i0, slope, down):
    # q crosses between two coarse points; the fine sweep is centred on the coarse crossing, as the
    # bench takes it
    coarse = sweep_file(tmp_path / "coarse.txt", i0, slope, down, grid=COARSE)
    fine = sweep_file(tmp_path / "fine.txt", i0, slope, down, grid=fine_grid(i0 + 0.13e-6))
    rc, figs, err = offset(fine, icell_file(tmp_path / "c.txt", 25e-6), coarse=coarse)
    assert rc == 0, err
    assert figs["offset_ua"] == pytest.approx(i0 * 1e6, abs=1e-4)
    assert figs["offset_over_icell"] == pytest.approx(i0 / 25e-6, abs=1e-5)


@pytest.mark.parametrize("case", ["two_coarse_crossings", "fine_misses_bracket", "fine_elsewhere",
                                  "coarse_missing"])
def test_coarse_then_fine_fails(tmp_path, case):
    i0 = 3.37e-6
    coarse = sweep_file(tmp_path / "coarse.txt", i0, grid=COARSE)
    fine = sweep_file(tmp_path / "fine.txt", i0, grid=fine_grid(4e-6))
    if case == "two_coarse_crossings":
        lines = coarse.read_text().splitlines()
        for n in (5, 6):                  # q dips to 0 V at -42 and -40 uA
            current = lines[n].split()[0]
            lines[n] = " %s  %.10e " % (current, 0.0)
        coarse.write_text("\n".join(lines) + "\n")
    elif case == "fine_misses_bracket":
        fine = sweep_file(tmp_path / "fine.txt", i0, grid=np.round(np.arange(0, 21) * 0.1e-6 + 3.0e-6, 12))
    elif case == "fine_elsewhere":
        # the fine sweep crosses at 5.1 uA, outside the coarse points 2 and 4 uA around 3.37
        fine = sweep_file(tmp_path / "fine.txt", 5.1e-6, grid=fine_grid(4e-6))
    elif case == "coarse_missing":
        coarse = tmp_path / "none.txt"
    rc, figs, err = offset(fine, icell_file(tmp_path / "c.txt", 25e-6), coarse=coarse)
    assert rc != 0
    assert figs == {}
    assert "error" in err
