"""Input-referred current offset of the sensing path."""

import argparse

import numpy as np

from meas.wrdata import MeasError, crossings, emit, read, run

PROG = "meas.offset"


def switching_point(path, half):
    """(current, lower and upper sweep point around it) at which q crosses half, once."""
    sw = read(path, min_rows=2)
    i_test = sw.data[:, 0]
    q = sw.col("q")
    step = np.diff(i_test)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasError("%s: the swept current (first column) is not strictly monotonic" % path)
    # crossings() wants an increasing abscissa: walk the sweep in increasing current
    if step[0] < 0:
        i_test, q = i_test[::-1], q[::-1]
    xs, _ = crossings(i_test, q, half)
    if len(xs) == 0:
        raise MeasError("%s: q never crosses vdd/2 = %.4f V (from %.4f V to %.4f V over the sweep)"
                        % (path, half, q[0], q[-1]))
    if len(xs) > 1:
        raise MeasError("%s: q crosses vdd/2 %d times (at %s uA): no single switching point"
                        % (path, len(xs), ", ".join("%.4g" % (x * 1e6) for x in xs)))
    x = float(xs[0])
    below = i_test[i_test <= x]
    above = i_test[i_test >= x]
    return x, float(below[-1]) if len(below) else x, float(above[0]) if len(above) else x, i_test


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m meas.offset", description=__doc__,
        epilog="The offset is the test current at which q crosses vdd/2, interpolated linearly; "
               "exactly one crossing is allowed. With --coarse, the coarse sweep over the whole range "
               "must cross exactly once too, and the fine sweep must span the coarse sweep's two points "
               "around that crossing and cross between them. Prints offset_ua (signed), icell_ua and "
               "offset_over_icell.")
    ap.add_argument("--sweep", required=True, help="wrdata file: test current (first column), q")
    ap.add_argument("--coarse", help="wrdata file: a coarse sweep over the whole range, around whose "
                                     "crossing --sweep was taken")
    ap.add_argument("--icell", required=True, help="wrdata file: cell read current (last row, last column)")
    ap.add_argument("--vdd", type=float, required=True, help="supply in volts; the threshold is vdd/2")
    args = ap.parse_args(argv)
    if not args.vdd > 0:
        raise MeasError("--vdd must be positive")
    half = args.vdd / 2

    offset, _, _, fine = switching_point(args.sweep, half)

    # Check the fine sweep against the coarse one
    if args.coarse:
        coarse, low, high, _ = switching_point(args.coarse, half)
        if fine[0] > low or fine[-1] < high:
            raise MeasError("%s: the fine sweep (%.4g to %.4g uA) does not span the coarse crossing's "
                            "points %.4g and %.4g uA" % (args.sweep, fine[0] * 1e6, fine[-1] * 1e6,
                                                         low * 1e6, high * 1e6))
        if not low <= offset <= high:
            raise MeasError("%s: q crosses at %.4g uA, outside the coarse sweep's %.4g to %.4g uA"
                            % (args.sweep, offset * 1e6, low * 1e6, high * 1e6))

    ic = read(args.icell, min_rows=1)
    icell = float(ic.data[-1, -1])
    if not icell > 0:
        raise MeasError("%s: cell read current %.4g A is not positive" % (args.icell, icell))

    emit("offset_ua", offset * 1e6, "%.5f")
    emit("icell_ua", icell * 1e6, "%.5f")
    emit("offset_over_icell", offset / icell, "%.5f")
    return 0


if __name__ == "__main__":
    run(PROG, main)
