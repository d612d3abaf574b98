"""Read access of the whole macro and the timing chain's margins."""

import argparse
import re

from meas.wrdata import MeasError, check_increasing, crossings, emit, note, read, run, value_at

PROG = "meas.access"
NS = 1e-9
EDGE_SLACK = 0.5 * NS      # the listed edge time may be this early or late
WINDOW = 8.0 * NS          # one cycle at 125 MHz
SAMPLE_BEFORE = 0.1 * NS   # the level is sampled this long before the window's end
BITS = 4


def read_reads(path):
    """[(time_s, [q0, q1, q2, q3] expected, or None for a write)] from a reads file."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasError("%s: %s" % (path, exc.strerror or exc))
    reads = []
    for lineno, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        m = re.fullmatch(r"([-+0-9.eE]+)\s+([01]{%d}|write)" % BITS, text)
        if not m:
            raise MeasError("%s:%d: expected '<time in ns> <%d binary digits>' or '<time in ns> write', got: %s"
                            % (path, lineno, BITS, text[:80]))
        try:
            t = float(m.group(1)) * NS
        except ValueError:
            raise MeasError("%s:%d: unparsed time: %s" % (path, lineno, m.group(1)))
        word = m.group(2)
        reads.append((t, None if word == "write" else [int(c) for c in reversed(word)]))   # q3 first
    if not any(expect is not None for _, expect in reads):
        raise MeasError("%s: no reads listed" % path)
    return reads


def cycle_events(t, clk_edges, sig, level):
    """Per cycle (from each CLK rising edge): (start, end, complete, rise, fall-after-rise) of sig.
    rise or fall is None when it does not happen in the cycle."""
    rt, _ = crossings(t, sig, level, "rise")
    ft, _ = crossings(t, sig, level, "fall")
    out = []
    for k, start in enumerate(clk_edges):
        complete = k + 1 < len(clk_edges)
        end = clk_edges[k + 1] if complete else t[-1]
        r = rt[(rt >= start) & (rt < end)]
        rise = float(r[0]) if len(r) else None
        fall = None
        if rise is not None:
            f = ft[(ft >= rise) & (ft < end)]
            fall = float(f[0]) if len(f) else None
        out.append((start, end, complete, rise, fall))
    return out


def first_fall(t, sig, level, start, end):
    ft, _ = crossings(t, sig, level, "fall")
    f = ft[(ft >= start) & (ft < end)]
    return float(f[0]) if len(f) else None


def margin(values, problems, name):
    """Print min(values) in ns, or 'failed' with the reasons."""
    if problems:
        for p in problems:
            note(PROG, "%s: %s" % (name, p))
        emit(name, None)
    elif not values:
        note(PROG, "%s: no cycle had the edges it needs" % name)
        emit(name, None)
    else:
        emit(name, min(values) / NS)


def chain_margins(tab, t, clk_edges, half):
    wl_name = tab.name_of("wl", r"wl\d*")
    if wl_name is None:
        return
    wl = tab.col("wl", r"wl\d*")
    wl_ev = cycle_events(t, clk_edges, wl, half)
    delays = [wr - s for s, e, complete, wr, wf in wl_ev if wr is not None]
    if delays:
        emit("clk_to_wl_ns", max(delays) / NS)
    else:
        note(PROG, "clk_to_wl_ns: WL never rose")
        emit("clk_to_wl_ns", None)
    if tab.has("lat"):
        lat = tab.col("lat")
        lat_ev = cycle_events(t, clk_edges, lat, half)
        after, after_bad, fall, fall_bad = [], [], [], []
        for (s, e, complete, wr, wf), (_, _, _, lr, lf) in zip(wl_ev, lat_ev):
            if wr is None or lr is None:
                continue
            after.append(lr - wr)
            if wf is None or lf is None:
                if complete:
                    fall_bad.append("cycle at %.3f ns: %s rose and did not fall before the next CLK edge"
                                    % (s / NS, "WL" if wf is None else "LAT"))
                continue
            fall.append(wf - lf)
        margin(after, after_bad, "lat_after_wl_ns")
        margin(fall, fall_bad, "lat_fall_before_wl_ns")
    if tab.has("pchb"):
        pchb = tab.col("pchb")
        vals, bad = [], []
        for s, e, complete, wr, wf in wl_ev:
            if wr is None:
                continue
            if wf is None:
                if complete:
                    bad.append("cycle at %.3f ns: WL rose and did not fall before the next CLK edge" % (s / NS))
                continue
            pf = first_fall(t, pchb, half, s, e)
            if pf is None:
                if complete:
                    bad.append("cycle at %.3f ns: PCHB did not fall before the next CLK edge" % (s / NS))
                continue
            vals.append(pf - wf)
        margin(vals, bad, "wl_fall_before_pchb_ns")


def last_cross_before(t, y, level, direction, before):
    """Time of the last crossing of level in direction before the time before, or t[0] if y was past
    the level all along; None if y is not past the level at that time."""
    v = value_at(t, y, before)
    if (v < level) if direction == "rise" else (v > level):
        return None
    ct, _ = crossings(t, y, level, direction)
    ct = ct[ct < before]
    return float(ct[-1]) if len(ct) else float(t[0])


def column_margins(tab, t, clk_edges, vdd):
    half = vdd / 2
    if not tab.has("wl", r"wl\d*"):
        return
    wl_ev = cycle_events(t, clk_edges, tab.col("wl", r"wl\d*"), half)
    enables = [tab.col(n) for n in ("wd0", "wdb0") if tab.has(n)]
    en_rise = [crossings(t, y, half, "rise")[0] for y in enables]
    kinds = (("csb", "rise", vdd - 0.3), ("cs", "fall", 0.3))
    for kind, direction, level in kinds:
        present = [tab.has("%s%d" % (kind, c)) for c in range(4)]
        if not any(present):
            continue
        cols = [tab.col("%s%d" % (kind, c)) for c in range(4)]
        to_wl, to_wd, bad = [], [], []
        for start, end, complete, wr, wf in wl_ev:
            if not complete or wr is None or wf is None:
                continue
            levels = [value_at(t, y, wf) for y in cols]
            open_cols = [c for c, v in enumerate(levels) if (v < half) == (kind == "csb")]
            if len(open_cols) != 1:
                bad.append("cycle at %.3f ns: %d columns open at WL's fall" % (start / NS, len(open_cols)))
                continue
            closed = []
            for c, y in enumerate(cols):
                if c == open_cols[0]:
                    continue
                tc = last_cross_before(t, y, level, direction, wf)
                if tc is None:
                    bad.append("cycle at %.3f ns: %s%d not past %.3f V at WL's fall" % (start / NS, kind, c, level))
                    break
                closed.append(tc)
            else:
                last = max(closed)
                to_wl.append(wr - last)
                rises = [float(r[(r >= start) & (r < end)][0]) for r in en_rise if len(r[(r >= start) & (r < end)])]
                if rises:
                    to_wd.append(min(rises) - last)
        margin(to_wl, bad, "%s_before_wl_ns" % kind)
        if not enables:
            note(PROG, "%s_before_wd_ns: no wd0 or wdb0 column" % kind)
            emit("%s_before_wd_ns" % kind, None)
        else:
            margin(to_wd, bad, "%s_before_wd_ns" % kind)


def se_figures(tab, t, clk_edges, vdd):
    if not tab.has("se"):
        return
    se = tab.col("se")
    wl_ev = cycle_events(t, clk_edges, tab.col("wl", r"wl\d*"), vdd / 2)
    lo, mid, hi = (crossings(t, se, vdd * f, "rise")[0] for f in (0.1, 0.5, 0.9))
    rise_times, after = [], []
    for start, end, complete, wr, wf in wl_ev:
        m = mid[(mid >= start) & (mid < end)]
        if wr is None or not len(m):
            continue
        a = lo[(lo >= start) & (lo <= m[0])]
        b = hi[(hi >= m[0]) & (hi < end)]
        if not len(a) or not len(b):
            continue
        rise_times.append(b[0] - a[-1])
        after.append(m[0] - wr)
    if rise_times:
        emit("se_rise_ns", max(rise_times) / NS)
    else:
        note(PROG, "se_rise_ns: SE never rose through 10, 50 and 90% in a cycle with WL")
        emit("se_rise_ns", None)
    margin(after, [], "se_after_wl_ns")


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m meas.access", description=__doc__,
        epilog="Prints read_errors (a bit read wrong, or a Q that crosses vdd/2 in a read where its "
               "bit holds, more than once where it changes, or at all in a listed write), access_ns (CLK edge to the 50% "
               "crossing of Q, worst over all bits that moved; 'failed' on any wrong bit), reads, the chain margins "
               "(lat_after_wl_ns, lat_fall_before_wl_ns, wl_fall_before_pchb_ns, clk_to_wl_ns), the "
               "column margins (csb_before_wl_ns, cs_before_wl_ns, csb_before_wd_ns, cs_before_wd_ns) "
               "and se_rise_ns, se_after_wl_ns, each where its columns exist.")
    ap.add_argument("file", help="wrdata file: time clk q0..q3 [wl lat pchb]")
    ap.add_argument("--vdd", type=float, required=True, help="supply in volts; 50%% is vdd/2")
    ap.add_argument("--reads", required=True, help="reads file: '<edge ns> <q3..q0>' a read or '<edge ns> write' a line")
    args = ap.parse_args(argv)
    if not args.vdd > 0:
        raise MeasError("--vdd must be positive")
    half = args.vdd / 2
    reads = read_reads(args.reads)
    tab = read(args.file, min_rows=3)
    t = tab.data[:, 0]
    if tab.keys[0] != "time":
        raise MeasError("%s: first column is '%s', not time" % (args.file, tab.names[0]))
    check_increasing(t, "%s: time" % args.file)
    clk = tab.col("clk")
    qs = [tab.col("q%d" % i) for i in range(BITS)]
    clk_edges, _ = crossings(t, clk, half, "rise")
    if not len(clk_edges):
        raise MeasError("CLK never rises through vdd/2 = %.3f V" % half)

    errors = 0
    worst = None
    used = set()
    for tl, expect in reads:
        after = clk_edges[clk_edges >= tl - EDGE_SLACK]
        if not len(after) or after[0] > tl + EDGE_SLACK:
            raise MeasError("no CLK rising edge within 0.5 ns of the read listed at %.3f ns" % (tl / NS))
        edge = float(after[0])
        if edge in used:
            raise MeasError("two reads listed at the CLK edge at %.3f ns" % (edge / NS))
        used.add(edge)
        end = edge + WINDOW
        if len(after) > 1 and after[1] < end:
            end = float(after[1])
        ts = end - SAMPLE_BEFORE
        if t[-1] < ts:
            raise MeasError("data end at %.3f ns, before the read at %.3f ns is sampled (%.3f ns)"
                            % (t[-1] / NS, edge / NS, ts / NS))
        # Hold Q through a write
        if expect is None:
            for i, q in enumerate(qs):
                ct, _ = crossings(t, q, half)
                ct = ct[(ct >= edge) & (ct < end)]
                if len(ct):
                    errors += 1
                    note(PROG, "write at %.3f ns: q%d crosses vdd/2 %d times at %s ns, where it holds"
                         % (edge / NS, i, len(ct), ", ".join("%.3f" % (c / NS) for c in ct)))
            continue

        got, acc = [], []
        for i, q in enumerate(qs):
            ct, _ = crossings(t, q, half)
            ct = ct[(ct >= edge) & (ct < end)]
            acc.append(float(ct[-1] - edge) if len(ct) else None)
            v = value_at(t, q, ts)
            bit = 1 if v > half else 0
            ok = bit == expect[i] and not (0.2 * args.vdd < v < 0.8 * args.vdd)
            if not ok:
                note(PROG, "read at %.3f ns: q%d = %.3f V at %.3f ns, expected %d"
                     % (edge / NS, i, v, ts / NS, expect[i]))

            # Count a bit that holds and crosses, or that changes and crosses more than once
            held = (value_at(t, q, edge) > half) == bool(expect[i])
            allowed = 0 if held else 1
            if ok and len(ct) > allowed:
                ok = False
                note(PROG, "read at %.3f ns: q%d crosses vdd/2 %d times at %s ns, where it %s"
                     % (edge / NS, i, len(ct), ", ".join("%.3f" % (c / NS) for c in ct),
                        "holds its value" if held else "changes once"))
            if not ok:
                errors += 1
            got.append(bit)
            if acc[-1] is not None and (worst is None or acc[-1] > worst[0]):
                worst = (acc[-1], edge, i)
        moved = ["q%d %.4f" % (i, a / NS) for i, a in enumerate(acc) if a is not None]
        note(PROG, "read at %.3f ns: expected %s, read %s; access (ns): %s"
             % (edge / NS, "".join(str(b) for b in reversed(expect)),
                "".join(str(b) for b in reversed(got)), ", ".join(moved) if moved else "no bit moved"))

    print("read_errors = %d" % errors)
    if errors:
        emit("access_ns", None)
    elif worst is None:
        note(PROG, "access_ns: no listed read moved any bit, so there is no access to measure")
        emit("access_ns", None)
    else:
        note(PROG, "worst access: q%d of the read at %.3f ns" % (worst[2], worst[1] / NS))
        emit("access_ns", worst[0] / NS)
    print("reads = %d" % sum(expect is not None for _, expect in reads))
    chain_margins(tab, t, clk_edges, half)
    column_margins(tab, t, clk_edges, args.vdd)
    se_figures(tab, t, clk_edges, args.vdd)
    return 0


if __name__ == "__main__":
    run(PROG, main)
