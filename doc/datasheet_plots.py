"""Datasheet plots from sign-off runs."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.wrdata import MeasError, crossings, read  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
NS = 1e-9


def say(message):
    print(f"datasheet: {message}", flush=True)


def values(run, row):
    """{where: value} of one row in a run's values.csv; a missing file or row fails."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasError(f"{path}: no such file (run the sign-off first)")
    found = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            if line["row"] == row:
                found[line["where"]] = float(line["value"])
    if not found:
        raise MeasError(f"{path}: no row {row}")
    return found


def bench_folder(run, bench, where):
    """A bench's run folder; values.csv's 'tt temp=105 vdd=1.08' is the folder tt_temp_105_vdd_1.08."""
    folder = Path(run) / "spec" / bench / where.replace(" ", "_").replace("=", "_")
    if not folder.is_dir():
        raise MeasError(f"{folder}: no such folder")
    return folder


def small_figure(height=2.6):
    figure, axes = plt.subplots(figsize=(4.2, height), dpi=110)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    say(f"wrote {path}")


# ---------------------------------------------------------------- plots
def access_plot(extracted, schematic, out):
    ext = values(extracted, "read_access")
    sch = values(schematic, "read_access")
    figure, axes = small_figure()
    x = range(len(CORNERS))
    for offset, data, label in ((-0.2, sch, "schematic"), (0.2, ext, "extracted core")):
        missing = [c for c in CORNERS if c not in data]
        if missing:
            raise MeasError(f"read_access has no value at {', '.join(missing)} ({label})")
        axes.bar([i + offset for i in x], [data[c] for c in CORNERS], width=0.4, label=label)
    axes.axhline(3.0, color="k", linestyle="--", linewidth=1, label="limit 3.0 ns")
    axes.set_xticks(list(x), CORNERS)
    axes.set_ylabel("read access (ns)")
    axes.legend(fontsize=7)
    save(figure, out / "access_corners.png")


def snm_plot(run, out):
    margins = values(run, "read_snm")
    worst = min(margins, key=margins.get)
    figure, axes = small_figure(3.4)
    for where, style in ((worst, "-"), ("tt temp=105 vdd=1.08", ":")):
        table = read(bench_folder(run, "snm", where) / "snm.txt", min_rows=10)
        vin, qa, qb = table.col("vin"), table.col("qa"), table.col("qb")
        line, = axes.plot(vin, qa, style, label=f"{where}: {margins[where]:.0f} mV")
        axes.plot(qb, vin, style, color=line.get_color())
    axes.set_xlabel("node 1 (V)")
    axes.set_ylabel("node 2 (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    save(figure, out / "snm_butterfly.png")


def offset_plot(run, out):
    ratios = []
    for folder in sorted((Path(run) / "spec" / "sa_offset").glob("ss_cold_sample_*")):
        log = (folder / "post.log").read_text()
        found = re.findall(r"^offset_over_icell\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise MeasError(f"{folder}/post.log: offset_over_icell printed {len(found)} times")
        ratios.append(float(found[0]))
    if len(ratios) < 2:
        raise MeasError(f"{run}: fewer than two sa_offset samples at ss_cold")
    figure, axes = small_figure()
    axes.hist(ratios, bins=12)
    axes.set_xlabel("offset / cell read current")
    axes.set_ylabel("seeds")
    axes.set_title(f"ss_cold, {len(ratios)} seeds", fontsize=8)
    save(figure, out / "offset_histogram.png")
    return ratios


def step_plot(run, out):
    table = read(bench_folder(run, "model", "tt") / "sense.txt", min_rows=100)
    t = table.data[:, 0]
    difference = table.col("so") - table.col("sob")
    se = table.col("se")
    rises, _ = crossings(t, se, 0.6, "rise")
    if len(rises) < 3:
        raise MeasError("sense.txt: SE rises fewer than three times")
    figure, axes = small_figure()
    for k, label in ((1, "read of 0"), (2, "read of 1")):
        window = (t >= rises[k] - 0.5 * NS) & (t <= rises[k] + 3.8 * NS)
        axes.plot((t[window] - rises[k]) / NS, difference[window] * 1e3, label=label)
    axes.set_xlabel("time after SE (ns)")
    axes.set_ylabel("SO - SOB (mV)")
    axes.legend(fontsize=7)
    save(figure, out / "step_response.png")


def timing_plot(run, out):
    table = read(bench_folder(run, "access", "tt") / "access.txt", min_rows=100)
    t = table.data[:, 0]
    window = (t >= 52 * NS) & (t <= 86 * NS)
    names = ["clk", "wl0", "pchb", "se", "lat", "wd0", "q0"]
    figure, rows = plt.subplots(len(names), 1, sharex=True, figsize=(5.4, 4.2), dpi=110)
    for axes, name in zip(rows, names):
        axes.plot(t[window] / NS, table.col(name)[window], linewidth=1)
        axes.set_ylabel(name.upper(), rotation=0, ha="right", fontsize=7)
        axes.set_yticks([])
        axes.grid(True, axis="x", alpha=0.3)
    rows[-1].set_xlabel("time (ns): write of word 0 at 54, read of word 63 at 62, of word 0 at 70 and 78",
                        fontsize=8)
    save(figure, out / "timing.png")


def earliest_change(folder):
    """Earliest 50% change of any Q after a CLK rising edge in one access run folder, ns."""
    table = read(folder / "access.txt", min_rows=100)
    t = table.data[:, 0]
    vdd = float(table.col("clk").max())
    edges, _ = crossings(t, table.col("clk"), vdd / 2, "rise")
    first = []
    for edge in edges:
        for bit in range(4):
            moves, _ = crossings(t, table.col(f"q{bit}"), vdd / 2)
            moves = moves[(moves > edge) & (moves < edge + 8 * NS)]
            if len(moves):
                first.append(moves[0] - edge)
    if not first:
        raise MeasError(f"{folder}: no Q moved after any CLK edge")
    return min(first) / NS


def output_hold(run):
    """{corner: earliest Q change after CLK, ns} from the access bench of a whole sign-off run."""
    earliest = {}
    for corner in CORNERS:
        earliest[corner] = earliest_change(bench_folder(run, "access", corner))
        say(f"earliest Q change after CLK at {corner}: {earliest[corner]:.3f} ns")
    return earliest


def crossing_figures(run):
    """Access and earliest Q change of every access run in a `signoff sim ... --at` folder."""
    access = values(run, "read_access")
    for where, value in sorted(access.items()):
        hold = earliest_change(bench_folder(run, "access", where))
        say(f"{where}: access {value:.4f} ns, earliest Q change after CLK {hold:.3f} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/altsen", help="folder of a whole signoff run")
    parser.add_argument("--schematic", default="build/signoff/access-schematic",
                        help="folder of the access bench on the schematic at every corner")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--crossing", action="append", default=[],
                        help="folder of a `signoff sim ... access --at` run: print its access and "
                             "output hold and draw nothing")
    args = parser.parse_args(argv)
    if args.crossing:
        for run in args.crossing:
            crossing_figures(run)
        return 0
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Draw each plot from its run
    say(f"reading {args.run} and {args.schematic}")
    access_plot(args.run, args.schematic, out)
    snm_plot(args.run, out)
    ratios = offset_plot(args.run, out)
    step_plot(args.run, out)
    timing_plot(args.run, out)
    output_hold(args.run)
    say(f"done: {len(ratios)} offset seeds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
