"""Known-answer tests of the access script."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
NS = 1e-9
# Every edge is a 100 ps ramp centred on its time, so each 50% crossing lies exactly there, and
# the reads file lists each read 50 ps before its CLK edge, as a PWL bench does.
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


def test_glitch_in_held_bit_is_an_error(tmp_path):
    # q1 holds 1 from the read at 22 ns into the read at 30 ns, and dips and returns there; this
    # case once passed with the last crossing as its access
    moves = default_moves()
    moves[1] += [(30 + 2.0, 0.0), (30 + 2.3, VDD)]
    rc, figs, err = access(*bench(tmp_path, moves))
    assert rc == 0, err
    assert figs["read_errors"] == 1
    assert figs["access_ns"] == "failed"
    assert "q1 crosses vdd/2 2 times" in err


@pytest.mark.parametrize("bit", [0, 2])
def test_pulse_in_repeated_read_is_an_error(tmp_path, bit):
    # two reads of 0101; in the second, q0 or q2 is pulled to 0 V from 1.0 to 1.6 ns after CLK
    moves = {0: [(14 + 1.2, VDD)], 2: [(14 + 1.5, VDD)]}
    moves[bit] += [(22 + 1.0, 0.0), (22 + 1.6, VDD)]
    rc, figs, err = access(*bench(tmp_path, moves, reads=[(14, "0101"), (22, "0101")]))
    assert rc == 0, err
    assert figs["read_errors"] == 1
    assert figs["access_ns"] == "failed"
    assert "q%d crosses vdd/2 2 times" % bit in err


@pytest.mark.parametrize("bit,read", [(1, 22), (3, 22), (0, 14)])
def test_second_crossing_of_changing_bit_is_an_error(tmp_path, bit, read):
    # the bit reaches its new value, turns back and returns: three crossings in one read
    moves = default_moves()
    level = dict(moves[bit])
    first = min(tc for tc, _ in moves[bit] if read <= tc < read + 8)
    new = level[first]
    moves[bit] += [(first + 0.4, VDD - new), (first + 0.7, new)]
    rc, figs, err = access(*bench(tmp_path, moves))
    assert rc == 0, err
    assert figs["read_errors"] == 1
    assert figs["access_ns"] == "failed"
    assert "q%d crosses vdd/2 3 times" % bit in err


def test_one_crossing_of_changing_bit_passes(tmp_path):
    rc, figs, err = access(*bench(tmp_path, default_moves()))
    assert rc == 0, err
    assert figs["read_errors"] == 0
    assert "crosses" not in err


@pytest.mark.parametrize("glitch", [None, 0, 3])
def test_write_holds_q(tmp_path, glitch):
    # the cycle at 30 ns is listed as a write: Q must not cross vdd/2 in it
    moves = default_moves()
    if glitch is not None:
        held = moves[glitch][-1][1]
        moves[glitch] += [(30 + 2.0, VDD - held), (30 + 2.5, held)]
    wr, rd = bench(tmp_path, moves, reads=[(14, "0101"), (22, "1010")])
    rd.write_text(rd.read_text() + "29.95 write\n")
    rc, figs, err = access(wr, rd)
    assert rc == 0, err
    assert figs["reads"] == 2
    if glitch is None:
        assert figs["read_errors"] == 0
        assert figs["access_ns"] == pytest.approx(1.50, abs=1e-3)
    else:
        assert figs["read_errors"] == 1
        assert figs["access_ns"] == "failed"
        assert "write at 30.000 ns: q%d crosses vdd/2 2 times" % glitch in err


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
    assert figs["clk_to_wl_ns"] == pytest.approx(0.40, abs=1e-3)


@pytest.mark.parametrize("slow", [0, 3])
def test_clk_to_wl_worst(tmp_path, slow):
    # WL rises 0.40 ns after each edge, and 0.55 ns after the first or the fourth
    extra = chain(lat_after=[None, 0.5, 0.5, 0.5, 0.5], lat_fall=[None, 0.3, 0.3, 0.3, 0.3],
                  pchb_after=[0.3] * 5)
    wl_ev = []
    for k, e in enumerate(EDGES):
        wl_ev += [(e + (0.55 if k == slow else 0.40), VDD), (e + 4.50, 0.0)]
    extra["v(xmac.xcore.wl5)"] = wave(0.0, wl_ev)
    rc, figs, err = access(*bench(tmp_path, default_moves(), extra=extra))
    assert rc == 0, err
    assert figs["clk_to_wl_ns"] == pytest.approx(0.55, abs=1e-3)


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
                                  "reads_missing", "reads_empty", "no_edge_near", "not_time",
                                  "write_garbled", "writes_only"])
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
    elif case == "write_garbled":
        rd.write_text("14 0101\n22 writes\n")
    elif case == "writes_only":
        rd.write_text("14 write\n22 write\n")
    elif case == "not_time":
        text = wr.read_text().replace("time", "v-sweep", 1)
        wr.write_text(text)
    rc, figs, err = access(wr, rd)
    assert rc != 0
    assert figs == {}
    assert "error" in err


def ramps(init, events, t=T):
    """Like wave, with (centre_ns, level, width_ns) ramps of any width."""
    xs, ys, level = [t[0]], [init], init
    for tc, new, width in sorted(events):
        xs += [(tc - width / 2) * NS, (tc + width / 2) * NS]
        ys += [level, new]
        level = new
    xs.append(t[-1])
    ys.append(level)
    return np.interp(t, xs, ys)


SELECTED = [0, 1, 0, 1, 0]      # selected column in the cycle at each edge


def columns(close, cs_close=None, writes=True, se=None):
    """WL, WD0, WDB0, CSB0..3, CS0..3 and SE around the edges.

    close[k][c]: time after edge k at which unselected column c reaches vdd - 0.3 V on CSB (and 0.3 V
    on CS, unless cs_close gives its own); a 100 ps ramp reaches 75% of its swing 25 ps after its
    centre. Every column opens again at edge + 5 ns. WL rises at edge + 0.40 ns and falls at + 4.50
    ns; WD0 rises at 6.45 ns and WDB0 at 14.42 ns (writes in the first two cycles).
    """
    cs_close = cs_close or close
    wl_ev = []
    for e in EDGES:
        wl_ev += [(e + 0.40, VDD), (e + 4.50, 0.0)]
    cols = {"v(xmac.xcore.wl5)": wave(0.0, wl_ev)}
    for c in range(4):
        csb, cs = [], []
        for k, e in enumerate(EDGES):
            if c == SELECTED[k]:
                continue
            csb += [(e + close[k][c] - 0.025, VDD, 0.1), (e + 5.0, 0.0, 0.1)]
            cs += [(e + cs_close[k][c] - 0.025, 0.0, 0.1), (e + 5.0, VDD, 0.1)]
        cols["v(xmac.xcore.csb%d)" % c] = ramps(0.0, csb)
        cols["v(xmac.xcore.cs%d)" % c] = ramps(VDD, cs)
    if writes:
        cols["v(xmac.xcore.wd0)"] = wave(0.0, [(6.45, VDD), (10.5, 0.0)])
        cols["v(xmac.xcore.wdb0)"] = wave(0.0, [(14.42, VDD), (18.5, 0.0)])
    if se:
        ev = []
        for k, (centre, width) in se.items():
            ev += [(EDGES[k] + centre, VDD, width), (EDGES[k] + 4.6, 0.0, 0.1)]
        cols["v(xmac.xcore.se)"] = ramps(0.0, ev)
    return cols


def uniform(x):
    return [[x] * 4 for _ in EDGES]


@pytest.mark.parametrize("cycle,column", [(0, 3), (3, 2)])
def test_column_margins(tmp_path, cycle, column):
    # the latest closing (0.30 ns) lies in the first or in the last complete cycle, on one column
    close = uniform(0.10)
    close[cycle][column] = 0.30
    cs_close = uniform(0.12)
    cs_close[3 - cycle][2] = 0.20
    rc, figs, err = access(*bench(tmp_path, default_moves(), extra=columns(close, cs_close)))
    assert rc == 0, err
    assert figs["csb_before_wl_ns"] == pytest.approx(0.40 - 0.30, abs=1e-3)
    assert figs["cs_before_wl_ns"] == pytest.approx(0.40 - 0.20, abs=1e-3)
    # writes: WD0 at 0.45 ns in cycle 0, WDB0 at 0.42 ns in cycle 1
    wd_csb = min(0.45 - max(close[0][c] for c in (1, 2, 3)), 0.42 - max(close[1][c] for c in (0, 2, 3)))
    wd_cs = min(0.45 - max(cs_close[0][c] for c in (1, 2, 3)), 0.42 - max(cs_close[1][c] for c in (0, 2, 3)))
    assert figs["csb_before_wd_ns"] == pytest.approx(wd_csb, abs=1e-3)
    assert figs["cs_before_wd_ns"] == pytest.approx(wd_cs, abs=1e-3)


def test_column_margin_negative(tmp_path):
    # column 2 passes 50% 10 ps before WL rises but reaches vdd - 0.3 V 15 ps after it: still open
    close = uniform(0.10)
    close[2][2] = 0.415
    rc, figs, err = access(*bench(tmp_path, default_moves(), extra=columns(close)))
    assert rc == 0, err
    assert figs["csb_before_wl_ns"] == pytest.approx(-0.015, abs=1e-3)
    assert figs["cs_before_wl_ns"] == pytest.approx(-0.015, abs=1e-3)
    assert figs["csb_before_wd_ns"] == pytest.approx(0.32, abs=1e-3)


def test_column_never_closes(tmp_path):
    # column 3 stays low through the cycle at 14 ns: two columns open
    extra = columns(uniform(0.10))
    csb3 = extra["v(xmac.xcore.csb3)"]
    csb3[(T > 14e-9) & (T < 19e-9)] = 0.0
    rc, figs, err = access(*bench(tmp_path, default_moves(), extra=extra))
    assert rc == 0, err
    assert figs["csb_before_wl_ns"] == "failed"
    assert "2 columns open" in err


def test_column_missing_fails(tmp_path):
    extra = columns(uniform(0.10))
    del extra["v(xmac.xcore.csb2)"]
    rc, figs, err = access(*bench(tmp_path, default_moves(), extra=extra))
    assert rc != 0
    assert "csb2" in err


def test_column_margin_needs_write_enable(tmp_path):
    rc, figs, err = access(*bench(tmp_path, default_moves(), extra=columns(uniform(0.10), writes=False)))
    assert rc == 0, err
    assert figs["csb_before_wl_ns"] == pytest.approx(0.30, abs=1e-3)
    assert figs["csb_before_wd_ns"] == "failed"


@pytest.mark.parametrize("first,last,rise,after", [
    ((0.45, 0.25), (0.48, 0.10), 0.25, 0.05),    # slowest edge in the first read cycle
    ((0.45, 0.10), (0.42, 0.25), 0.25, 0.02),    # slowest edge in the last, SE first after WL there
])
def test_se_figures(tmp_path, first, last, rise, after):
    # a linear ramp of width w crosses 10% and 90% 0.8 w apart
    extra = columns(uniform(0.10), se={1: first, 3: last})
    rc, figs, err = access(*bench(tmp_path, default_moves(), extra=extra))
    assert rc == 0, err
    assert figs["se_rise_ns"] == pytest.approx(0.8 * rise, abs=1e-3)
    assert figs["se_after_wl_ns"] == pytest.approx(after, abs=1e-3)
