"""Whole-macro benches: access, checkerboard, power and leakage."""

import sys
from pathlib import Path

PERIOD = 8.0      # ns, 125 MHz
FIRST = 6.0       # ns: the first rising edge, after a CLK-low phase that opens the input latches
EDGE = 0.1        # ns, rise and fall of every bench source
SETUP = 0.5       # ns: inputs valid this long before the rising edge in the windowed cycles
HOLD = 0.1        # ns: and this long after it at the macro's pins; no longer than the fastest
                  # clock-to-Q of a kit flip-flop (sg13g2_dfrbp_1, fast Liberty at 1.32 V -40 C:
                  # 0.119 ns at its smallest load and slew), so a processor's flip-flops on the same
                  # clock can drive it
# CLK's rising ramp at the pin, 0 to 100%, where the pins are driven through a resistor: the
# datasheet's transition range is 0.04 to 0.2 ns from 10 to 90%, which a linear ramp spans in 0.8 of
# its length
SHARP_RAMP = 0.05
SLOW_RAMP = 0.25
WORDS = 64
# Pins held in standby by the leakage bench: every one high, the idle state that leaks most (a sweep
# of the routed controller's 2048 idle states at ff, 1.32 V, 105 C, benches/ctrl_leak_states.sp)
STANDBY = (63, 15, 1)


def rise(k):
    """Time of the k-th rising edge of CLK, ns."""
    return FIRST + k * PERIOD


def checker_bit(word):
    """Bit value of every bit of a word in the checkerboard: cell (r, 4i+c) holds (r + 4i + c) mod 2."""
    r, c = divmod(word, 4)
    return (r + c) % 2


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


class Stimulus:
    """The macro's inputs, cycle by cycle; each cycle is (kind, word, data) with kind 'w' or 'r'."""

    def __init__(self, cycles, windowed=(), standby=None, slow=(), direct=False):
        if (windowed or slow) and not direct:
            raise ValueError("windowed cycles and slow CLK edges need the pins driven through resistors")
        self.cycles = cycles
        self.windowed = set(windowed)
        self.standby = standby
        self.slow = set(slow)
        self.direct = direct

    def ramp(self, k):
        """CLK's rising ramp in cycle k at the pin (direct drive), ns."""
        return SLOW_RAMP if k in self.slow else SHARP_RAMP

    def clk_mid(self, k):
        """Where CLK crosses 50% at the pin in cycle k, ns after rise(k)."""
        return self.ramp(k) / 2

    def end(self):
        return rise(len(self.cycles)) + 2.0

    def waves(self):
        """{signal: [(t_ns, level 0/1)]}: the input level from each time on."""
        waves = {name: [] for name in ["A%d" % i for i in range(6)] + ["D%d" % i for i in range(4)] + ["WE"]}

        def put(t, word, data, we):
            levels = dict(zip(["A%d" % i for i in range(6)], bits(word, 6)))
            levels.update(zip(["D%d" % i for i in range(4)], bits(data, 4)))
            levels["WE"] = we
            for name, level in levels.items():
                waves[name].append((t, level))

        for k, (kind, word, data) in enumerate(self.cycles):
            we = int(kind == "w")
            if k in self.windowed:
                # Valid only from SETUP before the edge to HOLD after it. Around that window every
                # address bit, every data bit and WE take the other value: a read is wrapped in a write
                # of the complement to the complement word, and a write in a read of that word.
                junk = (word ^ (WORDS - 1), 0b1111 ^ data, 1 - we)
                # The pins are driven through a resistor, so each 50% crossing lies on the window
                edge = rise(k) + self.clk_mid(k)
                put(max(0.0, rise(k) - PERIOD / 2), *junk)
                put(edge - SETUP - EDGE / 2, word, data, we)
                put(edge + HOLD - EDGE / 2, *junk)
            else:
                put(max(0.0, rise(k) - PERIOD / 2), word, data, we)

        # Set the standby pins 1 ns after the last CLK fall
        if self.standby is not None:
            put(rise(len(self.cycles)) + PERIOD / 2 + 1.0, *self.standby)
        return waves


