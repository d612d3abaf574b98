"""Read static noise margin from the butterfly curves."""

import argparse
import sys

import numpy as np

from meas.wrdata import MeasError, emit, read, run

PROG = "meas.snm"
EPS = 1e-6          # V: |D| at or below this counts as a crossing of the curves
MIN_ROWS = 10
RISE_TOL = 0.01     # a curve may rise by this share of the swept range (numerical ripple)
MIN_DROP = 0.5      # and must fall by at least this share of it


def check_decreasing(vin, q, name):
    span = vin[-1] - vin[0]
    drop = q[0] - q[-1]
    if drop < MIN_DROP * span:
        raise MeasError("%s does not fall over the sweep (%.4f V to %.4f V): not an inverting half-cell"
                        % (name, q[0], q[-1]))
    rise = np.max(q - np.minimum.accumulate(q))
    if rise > RISE_TOL * span:
        i = int(np.argmax(q - np.minimum.accumulate(q)))
        raise MeasError("%s is not monotonic decreasing: it rises by %.1f mV up to vin = %.4f V"
                        % (name, rise * 1e3, vin[i]))


def lobes(vin, qa, qb):
    """(lobe1, lobe2) in volts.

    The butterfly is curve 1, (vin, qa), and curve 2, (qb, vin). Every line y = x + c meets each
    decreasing curve once, at x1(c) and x2(c), and the largest square between the curves on that
    diagonal has side x1 - x2 (the 45-degree rotation of Seevinck, List and Lohstroh, "Static-noise
    margin analysis of MOS SRAM cells", 1987). D = x1 - x2 is piecewise linear in c, so its extremes
    lie on the samples' breaks. The metastable crossing splits the lobes; a cell with one stable
    state is split at c = 0 and its lost lobe is reported as measured (zero or negative). Curves
    that cross more than three times have more than two stable states; the data states are the
    outermost two, and each lobe is the one that touches its data state, bounded by the nearest
    metastable crossing (the first and the last)."""
    g1 = qa - vin            # curve 1: c = y - x at each sample; must fall strictly with vin
    h2 = vin - qb            # curve 2: c = y - x = vin - f2(vin); must rise strictly with vin
    if np.any(np.diff(g1) >= 0):
        i = int(np.argmax(np.diff(g1) >= 0))
        raise MeasError("qa rises faster than vin near vin = %.4f V: not a butterfly curve" % vin[i])
    if np.any(np.diff(h2) <= 0):
        i = int(np.argmax(np.diff(h2) <= 0))
        raise MeasError("qb rises faster than vin near vin = %.4f V: not a butterfly curve" % vin[i])
    lo = max(g1.min(), h2.min())
    hi = min(g1.max(), h2.max())
    if not lo < hi:
        raise MeasError("the two curves share no diagonal: not a butterfly")
    cs = np.concatenate([g1, h2, [lo, hi, 0.0]])
    cs = np.unique(cs[(cs >= lo) & (cs <= hi)])
    x1 = np.interp(cs, g1[::-1], vin[::-1])
    y2 = np.interp(cs, h2, vin)
    x2 = y2 - cs
    d = x1 - x2

    sign = np.where(d > EPS, 1, np.where(d < -EPS, -1, 0))
    nz = np.nonzero(sign)[0]
    if len(nz) == 0:
        raise MeasError("the two curves coincide: no lobes")
    meta = []
    for a, b in zip(nz[:-1], nz[1:]):
        if sign[a] < 0 < sign[b]:
            # zero of D between cs[a] and cs[b] by linear interpolation
            meta.append(cs[a] + (0 - d[a]) * (cs[b] - cs[a]) / (d[b] - d[a]))
    if meta:
        c1, c2 = meta[-1], meta[0]       # lobe 1 lies above the last, lobe 2 below the first
        above, below = cs >= c1, cs <= c2
        if not np.any(d[cs > c1] <= EPS):
            raise MeasError("lobe 1 (qa high) is not closed within the sweep: extend vin to the rails")
        if not np.any(d[cs < c2] >= -EPS):
            raise MeasError("lobe 2 (qb high) is not closed within the sweep: extend vin to the rails")
        if len(meta) > 1:
            print("%s: note: the curves cross %d times; each lobe is taken beside its data state"
                  % (PROG, 2 * len(meta) + 1), file=sys.stderr, flush=True)
    else:
        if np.all(sign > 0) or np.all(sign < 0):
            raise MeasError("the curves do not cross within the sweep")
        if not lo <= 0.0 <= hi:
            raise MeasError("the diagonal y = x misses the curves' common range")
        above, below = cs >= 0.0, cs <= 0.0
    # D is linear between the breaks, so the extremes on each side lie on the grid; the split point
    # itself is a zero of D (or c = 0, which is on the grid), where both sides meet
    lobe1 = float(np.max(d[above])) if np.any(above) else None
    lobe2 = float(np.max(-d[below])) if np.any(below) else None
    if lobe1 is None or lobe2 is None:
        raise MeasError("a lobe has no points: not a butterfly")
    return lobe1, lobe2


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m meas.snm", description=__doc__,
                                 epilog="Prints read_snm_mv (the smaller lobe), snm_lobe1_mv and snm_lobe2_mv.")
    ap.add_argument("file", help="DC wrdata file with columns vin, qa, qb")
    args = ap.parse_args(argv)
    tab = read(args.file, min_rows=MIN_ROWS)
    vin, qa, qb = tab.col("vin"), tab.col("qa"), tab.col("qb")
    step = np.diff(vin)
    if np.all(step < 0):
        vin, qa, qb = vin[::-1], qa[::-1], qb[::-1]
    elif not np.all(step > 0):
        raise MeasError("%s: vin is not strictly monotonic" % args.file)
    check_decreasing(vin, qa, "qa")
    check_decreasing(vin, qb, "qb")
    l1, l2 = lobes(vin, qa, qb)
    emit("read_snm_mv", min(l1, l2) * 1e3, "%.2f")
    emit("snm_lobe1_mv", l1 * 1e3, "%.2f")
    emit("snm_lobe2_mv", l2 * 1e3, "%.2f")
    return 0


if __name__ == "__main__":
    run(PROG, main)
