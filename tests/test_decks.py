"""The committed whole-macro decks are what benches/make_decks.py writes, and its stimulus is right."""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("make_decks", ROOT / "benches" / "make_decks.py")
make_decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_decks)


def test_committed_decks_are_generated(tmp_path):
    make_decks.main(tmp_path)
    for name in ("access.sp", "access.reads", "checkerboard.sp", "power.sp", "leakage.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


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

    def level(t):
        value = a0[0][1]
        for when, new in a0:
            if when <= t:
                value = new
        return value

    assert [level(make_decks.rise(k)) for k in range(3)] == [1, 0, 1]


def test_windowed_inputs_change_right_after_hold():
    cycles = [("r", 20, 5)]
    stim = make_decks.Stimulus(cycles, windowed=[0])
    we = stim.waves()["WE"]
    edge = make_decks.rise(0)
    # WE is 1 (a junk write) except from SETUP before the edge to HOLD after it
    times = [t for t, v in we if v == 0]
    assert any(abs(t - (edge - make_decks.SETUP - make_decks.EDGE)) < 1e-9 for t in times)
    assert (edge + make_decks.HOLD - make_decks.BUFFER_SKEW, 1) in we


def test_windowed_reads_alternate():
    """Reads 8 and 9 of the access bench return opposite words, so a late WE would show."""
    access, reads = make_decks.access_deck()
    words = [line.split()[1] for line in reads.splitlines()]
    assert len(words) == 8
    assert int(words[-1], 2) == 0b1111 ^ int(words[-2], 2)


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
    assert len(reads) == (64 + 7) * 4
    assert len(flips) == 256
