"""Known-answer tests of meas/access.py on synthetic waveforms.

Every edge is a 100 ps linear ramp centred on a chosen time, so each 50% crossing lies exactly at
that time. CLK rises (50%) at 6, 14, 22, 30 and 38 ns and falls 4 ns later; the reads file lists
the reads 50 ps before their edges, as a PWL bench lists the start of the CLK ramp. The access of a
bit is the time of its last crossing after the edge, so a wrong edge (the falling one, or the
listed time instead of the crossing) or a factor of 2 moves the answer by far more than the 1 ps
tolerance.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
NS = 1e-9
EDGES = [6.0, 14.0, 22.0, 30.0, 38.0]
T = np.round(np.arange(0, 4201) * 10e-12, 15)     # 0..42 ns in 10 ps steps


def wave(init, events, t=T):
    """Piecewise-linear signal from level init, with (time_ns, level) steps as 100 ps ramps."""
    xs, ys, level = [t[0]], [init], init
    for tc, new in sorted(events):
        xs += [tc * NS - 50e-12, tc * NS + 50e-12]
        ys += [level, new]
        level = new
    xs.append(t[-1])
    ys.append(level)
    return np.interp(t, xs, ys)


def clk_wave():
    ev = []
    for e in EDGES:
        ev += [(e, VDD), (e + 4, 0.0)]
    return wave(0.0, ev)


def q_waves(moves):
    """moves: {bit: [(time_ns, level), ...]}; all bits start at 0."""
    return [wave(0.0, moves.get(i, [])) for i in range(4)]


# default reads: word 0101 at 14 ns (from 0000), 1010 at 22 ns, 1010 again at 30 ns
READS = [(14, "0101"), (22, "1010"), (30, "1010")]


def default_moves(d1=None, d2=None):
    d1 = d1 or {0: 1.20, 2: 1.50}                    # read at 14 ns: q0 and q2 rise
    d2 = d2 or {0: 1.10, 1: 1.05, 2: 1.30, 3: 0.90}  # read at 22 ns: q0, q2 fall; q1, q3 rise
    moves = {i: [] for i in range(4)}
    for b, d in d1.items():
        moves[b].append((14 + d, VDD))
    for b, d in d2.items():
        moves[b].append((22 + d, 0.0 if b in (0, 2) else VDD))
    return moves


def write_wr(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" " + " ".join("%-15s" % n for n in names) + "\n")
        for row in data:
            fh.write(" " + " ".join("%.8e" % v for v in row) + " \n")
    return path


def bench(tmp_path, moves, reads=READS, extra=None, t=T, drop=()):
    cols = {"time": t, "v(clk)": clk_wave()[:len(t)]}
    for i, q in enumerate(q_waves(moves)):
        cols["v(q%d)" % i] = q[:len(t)]
    for k, v in (extra or {}).items():
        cols[k] = v[:len(t)]
    for k in drop:
        del cols[k]
    wr = write_wr(tmp_path / "access.txt", cols)
    rd = tmp_path / "access.reads"
    rd.write_text("# CLK rising edge (ns), expected word q3..q0\n" +
                  "".join("%g %s\n" % (tl - 0.05, w) for tl, w in reads))
    return wr, rd


def access(wr, rd, vdd=VDD):
    p = subprocess.run([sys.executable, "-m", "meas.access", str(wr), "--vdd", str(vdd),
                        "--reads", str(rd)], cwd=ROOT, capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        k, v = line.split("=")
        v = v.strip()
        figs[k.strip()] = v if v == "failed" else float(v)
    return p.returncode, figs, p.stderr


@pytest.mark.parametrize("d1,d2,worst", [
    (None, None, 1.50),                                   # worst: q2 of the first read
    ({0: 1.60, 2: 1.50}, None, 1.60),                     # worst: q0 (first bit) of the first read
    (None, {0: 1.10, 1: 1.05, 2: 1.30, 3: 1.75}, 1.75),   # worst: q3 (last bit) of the last read
    (None, {0: 1.62, 1: 1.05, 2: 1.30, 3: 0.90}, 1.62),   # worst: q0 of the last read
])
def test_worst_access(tmp_path, d1, d2, worst):
    rc, figs, err = access(*bench(tmp_path, default_moves(d1, d2)))
    assert rc == 0, err
    assert figs["read_errors"] == 0
    assert figs["access_ns"] == pytest.approx(worst, abs=1e-3)
    assert figs["reads"] == 3
    assert "lat_after_wl_ns" not in figs        # no chain columns, no margins


def test_glitch_counts_last_crossing(tmp_path):
    moves = default_moves()
    moves[1] += [(30 + 2.0, 0.0), (30 + 2.3, VDD)]    # q1 dips and returns in the third read
    rc, figs, err = access(*bench(tmp_path, moves))
    assert rc == 0, err
    assert figs["read_errors"] == 0
    assert figs["access_ns"] == pytest.approx(2.3, abs=1e-3)


def test_wrong_bit_fails_access(tmp_path):
    reads = [(14, "0101"), (22, "1011"), (30, "1010")]
    rc, figs, err = access(*bench(tmp_path, default_moves(), reads=reads))
    assert rc == 0, err
    assert figs["read_errors"] == 1
    assert figs["access_ns"] == "failed"
    lines = [l.split("=")[0].strip() for l in
             subprocess.run([sys.executable, "-m", "meas.access", str(tmp_path / "access.txt"),
                             "--vdd", str(VDD), "--reads", str(tmp_path / "access.reads")],
                            cwd=ROOT, capture_output=True, text=True).stdout.splitlines()]
    assert lines.index("read_errors") < lines.index("access_ns")


def test_half_level_is_an_error(tmp_path):
    moves = default_moves()
    moves[2] = [(14 + 1.5, VDD), (22 + 1.3, 0.55)]     # q2 falls only to 0.55 V (46% of vdd)
    rc, figs, err = access(*bench(tmp_path, moves))
    assert rc == 0, err
    assert figs["read_errors"] == 2                      # at 22 ns and again at 30 ns
    assert figs["access_ns"] == "failed"


def test_no_bit_moved(tmp_path):
    reads = [(14, "0000"), (22, "0000")]
    rc, figs, err = access(*bench(tmp_path, {}, reads=reads))
    assert rc == 0, err
    assert figs["read_errors"] == 0
    assert figs["access_ns"] == "failed"
    assert "no listed read moved" in err


def chain(lat_after, lat_fall, pchb_after, wl_stuck_at=None):
    """WL (one wordline, hierarchical name), LAT and PCHB; margins per cycle by edge index."""
    wl_ev, lat_ev, pchb_ev = [], [], []
    for k, e in enumerate(EDGES):
        wr, wf = e + 0.40, e + 4.50
        pchb_ev += [(e + 0.20, VDD), (wf + pchb_after[k], 0.0)]
        if wl_stuck_at == k:
            wl_ev += [(wr, VDD)]
        elif wl_stuck_at is None or k != wl_stuck_at + 1:
            wl_ev += [(wr, VDD), (wf, 0.0)]
        if lat_after[k] is not None:
            lat_ev += [(wr + lat_after[k], VDD), (wf - lat_fall[k], 0.0)]
    return {"v(xmac.xcore.wl5)": wave(0.0, wl_ev), "v(xmac.xcore.lat)": wave(0.0, lat_ev),
            "v(xmac.xcore.pchb)": wave(0.0, pchb_ev)}


def test_chain_margins(tmp_path):
    # cycle 6 ns is a write (no LAT); the cycle at 38 ns is cut off at 42 ns before WL falls
    extra = chain(lat_after=[None, 0.50, 0.35, 0.45, 0.5], lat_fall=[None, 0.3, 0.3, 0.15, 0.3],
                  pchb_after=[0.25, 0.3, 0.3, 0.3, 0.3])
    rc, figs, err = access(*bench(tmp_path, default_moves(), extra=extra))
    assert rc == 0, err
    assert figs["lat_after_wl_ns"] == pytest.approx(0.35, abs=1e-3)
    assert figs["lat_fall_before_wl_ns"] == pytest.approx(0.15, abs=1e-3)
    assert figs["wl_fall_before_pchb_ns"] == pytest.approx(0.25, abs=1e-3)


def test_chain_negative_margin(tmp_path):
    # LAT rises 0.2 ns before WL at 22 ns; PCHB falls 0.1 ns before WL at 30 ns
    extra = chain(lat_after=[None, 0.5, -0.2, 0.5, 0.5], lat_fall=[None, 0.3, 0.3, 0.3, 0.3],
                  pchb_after=[0.3, 0.3, 0.3, -0.1, 0.3])
    rc, figs, err = access(*bench(tmp_path, default_moves(), extra=extra))
    assert rc == 0, err
    assert figs["lat_after_wl_ns"] == pytest.approx(-0.2, abs=1e-3)
    assert figs["lat_fall_before_wl_ns"] == pytest.approx(0.3, abs=1e-3)
    assert figs["wl_fall_before_pchb_ns"] == pytest.approx(-0.1, abs=1e-3)


def test_chain_stuck_wordline(tmp_path):
    # WL rises at 14 ns and stays high through the next CLK edge: no margin can be measured there
    extra = chain(lat_after=[None, 0.5, 0.5, 0.5, 0.5], lat_fall=[None, 0.3, 0.3, 0.3, 0.3],
                  pchb_after=[0.3] * 5, wl_stuck_at=1)
    rc, figs, err = access(*bench(tmp_path, default_moves(), extra=extra))
    assert rc == 0, err
    assert figs["lat_fall_before_wl_ns"] == "failed"
    assert figs["wl_fall_before_pchb_ns"] == "failed"
    assert "did not fall" in err


@pytest.mark.parametrize("case", ["missing", "no_q3", "garbled", "nan", "short", "reads_garbled",
                                  "reads_missing", "reads_empty", "no_edge_near", "not_time"])
def test_bad_input_fails(tmp_path, case):
    wr, rd = bench(tmp_path, default_moves())
    if case == "missing":
        wr = tmp_path / "none.txt"
    elif case == "no_q3":
        wr, rd = bench(tmp_path, default_moves(), drop=("v(q3)",))
    elif case == "garbled":
        lines = wr.read_text().splitlines()
        lines[1000] = lines[1000].replace("e", "x", 1)
        wr.write_text("\n".join(lines) + "\n")
    elif case == "nan":
        lines = wr.read_text().splitlines()
        f = lines[1500].split()
        f[2] = "nan"
        lines[1500] = " ".join(f)
        wr.write_text("\n".join(lines) + "\n")
    elif case == "short":
        # data end at 25 ns: the read at 22 ns can't be sampled before the next edge
        wr, rd = bench(tmp_path, default_moves(), t=T[T <= 25e-9])
    elif case == "reads_garbled":
        rd.write_text("14 0101\n22 10x0\n")
    elif case == "reads_missing":
        rd = tmp_path / "none.reads"
    elif case == "reads_empty":
        rd.write_text("# nothing\n")
    elif case == "no_edge_near":
        rd.write_text("18 0101\n")
    elif case == "not_time":
        text = wr.read_text().replace("time", "v-sweep", 1)
        wr.write_text(text)
    rc, figs, err = access(wr, rd)
    assert rc != 0
    assert figs == {}
    assert "error" in err
