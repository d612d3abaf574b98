"""ngspice wrdata reader and waveform helpers."""

import math
import os
import re
import sys

import numpy as np


class MeasError(Exception):
    """A measurement that can't be made: the script prints the message and exits non-zero."""


def norm_name(name):
    """Lower case, with one v(...) wrapper removed: 'V(Q0)' -> 'q0'."""
    n = name.strip().lower()
    m = re.fullmatch(r"v\((.*)\)", n)
    if m:
        n = m.group(1).strip()
    return n


class Table:
    """The columns of one wrdata file."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names            # as written in the header
        self.keys = [norm_name(n) for n in names]
        self.data = data              # rows x columns, float64, all finite

    @property
    def rows(self):
        return self.data.shape[0]

    def index(self, name, pattern=None):
        """Column index of NAME, or None. PATTERN (a regular expression) may widen the match of
        the last dot-separated part of a hierarchical name, e.g. r'wl\\d*' for one wordline."""
        key = norm_name(name)
        if key in self.keys:
            return self.keys.index(key)
        rx = re.compile(pattern if pattern else re.escape(key))
        hits = [i for i, k in enumerate(self.keys) if rx.fullmatch(k.split(".")[-1])]
        if len(hits) > 1:
            raise MeasError("%s: column '%s' is ambiguous: %s"
                            % (self.path, name, ", ".join(self.names[i] for i in hits)))
        return hits[0] if hits else None

    def has(self, name, pattern=None):
        return self.index(name, pattern) is not None

    def col(self, name, pattern=None):
        i = self.index(name, pattern)
        if i is None:
            raise MeasError("%s: no column '%s' (columns: %s)"
                            % (self.path, name, " ".join(self.names)))
        return self.data[:, i]

    def name_of(self, name, pattern=None):
        i = self.index(name, pattern)
        return None if i is None else self.names[i]


def _number(field):
    try:
        return float(field)
    except ValueError:
        return None


def read(path, min_rows=2):
    """Read a wrdata file into a Table; raise MeasError on anything that is not clean data."""
    if not os.path.isfile(path):
        raise MeasError("%s: no such file" % path)
    with open(path, "r", errors="replace") as fh:
        lines = fh.read().splitlines()
    header = None
    rows = []
    for lineno, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            if any(_number(f) is not None for f in fields):
                raise MeasError("%s:%d: expected a header of vector names (set wr_vecnames), got: %s"
                                % (path, lineno, line.strip()[:80]))
            header = fields
            keys = [norm_name(f) for f in header]
            dup = sorted({k for k in keys if keys.count(k) > 1})
            if dup:
                raise MeasError("%s: column names repeat (%s): write the file with set wr_singlescale"
                                % (path, " ".join(dup)))
            continue
        if len(fields) != len(header):
            raise MeasError("%s:%d: %d fields where the header has %d: %s"
                            % (path, lineno, len(fields), len(header), line.strip()[:80]))
        vals = [_number(f) for f in fields]
        if any(v is None for v in vals):
            raise MeasError("%s:%d: unparsed line: %s" % (path, lineno, line.strip()[:80]))
        if not all(math.isfinite(v) for v in vals):
            raise MeasError("%s:%d: value not finite: %s" % (path, lineno, line.strip()[:80]))
        rows.append(vals)
    if header is None:
        raise MeasError("%s: empty file" % path)
    if len(rows) < min_rows:
        raise MeasError("%s: %d rows of data, at least %d needed" % (path, len(rows), min_rows))
    return Table(path, header, np.array(rows, dtype=float))


def check_increasing(x, what):
    """Raise MeasError unless x never decreases (a transient's time)."""
    if np.any(np.diff(x) < 0):
        i = int(np.argmax(np.diff(x) < 0))
        raise MeasError("%s goes backwards at row %d (%.6g after %.6g)" % (what, i + 2, x[i + 1], x[i]))


def crossings(t, y, level, direction=None):
    """Times at which y crosses level, by linear interpolation between samples.

    A sample at or above the level counts as high, below it as low; a crossing lies between two
    samples on opposite sides. direction: 'rise', 'fall' or None for both. Returns (times, dirs),
    dirs +1 for a rise and -1 for a fall, in time order.
    """
    hi = y >= level
    idx = np.nonzero(hi[1:] != hi[:-1])[0]
    times = []
    dirs = []
    for i in idx:
        d = 1 if hi[i + 1] else -1
        if direction == "rise" and d < 0 or direction == "fall" and d > 0:
            continue
        y0, y1 = y[i], y[i + 1]
        t0, t1 = t[i], t[i + 1]
        tc = t1 if y1 == y0 else t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        times.append(tc)
        dirs.append(d)
    return np.array(times, dtype=float), np.array(dirs, dtype=int)


def value_at(t, y, ts):
    """y at time ts by linear interpolation; ts must lie within the data."""
    if ts < t[0] or ts > t[-1]:
        raise MeasError("data end at %.4g ns, before %.4g ns where a level is needed"
                        % (t[-1] * 1e9, ts * 1e9))
    return float(np.interp(ts, t, y))


def emit(name, value, fmt="%.4f"):
    """Print one figure; value None prints 'failed', which the sign-off tool takes as no value."""
    if value is None:
        print("%s = failed" % name)
    else:
        print(("%s = " + fmt) % (name, value))


def note(prog, msg):
    print("%s: %s" % (prog, msg), file=sys.stderr)


def run(prog, main, argv=None):
    """Run main(argv); on MeasError print the message on stderr and exit 1."""
    try:
        rc = main(argv)
    except MeasError as exc:
        print("%s: error: %s" % (prog, exc), file=sys.stderr)
        sys.exit(1)
    sys.exit(rc or 0)