def pwl(points, name):
    """A PWL source of a logic level in {vdd}, with EDGE-long ramps."""
    out, level = [], points[0][1]
    out.append("0 %s" % ("{vdd}" if level else "0"))
    for t, new in points:
        if new != level:
            out.append("%.6gn %s" % (t, "{vdd}" if level else "0"))
            out.append("%.6gn %s" % (t + EDGE, "{vdd}" if new else "0"))
            level = new
    body = " ".join(out)
    return "V%s %ss 0 PWL(%s)" % (name, name.lower(), body)


def clock(stim, end):
    points = ["0 0"]
    for k in range(len(stim.cycles) + 1):
        t = rise(k)
        if t > end:
            break
        up = stim.ramp(k) if stim.direct else EDGE
        down = SHARP_RAMP if stim.direct else EDGE
        points += ["%.6gn 0" % t, "%.6gn {vdd}" % (t + up), "%.6gn {vdd}" % (t + PERIOD / 2), "%.6gn 0" % (t + PERIOD / 2 + down)]
    return "VCLK clks 0 PWL(%s)" % " ".join(points)


def header(title):
    return [
        "* %s" % title,
        "* Generated by benches/make_decks.py; edit the generator, not this file.",
        "* Models, temperature and .param vdd come from the sign-off tool's corner.",
        ".include spice/bitcell.sp",
        ".include spice/precharge.sp",
        ".include spice/colmux4.sp",
        ".include spice/csa.sp",
        ".include spice/restore.sp",
        ".include spice/wdrv.sp",
        ".include spice/array.sp",
        ".include spice/colgroup.sp",
        ".include build/ctrl/altsen_ctrl.sp",
        ".include spice/altsen.sp",
        "",
    ]


def drivers(stim, plan, core=False):
    """Bench sources, buffers on the bench supply VDDB, the macro, and its loads."""
    if core:
        lines = ["* supplies: controller VDDC, bitcells VDDA, column circuits VDDP, bench drivers and loads VDDB",
                 "VDDC vddc 0 {vdd}", "VDDA vdda 0 {vdd}", "VDDP vddp 0 {vdd}"]
    else:
        lines = ["* supplies: the macro's own, and the bench drivers' and loads' apart", "VDD vdd 0 {vdd}"]
    lines += ["VDDB vddb 0 {vdd}", ""]
    if stim.direct:
        lines.append("* inputs from PWL sources through about 50 ohm of the kit's rsil each: 100 ps edges, and")
        lines.append("* CLK rising in %g or %g ns (0.04 or 0.2 ns from 10 to 90%%)" % (SHARP_RAMP, SLOW_RAMP))
    else:
        lines.append("* inputs from PWL sources with 100 ps edges, through kit buffers")
    lines += ["* " + line for line in plan]
    lines.append(clock(stim, stim.end()))
    if stim.direct:
        lines.append("XRCLK clks clk 0 rsil w=1u l=6u")
    else:
        lines.append("XBCLK clk clks vddb 0 sg13g2_buf_8")
    for name, points in stim.waves().items():
        lines.append(pwl(points, name))
        if stim.direct:
            lines.append("XR%s %ss %s 0 rsil w=1u l=6u" % (name, name.lower(), name.lower()))
        else:
            lines.append("XB%s %s %ss vddb 0 sg13g2_buf_1" % (name, name.lower(), name.lower()))
    pins = "clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we q0 q1 q2 q3"
    lines += ["", "* the macro"]
    if core:
        lines.append("XMAC %s vddc vdda vddp 0 altsen_core" % pins)
    else:
        lines.append("XMAC %s vdd 0 altsen" % pins)
    lines += ["", "* each Q into the next stage: one sg13g2_dfrbp_1 D input and 20 fF of estimated wire"]
    for i in range(4):
        lines.append("XL%d lq%d lqn%d 0 q%d vddb vddb 0 sg13g2_dfrbp_1" % (i, i, i, i))
        lines.append("CW%d q%d 0 20f" % (i, i))
    return lines


def cell_node(row, col, node="q", top="xmac.xcore"):
    """A cell's node seen from the deck; top is the array's parent (the altsen_core instance)."""
    return "%s.xarr.xc%d.x%d.%s" % (top, col, row, node)


