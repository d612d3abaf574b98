"""Checkerboard stimulus replayed against a behavioural memory with planted decoder and data faults."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "checkerboard.sp"
INPUTS = ["A%d" % i for i in range(6)] + ["D%d" % i for i in range(4)] + ["WE"]


def parse_pwl(text, name):
    """[(t_ns, level 0/1)] of the PWL source V<name> in the deck."""
    m = re.search(r"(?m)^V%s \S+ 0 PWL\(([^)]*)\)" % name, text)
    if not m:
        raise AssertionError("no PWL source V%s in %s" % (name, DECK))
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


def read_deck():
    """(cycles, expected, initial): the inputs at each edge, the bits each read is checked against,
    and the starting word values from the .ic lines."""
    text = DECK.read_text()
    edges = clock_edges(parse_pwl(text, "CLK"))
    waves = {name: parse_pwl(text, name) for name in INPUTS}
    cycles = []
    for e in edges:
        v = {name: level_at(points, e) for name, points in waves.items()}
        address = sum(v["A%d" % i] << i for i in range(6))
        data = sum(v["D%d" % i] << i for i in range(4))
        cycles.append((v["WE"], address, data))

    expected = {}
    checks = re.findall(r"(?m)^meas tran (r\d+_\d) find v\(q(\d)\) at=([0-9.]+)n\n"
                        r"let errors = errors \+ \(\1 (lt|gt) vhalf\)$", text)
    if len(checks) != len(re.findall(r"(?m)^let errors = errors \+", text)):
        raise AssertionError("a read check of the deck was not parsed")
    for _, bit, at, op in checks:
        k = max(i for i, e in enumerate(edges) if e < float(at))
        expected.setdefault(k, {})[int(bit)] = int(op == "lt")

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


def replay(fault=None):
    cycles, expected, initial = read_deck()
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


def test_deck_is_parsed():
    cycles, expected, initial = read_deck()
    print("replay: %d cycles, %d reads checked" % (len(cycles), len(expected)))
    # 142 cycles and the edge that ends the last read
    assert len(cycles) == 143
    assert sum(len(bits) for bits in expected.values()) == 71 * 4
    # every cell starts at the complement of its checkerboard value
    assert initial[0] == 0b1111 and initial[1] == 0 and initial[4] == 0 and initial[5] == 0b1111
    # the tail: word 0 gets 0000, word 16 gets 0011, word 32 gets 0110
    assert (1, 0, 0b0000) in cycles[128:135]
    assert (1, 16, 0b0011) in cycles[128:135]
    assert (1, 32, 0b0110) in cycles[128:135]


def test_fault_free_memory_passes():
    errors = replay()
    print("replay: fault-free memory, %d errors" % errors)
    assert errors == 0


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: "_".join(str(x) for x in f))
def test_fault_is_caught(fault):
    errors = replay(fault)
    print("replay: %s, %d errors" % (" ".join(str(x) for x in fault), errors))
    assert errors > 0
