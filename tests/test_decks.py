"""The committed whole-macro decks are what benches/make_decks.py writes, and its stimulus is right."""

import importlib.util
import re
from pathlib import Path

import pytest

from test_checkerboard_replay import level_at

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("make_decks", ROOT / "benches" / "make_decks.py")
make_decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_decks)


def test_committed_decks_are_generated(tmp_path):
    (tmp_path / "model").mkdir()
    make_decks.main(tmp_path, tmp_path / "model")
    for name in ("access.sp", "access.reads", "checkerboard.sp", "power.sp", "leakage.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name
    for name in ("access.sp", "access.reads"):
        assert (tmp_path / "model" / name).read_text() == (ROOT / "model" / "decks" / name).read_text(), name


def test_checkerboard_bits():
    # word 5 is row 1, column 1: (1 + 1) mod 2 = 0; word 6 is row 1, column 2: 1
    assert make_decks.checker_bit(5) == 0
    assert make_decks.checker_bit(6) == 1
    assert make_decks.word_cells(6) == [(1, 2), (1, 6), (1, 10), (1, 14)]


def test_level_at(tmp_path):
    """The PWL of an address bit holds each cycle's value at that cycle's rising edge."""
    cycles = [("w", 1, 0), ("r", 2, 0), ("r", 3, 0)]
    stim = make_decks.Stimulus(cycles)
    a0 = stim.waves()["A0"]
    assert [level_at(a0, make_decks.rise(k)) for k in range(3)] == [1, 0, 1]


@pytest.mark.parametrize("kind,slow", [("r", False), ("w", False), ("r", True), ("w", True)])
def test_windowed_inputs_move_at_the_window(kind, slow):
    """Every input takes the other value outside the window, and its ramp is centred on the window's
    ends at the pins: 0.5 ns before CLK's 50% point and 0.1 ns after it."""
    stim = make_decks.Stimulus([(kind, 20, 5)], windowed=[0], slow=[0] if slow else [], direct=True)
    waves = stim.waves()
    ramp = make_decks.SLOW_RAMP if slow else make_decks.SHARP_RAMP
    edge = make_decks.rise(0) + ramp / 2
    inside = {name: level_at(points, edge) for name, points in waves.items()}
    assert [inside["A%d" % i] for i in range(6)] == [0, 0, 1, 0, 1, 0]
    assert inside["WE"] == int(kind == "w")
    for name, points in waves.items():
        changes = sorted(t for t, v in points)
        start = edge - make_decks.SETUP - make_decks.EDGE / 2
        stop = edge + make_decks.HOLD - make_decks.EDGE / 2
        assert any(abs(t - start) < 1e-9 for t in changes), name
        assert any(abs(t - stop) < 1e-9 for t in changes), name
        assert level_at(points, stop + 1.0) == 1 - inside[name], name
        assert level_at(points, start - 1.0) == 1 - inside[name], name


def test_windowed_cycles_need_direct_drive():
    with pytest.raises(ValueError):
        make_decks.Stimulus([("r", 20, 5)], windowed=[0])


def test_access_windows():
    """The access bench writes and reads the walking address inside the window, with CLK rising
    slowly in some writes and some reads, and reads word 0's complement word and word 0 once more
    with the inputs held."""
    cycles, windowed, slow = make_decks.access_cycles()
    windowed, slow = set(windowed), set(slow)
    writes = [k for k in windowed if cycles[k][0] == "w"]
    reads = [k for k in windowed if cycles[k][0] == "r"]
    assert sorted(cycles[k][1:] for k in writes) == sorted(make_decks.TAIL)
    assert sorted(cycles[k][1:] for k in reads) == sorted(make_decks.TAIL)
    assert slow <= windowed
    assert slow & set(writes) and slow & set(reads)
    assert set(writes) - slow and set(reads) - slow
    held = [cycles[k] for k in range(len(cycles)) if k not in windowed]
    assert held == [("r", 63, 0b1111), ("r", 0, 0b0000)]
    # each windowed read returns another word than the read before it, so a read that a late WE
    # turned into a write (Q held) would show
    read_words = [(k, d) for k, (kind, w, d) in enumerate(cycles) if kind == "r"]
    for (k0, d0), (k1, d1) in zip(read_words, read_words[1:]):
        if k1 in windowed:
            assert d0 != d1, k1
    # the same word twice, and every bit changing at once
    words = [d for k, d in read_words]
    assert any(a == b for a, b in zip(words, words[1:]))
    assert any(a ^ b == 0b1111 for a, b in zip(words, words[1:]))
    # every bit rises and falls in some read
    for bit in range(4):
        levels = [(d >> bit) & 1 for d in words]
        assert (0, 1) in zip(levels, levels[1:]) and (1, 0) in zip(levels, levels[1:]), bit


def test_access_start_holds_complements():
    for word, data in make_decks.TAIL:
        for i, (row, col) in enumerate(make_decks.word_cells(word)):
            assert make_decks.access_start(row, col) == 1 - ((data >> i) & 1)
        for i, (row, col) in enumerate(make_decks.word_cells(63 ^ word)):
            assert make_decks.access_start(row, col) == 1 - ((data >> i) & 1)


def test_reads_file_lists_writes_after_the_first_read():
    access, reads = make_decks.access_deck()
    lines = reads.splitlines()
    assert len(lines) == 9
    assert sum(line.endswith("write") for line in lines) == 0
    stim = make_decks.Stimulus([("w", 1, 1), ("r", 1, 1), ("w", 2, 2), ("r", 2, 2)])
    assert make_decks.reads_file(stim).splitlines() == ["14 0001", "22 write", "30 0010"]


def test_leakage_has_three_supplies():
    deck = (ROOT / "benches" / "leakage.sp").read_text()
    assert re.search(r"(?m)^XMAC .* vddc vdda vddp 0 altsen_core$", deck)
    assert "leak_na_per_bit param='-(ictl + iarr + icol) * 1e9 / 256'" in deck


def test_access_saves_columns():
    deck = (ROOT / "benches" / "access.sp").read_text()
    wrdata = re.search(r"(?m)^wrdata access.txt (.*)$", deck).group(1).split()
    for name in ["csb%d" % c for c in range(4)] + ["cs%d" % c for c in range(4)] + ["wd0", "wdb0", "se"]:
        assert "v(xmac.xcore.%s)" % name in wrdata, name


def test_checkerboard_counts_every_read_bit():
    deck = (ROOT / "benches" / "checkerboard.sp").read_text()
    reads = re.findall(r"(?m)^let errors = errors \+", deck)
    flips = re.findall(r"(?m)^let flips = flips \+", deck)
    assert len(reads) == 64 * 4
    assert len(flips) == 256
