"""Checkerboard and access stimuli replayed against a behavioural memory with planted decoder and data faults."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECKERBOARD = ROOT / "benches" / "checkerboard.sp"
ACCESS = ROOT / "benches" / "access.sp"
INPUTS = ["A%d" % i for i in range(6)] + ["D%d" % i for i in range(4)] + ["WE"]


def parse_pwl(text, name):
    """[(t_ns, level 0/1)] of the PWL source V<name> in the deck."""
    m = re.search(r"(?m)^V%s \S+ 0 PWL\(([^)]*)\)" % name, text)
    if not m:
        raise AssertionError("no PWL source V%s in the deck" % name)
    words = m.group(1).split()
    points = []
    for t, v in zip(words[0::2], words[1::2]):
        time = 0.0 if t == "0" else float(t.rstrip("n"))
        if v not in ("0", "{vdd}"):
            raise AssertionError("V%s: level %s is not 0 or {vdd}" % (name, v))
        points.append((time, int(v == "{vdd}")))
    return points


def level_at(points, t):
    """The PWL's logic level at t (the inputs are stable at every clock edge)."""
    level = points[0][1]
    for time, value in points:
        if time <= t:
            level = value
    return level


def clock_edges(points):
    """Start times of the rising ramps of CLK."""
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 == 1]


def clock_mids(points):
    """Times at which CLK's rising ramps cross 50%."""
    return [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 == 1]


def checks_of_meas(text, edges):
    """{cycle: {bit: value}} from the deck's own read checks (meas ... find v(qN) at=...)."""
    expected = {}
    checks = re.findall(r"(?m)^meas tran (r\d+_\d) find v\(q(\d)\) at=([0-9.]+)n\n"
                        r"let errors = errors \+ \(\1 (lt|gt) vhalf\)$", text)
    if len(checks) != len(re.findall(r"(?m)^let errors = errors \+", text)):
        raise AssertionError("a read check of the deck was not parsed")
    for _, bit, at, op in checks:
        k = max(i for i, e in enumerate(edges) if e < float(at))
        expected.setdefault(k, {})[int(bit)] = int(op == "lt")
    return expected


def checks_of_reads(path, edges):
    """{cycle: {bit: value}} from a reads file for meas/access.py (writes are not checked here)."""
    expected = {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words or words[1] == "write":
            continue
        k = min(range(len(edges)), key=lambda i: abs(edges[i] - float(words[0])))
        if abs(edges[k] - float(words[0])) > 0.5:
            raise AssertionError("no CLK edge near the read listed at %s ns" % words[0])
        expected[k] = {bit: int(c) for bit, c in enumerate(reversed(words[1]))}
    return expected


def read_deck(deck=CHECKERBOARD):
    """(cycles, expected, initial): the inputs at each CLK edge's 50% point, the bits each read is
    checked against, and the starting word values from the .ic lines."""
    text = deck.read_text()
    edges = clock_mids(parse_pwl(text, "CLK"))
    waves = {name: parse_pwl(text, name) for name in INPUTS}
    cycles = []
    for e in edges:
        v = {name: level_at(points, e) for name, points in waves.items()}
        address = sum(v["A%d" % i] << i for i in range(6))
        data = sum(v["D%d" % i] << i for i in range(4))
        cycles.append((v["WE"], address, data))

    if deck == ACCESS:
        expected = checks_of_reads(deck.with_suffix(".reads"), edges)
    else:
        expected = checks_of_meas(text, edges)

    initial = [0] * 64
    for col, row, value in re.findall(r"v\(xmac\.xcore\.xarr\.xc(\d+)\.x(\d+)\.q\)=(\S+)", text):
        word = 4 * int(row) + int(col) % 4
        initial[word] |= int(value == "{vdd}") << (int(col) // 4)
    return cycles, expected, initial


class Memory:
    """64 words of 4 bits, with one planted fault (or none)."""

    def __init__(self, initial, fault=None):
        self.words = list(initial)
        self.fault = fault

    def address(self, a):
        if self.fault and self.fault[0] == "stuck":
            _, k, v = self.fault
            a = (a & ~(1 << k)) | (v << k)
        return a

    def write(self, a, d):
        if self.fault and self.fault[0] == "swap":
            _, i, j = self.fault
            bi, bj = (d >> i) & 1, (d >> j) & 1
            d = d & ~((1 << i) | (1 << j)) | (bi << j) | (bj << i)
        a = self.address(a)
        self.words[a] = d
        if self.fault and self.fault[0] == "double":
            self.words[a ^ (1 << self.fault[1])] = d

    def read(self, a):
        return self.words[self.address(a)]


def replay(deck, fault=None):
    cycles, expected, initial = read_deck(deck)
    memory = Memory(initial, fault)
    errors = 0
    for k, (we, a, d) in enumerate(cycles):
        if we:
            memory.write(a, d)
            continue
        q = memory.read(a)
        for bit, value in expected.get(k, {}).items():
            errors += ((q >> bit) & 1) != value
    return errors


FAULTS = ([("stuck", k, v) for k in range(6) for v in (0, 1)]
          + [("double", k) for k in range(6)]
          + [("swap", i, j) for i in range(4) for j in range(i + 1, 4)])


def test_checkerboard_is_parsed():
    cycles, expected, initial = read_deck(CHECKERBOARD)
    print("replay: checkerboard, %d cycles, %d reads checked" % (len(cycles), len(expected)))
    # 128 cycles and the edge that ends the last read
    assert len(cycles) == 129
    assert sum(len(bits) for bits in expected.values()) == 64 * 4
    # every cell starts at the complement of its checkerboard value
    assert initial[0] == 0b1111 and initial[1] == 0 and initial[4] == 0 and initial[5] == 0b1111


def test_access_is_parsed():
    cycles, expected, initial = read_deck(ACCESS)
    print("replay: access, %d cycles, %d reads checked" % (len(cycles), len(expected)))
    assert len(cycles) == 17
    assert sum(len(bits) for bits in expected.values()) == 9 * 4
    # the walking address, written inside the window: word 1 gets 0001, 16 gets 0011, 0 gets 0000
    assert cycles[0] == (1, 1, 0b0001)
    assert cycles[4] == (1, 16, 0b0011)
    assert cycles[6] == (1, 0, 0b0000)
    # each written word and its complement word start at the complement of the data
    assert initial[0] == 0b1111 and initial[63] == 0b1111
    assert initial[16] == 0b1100 and initial[47] == 0b1100


@pytest.mark.parametrize("deck", [CHECKERBOARD, ACCESS], ids=["checkerboard", "access"])
def test_fault_free_memory_passes(deck):
    errors = replay(deck)
    print("replay: %s, fault-free memory, %d errors" % (deck.stem, errors))
    assert errors == 0


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: "_".join(str(x) for x in f))
def test_fault_is_caught(fault):
    counts = {deck.stem: replay(deck, fault) for deck in (CHECKERBOARD, ACCESS)}
    print("replay: %s, errors %s" % (" ".join(str(x) for x in fault), counts))
    assert counts["access"] > 0