def initial_cells(value_of, top="xmac.xcore"):
    """.ic lines setting every cell: value_of(row, col) is 0 or 1."""
    lines = []
    for row in range(16):
        for col in range(16):
            v = value_of(row, col)
            lines.append(".ic v(%s)=%s v(%s)=%s" % (cell_node(row, col, "q", top), "{vdd}" if v else "0",
                                                  cell_node(row, col, "qb", top), "0" if v else "{vdd}"))
    return lines


def word_cells(word):
    """(row, column) of bit i of a word, i = 0..3."""
    r, c = divmod(word, 4)
    return [(r, 4 * i + c) for i in range(4)]


# Whole-macro solver settings. On the first 30 ns of the access deck at tt (schematic, ngspice by
# hand, recorded in commit 86eac1b), reltol=1e-4 with the 20 ps step cap took 192 s; reltol=1e-3, a
# 0.2 ns cap and the KLU solver took 75 s, and moved the read's Q crossing by 3 ps. The initial
# operating point, with every cell set by .ic, takes about 30 s of that at tt.
SOLVER = ".options method=gear reltol=1e-3 klu"


def tran(end):
    return ".tran 20p %.6gn 0 0.2n" % end


def options(stim, saves):
    return [
        "",
        SOLVER,
        ".save " + " ".join(saves),
        tran(stim.end()),
    ]


def read_checks(stim, prefix="r"):
    """Control lines that sample Q before the next rising edge of each read and count wrong bits."""
    lines = ["let errors = 0"]
    for k, (kind, word, data) in enumerate(stim.cycles):
        if kind != "r":
            continue
        t = rise(k) + PERIOD - 0.5
        for i, bit in enumerate(bits(data, 4)):
            name = "%s%d_%d" % (prefix, k, i)
            lines.append("meas tran %s find v(q%d) at=%.6gn" % (name, i, t))
            lines.append("let errors = errors + (%s %s vhalf)" % (name, "lt" if bit else "gt"))
    return lines


# Walking address: word 0 and the six words one address bit away from it, each with its own data,
# so that a stuck or doubly selected address bit and any swap of two data bits change a word read
# back (tests/test_checkerboard_replay.py replays the deck against planted faults).
TAIL = [(0, 0b0000), (1, 0b0001), (2, 0b0010), (4, 0b0100), (8, 0b1000), (16, 0b0011), (32, 0b0110)]

W0, W1 = 20, 21              # row 5, columns 0 and 1: one wordline, opposite data in every bit
D0, D1 = 0b0101, 0b1010


def access_cycles():
    """(cycles, windowed, slow): the walking address written with the inputs valid only in the
    window, word 0 last. Then word 63 (1111, the complement of word 0) is read with the inputs held
    the whole cycle, word 0 in the window, word 0 again held, and the other six words in the window:
    every bit changing at once, and the same word twice."""
    writes = TAIL[1:] + TAIL[:1]
    word, data = TAIL[0]
    cycles = [("w", w, d) for w, d in writes]
    cycles += [("r", WORDS - 1, 0b1111 ^ data), ("r", word, data), ("r", word, data)]
    cycles += [("r", w, d) for w, d in TAIL[1:]]
    held = {len(writes), len(writes) + 2}
    windowed = [k for k in range(len(cycles)) if k not in held]
    # CLK rises slowly in every other windowed write and every other windowed read
    window_reads = [k for k in windowed if cycles[k][0] == "r"]
    slow = list(range(0, len(writes), 2)) + window_reads[0::2]
    return cycles, windowed, slow


