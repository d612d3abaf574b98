"""Input-referred current offset of the sensing path."""

import argparse

import numpy as np

from meas.wrdata import MeasError, crossings, emit, read, run

PROG = "meas.offset"


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m meas.offset", description=__doc__,
        epilog="The offset is the test current at which q crosses vdd/2, interpolated linearly; "
               "exactly one crossing is allowed. Prints offset_ua (signed), icell_ua and "
               "offset_over_icell.")
    ap.add_argument("--sweep", required=True, help="wrdata file: test current (first column), q")
    ap.add_argument("--icell", required=True, help="wrdata file: cell read current (last row, last column)")
    ap.add_argument("--vdd", type=float, required=True, help="supply in volts; the threshold is vdd/2")
    args = ap.parse_args(argv)
    if not args.vdd > 0:
        raise MeasError("--vdd must be positive")
    half = args.vdd / 2

    sw = read(args.sweep, min_rows=2)
    i_test = sw.data[:, 0]
    q = sw.col("q")
    step = np.diff(i_test)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasError("%s: the swept current (first column) is not strictly monotonic" % args.sweep)
    # crossings() wants an increasing abscissa: walk the sweep in increasing current
    if step[0] < 0:
        i_test, q = i_test[::-1], q[::-1]
    xs, _ = crossings(i_test, q, half)
    if len(xs) == 0:
        raise MeasError("%s: q never crosses vdd/2 = %.4f V (from %.4f V to %.4f V over the sweep)"
                        % (args.sweep, half, q[0], q[-1]))
    if len(xs) > 1:
        raise MeasError("%s: q crosses vdd/2 %d times (at %s uA): no single switching point"
                        % (args.sweep, len(xs), ", ".join("%.4g" % (x * 1e6) for x in xs)))
    offset = float(xs[0])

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