def access_start(row, col):
    """Cell states at the start of the access bench. Each walking-address word and its complement
    word hold the complement of what is written, so a write that is lost or lands on the complement
    word reads back wrong; the other cells of the columns of words 20 and 21 oppose their reads."""
    word = 4 * row + col % 4
    for w, d in TAIL:
        if word in (w, (WORDS - 1) ^ w):
            return 1 - ((d >> (col // 4)) & 1)
    for w, d in ((W0, D0), (W1, D1)):
        for i, (r, c) in enumerate(word_cells(w)):
            if c == col:
                return 1 - ((d >> i) & 1)
    return (row + col) % 2


def reads_file(stim):
    """Each read as (CLK rising edge in ns, expected word q3..q0), and each write after the first
    read as (edge, 'write'), for meas/access.py."""
    lines, reading = [], False
    for k, (kind, word, data) in enumerate(stim.cycles):
        if kind == "r":
            reading = True
            lines.append("%.6g %s" % (rise(k), format(data, "04b")))
        elif reading:
            lines.append("%.6g write" % rise(k))
    return "\n".join(lines) + "\n"


def access_bench(title, cycles, windowed, slow, plan, inner, start_note):
    stim = Stimulus(cycles, windowed=windowed, slow=slow, direct=True)
    lines = header(title) + drivers(stim, plan)
    lines += ["", "* cell states at the start: " + start_note]
    lines += initial_cells(access_start)
    saves = ["v(clk)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"] + ["v(xmac.xcore.%s)" % n for n in inner]
    lines += options(stim, saves)
    reads = reads_file(stim)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata access.txt " + " ".join(saves),
              ".endc", "", "* reads (CLK rising edge in ns, expected word q3..q0) and writes for meas/access.py:",
              *("* read " + line for line in reads.splitlines()), ".end"]
    return "\n".join(lines) + "\n", reads


def access_deck():
    cycles, windowed, slow = access_cycles()
    plan = [
        "writes 0001, 0010, 0100, 1000, 0011, 0110 and 0000 to words 1, 2, 4, 8, 16, 32 and 0, then reads",
        "word 63 (1111, the complement of word 0), word 0 twice and the other six words back. The",
        "inputs of every cycle but the first and third reads are valid only from 0.5 ns before CLK to",
        "0.1 ns after it at the macro's pins, and around that window every address bit, data bit and WE",
        "take the other value. CLK rises in 0.2 ns in the writes of words 1, 4, 16 and 0 and in the",
        "first read of word 0 and the reads of words 2, 8 and 32.",
    ]
    inner = ["wl0", "lat", "pchb", "se", "wd0", "wdb0"] + ["csb%d" % c for c in range(4)] + ["cs%d" % c for c in range(4)]
    return access_bench("Altsen access bench", cycles, windowed, slow, plan, inner,
                        "each written word and its complement word hold the complement of the data")


def model_access_deck():
    """Two words of row 5 written and read six times with the inputs held, for the model's
    comparison at tt: the reads that the model's own testbench makes."""
    cycles = [("w", W0, D0), ("w", W1, D1),
              ("r", W0, D0), ("r", W0, D0), ("r", W1, D1), ("r", W0, D0), ("r", W1, D1), ("r", W0, D0)]
    plan = [
        "writes 0101 to word 20 and 1010 to word 21 (row 5, columns 0 and 1), then reads the same word",
        "twice and opposite words back to back, so each bit moves both ways",
    ]
    return access_bench("Altsen model: transistor access", cycles, (), (), plan, ["wl5", "lat", "pchb"],
                        "the other cells of the columns of words 20 and 21 oppose their reads")


def checkerboard_cycles():
    """Checkerboard writes to all 64 words, then reads of all 64."""
    cycles = [("w", w, 0b1111 * checker_bit(w)) for w in range(WORDS)]
    cycles += [("r", w, 0b1111 * checker_bit(w)) for w in range(WORDS)]
    return cycles


def checkerboard_deck():
    cycles = checkerboard_cycles()
    flips_at = rise(len(cycles)) - 0.5
    stim = Stimulus(cycles, direct=True)
    plan = ["checkerboard into all 64 words and back; the address changes at the falling edge"]
    lines = header("Altsen checkerboard bench") + drivers(stim, plan)
    lines += ["", "* every cell starts at the complement of its checkerboard value, so each write flips it"]
    lines += initial_cells(lambda r, c: 1 - (r + c) % 2)
    saves = ["v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(vdd)"] + ["v(%s)" % cell_node(r, c) for r in range(16) for c in range(16)]
    lines += options(stim, saves)
    lines += ["", "* errors: wrong bits over all 64 reads; flips: cells off the checkerboard after its reads"]
    lines += [".control", "run", "meas tran vddlevel find v(vdd) at=1n", "let vhalf = vddlevel / 2"]
    lines += read_checks(stim)
    lines += ["let flips = 0"]
    for r in range(16):
        for c in range(16):
            name = "c%d_%d" % (r, c)
            lines.append("meas tran %s find v(%s) at=%.6gn" % (name, cell_node(r, c), flips_at))
            lines.append("let flips = flips + (%s %s vhalf)" % (name, "lt" if (r + c) % 2 else "gt"))
    lines += ["print errors", "print flips", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def power_deck():
    cycles = []
    for k in range(5):
        w = (13 * k + 7) % WORDS
        cycles += [("w", w, (5 * k + 3) % 16), ("r", (w + 32) % WORDS, 0)]
    stim = Stimulus(cycles)
    start, stop = rise(2), rise(10)
    plan = ["five writes and five reads, alternating, at 125 MHz"]
    lines = header("Altsen power bench") + drivers(stim, plan)
    lines += ["", "* cells start in the checkerboard"] + initial_cells(lambda r, c: (r + c) % 2)
    lines += options(stim, ["i(vdd)", "v(vdd)"])
    lines += ["* power over cycles 2 to 9, after two start-up cycles",
              ".meas tran idd avg i(vdd) from=%.6gn to=%.6gn" % (start, stop),
              ".meas tran power_mw param='-idd * vdd * 1e3'", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck():
    cycles = [("r", 0, 0)]
    stim = Stimulus(cycles, standby=STANDBY)
    end = rise(1) + 1000.0
    plan = ["one read, then CLK held low with the pins in the standby state (A = %d, D = %d, WE = %d)" % STANDBY]
    lines = header("Altsen leakage bench") + drivers(stim, plan, core=True)
    lines += ["", "* cells start in the checkerboard"] + initial_cells(lambda r, c: (r + c) % 2, top="xmac")
    lines += [
        "",
        SOLVER,
        ".save i(vddc) i(vdda) i(vddp)",
        "* The sense path's floating nodes recharge by leakage alone after the read and take about",
        "* 0.5 us to settle, so standby is taken over the last 20 ns of a 1 us low phase. The step cap",
        "* is 1 ns because nothing switches after the read.",
        ".tran 20p %.6gn 0 1n" % end,
        ".meas tran ictl avg i(vddc) from=%.6gn to=%.6gn" % (end - 20, end),
        ".meas tran iarr avg i(vdda) from=%.6gn to=%.6gn" % (end - 20, end),
        ".meas tran icol avg i(vddp) from=%.6gn to=%.6gn" % (end - 20, end),
        ".meas tran ctrl_leak_ua param='-ictl * 1e6'",
        ".meas tran array_leak_ua param='-iarr * 1e6'",
        ".meas tran column_leak_ua param='-icol * 1e6'",
        ".meas tran leak_na_per_bit param='-(ictl + iarr + icol) * 1e9 / 256'",
        ".end",
    ]
    return "\n".join(lines) + "\n"


READS_TITLE = "# Generated by benches/make_decks.py: CLK rising edge (ns), expected word q3..q0 or write\n"


def main(folder, model_folder):
    folder, model_folder = Path(folder), Path(model_folder)
    access, reads = access_deck()
    (folder / "access.sp").write_text(access)
    (folder / "access.reads").write_text(READS_TITLE + reads)
    access, reads = model_access_deck()
    (model_folder / "access.sp").write_text(access)
    (model_folder / "access.reads").write_text(READS_TITLE + reads)
    (folder / "checkerboard.sp").write_text(checkerboard_deck())
    (folder / "power.sp").write_text(power_deck())
    (folder / "leakage.sp").write_text(leakage_deck())


if __name__ == "__main__":
    here = Path(__file__).parent
    main(sys.argv[1] if len(sys.argv) > 1 else here,
         sys.argv[2] if len(sys.argv) > 2 else here.parent / "model" / "decks")
