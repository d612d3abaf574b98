#!/usr/bin/env python3
"""Altsen model bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.wrdata import MeasError, crossings, read, value_at  # noqa: E402

PROG = "model"
MODEL_SOURCES = ["model/altsen_params.sv", "model/altsen_core_model.sv", "model/altsen_model.sv",
                 "model/altsen_model_tb.sv"]
OFFSET_SAMPLES = 40
PATTERN_SIGMAS = 3.0
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
PARAMETERS = ["t_clk_wl", "t_clk_se", "t_clk_lat", "t_clk_lat_fall", "t_clk_wl_fall", "t_clk_pchb_fall",
              "i_cell", "r_t", "tau", "offset_sigma", "w_need", "t_out_rise", "t_out_fall",
              "t_lat_q_rise", "t_lat_q_fall", "n_sigma"]
# the deck that gives each parameter
DECKS = {
    **dict.fromkeys(PARAMETERS[:6], "model/decks/chain.sp"),
    "i_cell": "model/decks/cell.sp",
    **dict.fromkeys(["r_t", "tau", "w_need", "t_out_rise", "t_out_fall", "t_lat_q_rise", "t_lat_q_fall"],
                    "model/decks/sense.sp"),
    "offset_sigma": "model/decks/offset.sp",
}
# inner nets of the restore: the schematic's hierarchical name, the extraction's flat one
INNER_NETS = {"xg.xr.b": "xg.xr_b"}


def say(text):
    print(f"{PROG}: {text}", flush=True)


# ---------------------------------------------------------------- decks
def subckt_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def expand(path, provided):
    """A deck's body with its includes resolved: files whose subcircuits the sign-off netlist
    already provides are dropped, files that include others are inlined, the rest included by
    their absolute path."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = ROOT / words[1].strip("'\"")
            if not target.exists():
                raise MeasError(f"{path}: included file {words[1]} is missing (run make all)")
            text = target.read_text()
            names = subckt_names(text)
            if names and names <= provided:
                lines.append(f"* {words[1]}: from the sign-off netlist")
            elif any(w.split()[:1] and w.split()[0].lower() == ".include" for w in text.splitlines()):
                lines += expand(target.relative_to(ROOT), provided)
            else:
                lines.append(f".include {target}")
        else:
            lines.append(line)
    return lines


def mismatch_header(header, seed):
    """The corner's header with the MOS sections' mismatch twins and a seed of its own."""
    text, count = re.subn(r"(cornerMOS[lh]v\.lib\s+mos_[a-z]+)\b(?!_mismatch)", r"\1_mismatch", header)
    if count != 2:
        raise MeasError(f"the sign-off header names {count} MOS library sections, not 2")
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise MeasError("the sign-off header has no seed option")
    return text


class Runner:
    def __init__(self, folder, header, netlist, stdcells):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.stdcells = stdcells
        text = Path(netlist).read_text()
        self.provided = subckt_names(text)
        self.extracted = any(re.search(rf"\b{re.escape(name.split('.')[-1])}\b", text)
                             for name in INNER_NETS.values())
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        init = ["set num_threads=1"] + [f"osdi '{kit / name}'" for name in OSDI]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    def run(self, deck, name, params=None, header=None):
        body = expand(deck, self.provided)
        if self.extracted:
            for schematic_name, flat_name in INNER_NETS.items():
                body = [line.replace(schematic_name, flat_name) for line in body]
        params = params or {}
        lines = [body[0], header or self.header, f".include {self.netlist}", f".include {self.stdcells}"]
        lines += [f".param {key}={value:.6g}" for key, value in params.items()]
        lines += body[1:]
        run_deck = self.folder / f"{name}.sp"
        run_deck.write_text("\n".join(lines) + "\n")
        start = time.time()
        result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small",
                                                log, re.M | re.I):
            raise MeasError(f"ngspice failed on {name} (see {name}.log)")
        say(f"{name}: done in {time.time() - start:.0f} s")
        return log


def printed(log, name, source):
    """The number that a deck printed as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasError(f"{source}: {name} printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasError(f"{source}: {name} = {found[0]} is not a number")
    if not math.isfinite(value):
        raise MeasError(f"{source}: {name} is not finite")
    return value


def need_integral(t, difference, start, decision):
    """SO - SOB from its level at start, integrated until the decision, in V ns."""
    inside = (t > start) & (t < decision)
    times = np.concatenate([[start], t[inside], [decision]])
    levels = np.abs(np.interp(times, t, difference) - value_at(t, difference, start))
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(times))) * 1e9


def sense_time(p, signal):
    """Time from SE until the restore has w_need, by bisection as in the model."""
    v_settled = p["r_t"] * abs(signal)
    low, high = 0.0, p["w_need"] / v_settled + p["tau"]
    for _ in range(60):
        middle = (low + high) / 2
        if v_settled * (middle - p["tau"] * (1 - math.exp(-middle / p["tau"]))) < p["w_need"]:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ---------------------------------------------------------------- block figures
def sense_figures(path, vdd, i_step):
    """Transresistance, time constant, the restore's need and the output delays from the sense
    deck's five reads (0: 1 to set Q; 1: 0 and 2: 1 with LAT open; 3: 0 and 4: 1 with LAT late).

    B, the restore's stage-2 output, is held low before each read, which is already the answer
    for a 1. Only a read of 0 must lift it, so r_t, tau and w_need come from read 1 alone: the
    restore has decided when B crosses mid-supply, and SO - SOB integrated until then is what it
    needs. The two reads' swings differ by the path's systematic offset (32.7 and 24.3 mV at
    ss_cold). A read of 1 leaves B low, so Q rising waits only for the latch, and t_out_rise is
    the latch's own delay."""
    table = read(path, min_rows=100)
    t = table.data[:, 0]
    so, sob, q, se, lat = (table.col(n) for n in ("so", "sob", "q", "se", "lat"))
    b = table.col("b", pattern=r"(xr_)?b")
    difference = so - sob
    half = vdd / 2
    se_rise, _ = crossings(t, se, half, "rise")
    lat_rise, _ = crossings(t, lat, half, "rise")
    if len(se_rise) != 5 or len(lat_rise) != 5:
        raise MeasError(f"{path}: SE rose {len(se_rise)} and LAT {len(lat_rise)} times, not 5")

    def one_edge(wave, after, direction, what):
        edges, _ = crossings(t, wave, half, direction)
        edges = edges[(edges > after) & (edges < after + 3.8e-9)]
        if len(edges) != 1:
            raise MeasError(f"{path}: {what} has {len(edges)} {direction} edges in the read at "
                            f"{after * 1e9:.2f} ns, not 1")
        return edges[0]

    # step response of the read of 0
    t0 = se_rise[1]
    start = value_at(t, difference, t0)
    end = value_at(t, difference, t0 + 3.8e-9)
    swing = abs(end - start)
    if swing < 1e-3:
        raise MeasError(f"{path}: SO - SOB moved {swing * 1e3:.2f} mV in the read at {t0 * 1e9:.2f} ns")
    window = (t >= t0) & (t <= t0 + 3.8e-9)
    hits, _ = crossings(t[window], difference[window], start + 0.632 * (end - start))
    if len(hits) == 0:
        raise MeasError(f"{path}: SO - SOB never reaches 63% in the read at {t0 * 1e9:.2f} ns")
    tau = hits[0] - t0

    # the restore's decision in the read of 0, and B staying low in the read of 1
    t0 = se_rise[1]
    t_b = one_edge(b, t0, "rise", "B")
    t_q_fall = one_edge(q, t0, "fall", "Q")
    window = (t >= se_rise[2]) & (t <= se_rise[2] + 3.8e-9)
    if np.any(b[window] >= half):
        raise MeasError(f"{path}: B rises past mid-supply in the read of 1 at {se_rise[2] * 1e9:.2f} ns")
    one_edge(q, se_rise[2], "rise", "Q")

    figures = {
        "r_t": swing / i_step,
        "tau": tau * 1e9,
        "w_need": need_integral(t, difference, t0, t_b),
        "t_out_fall": (t_q_fall - t_b) * 1e9,
        "t_lat_q_fall": (one_edge(q, lat_rise[3], "fall", "Q") - lat_rise[3]) * 1e9,
        "t_lat_q_rise": (one_edge(q, lat_rise[4], "rise", "Q") - lat_rise[4]) * 1e9,
    }
    figures["t_out_rise"] = figures["t_lat_q_rise"]
    if figures["t_out_fall"] <= 0:
        raise MeasError(f"{path}: Q falls before B rises in the read at {t0 * 1e9:.2f} ns")
    return figures


def offset_sigma(runner, header_text, i_cell, vdd, samples):
    """Sigma of the input-referred offset over the cell current, from fixed-seed mismatch samples."""
    offsets = []
    for seed in range(1, samples + 1):
        runner.run(DECKS["offset_sigma"], f"offset_{seed:02d}", header=mismatch_header(header_text, seed))
        table = read(runner.folder / "offset.txt", min_rows=2)
        current, q = table.data[:, 0], table.col("q")
        hits, _ = crossings(current, q, vdd / 2)
        if len(hits) != 1:
            raise MeasError(f"offset sample {seed}: q crosses vdd/2 {len(hits)} times over the sweep")
        offsets.append(hits[0])
    return float(np.std(offsets, ddof=1)) / i_cell, [x / i_cell for x in offsets]


# ---------------------------------------------------------------- the model in Icarus
def write_params(path, figures, n_sigma, source):
    values = dict(figures, n_sigma=n_sigma)
    lines = [f"# Altsen model parameters: {source}"]
    lines += [f"{name} {values[name]:.6g}  # {DECKS[name]}" for name in PARAMETERS[:-1]]
    lines.append(f"n_sigma {n_sigma:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params, run):
    binary = folder / "altsen_model.vvp"
    if not binary.exists():
        compile_step = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                                      + [str(ROOT / s) for s in MODEL_SOURCES],
                                      capture_output=True, text=True)
        if compile_step.returncode != 0:
            raise MeasError("iverilog failed:\n" + compile_step.stdout + compile_step.stderr)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+run={run}"],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log:
        raise MeasError(f"the model's {run} run failed:\n{log}")
    return log


def equation_access(p):
    """Read access by the model's equation, the worse of Q rising and falling."""
    signal = p["i_cell"] * (1 - p["n_sigma"] * p["offset_sigma"])
    if signal <= 0:
        return math.inf
    sense = sense_time(p, signal)
    decision = max(p["t_clk_wl"], p["t_clk_se"]) + sense
    return max(max(decision + p[f"t_out_{d}"], p["t_clk_lat"] + p[f"t_lat_q_{d}"]) for d in ("rise", "fall"))


# ---------------------------------------------------------------- the command
def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description="Altsen model bench")
    parser.add_argument("--samples", type=int, default=OFFSET_SAMPLES, help="offset mismatch samples")
    parser.add_argument("--no-transistors", action="store_true",
                        help="skip the whole-macro access deck even at tt")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk = Path(os.environ["PDK_ROOT"])
    except (KeyError, OSError, ValueError) as error:
        raise MeasError(f"run it from signoff: {error}")
    stdcells = pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    runner = Runner(folder, header, netlist, stdcells)
    say(f"corner {corner}, {vdd} V: block benches, then the model")

    figures = {}
    log = runner.run(DECKS["t_clk_wl"], "chain")
    for name in PARAMETERS[:6]:
        figures[name] = printed(log, name, "chain")

    log = runner.run(DECKS["i_cell"], "cell")
    figures["i_cell"] = printed(log, "i_cell", "cell")
    if not figures["i_cell"] > 0:
        raise MeasError(f"cell: read current {figures['i_cell']:.4g} A is not positive")

    runner.run(DECKS["r_t"], "sense", params={"i_step": figures["i_cell"]})
    figures.update(sense_figures(folder / "sense.txt", vdd, figures["i_cell"]))

    figures["offset_sigma"], _ = offset_sigma(runner, header, figures["i_cell"], vdd, args.samples)

    for name in PARAMETERS[:-1]:
        say(f"  {name} = {figures[name]:.5g} ({Path(DECKS[name]).name})")
    write_params(folder / "nominal.params", figures, 0.0, f"corner {corner}, no offset")
    write_params(folder / "patterns.params", figures, PATTERN_SIGMAS,
                 f"corner {corner}, offset of {PATTERN_SIGMAS:g} sigma against every read")

    say("model: inverse checkerboard and March C- with the offset against every read")
    log = run_model(folder, folder / "patterns.params", "patterns")
    errors = printed(log, "pattern_errors", "the model's pattern run")
    reads = printed(log, "reads", "the model's pattern run")
    say(f"model: {reads:.0f} reads, {errors:.0f} wrong bits")

    log = run_model(folder, folder / "nominal.params", "access")
    model_access = printed(log, "access_ns", "the model's access run")
    if printed(log, "read_errors", "the model's access run") != 0:
        raise MeasError("the model reads the access words wrong with no offset")
    say(f"model: access {model_access:.4f} ns (equation {equation_access(dict(figures, n_sigma=0)):.4f} ns)")

    print(f"pattern_errors = {errors:.0f}")
    print(f"model_access_ns = {model_access:.4f}")
    log = run_model(folder, folder / "patterns.params", "access")
    print(f"model_access_offset_ns = {printed(log, 'access_ns', 'the model access run'):.4f}")
    for name in PARAMETERS[:-1]:
        print(f"{name} = {figures[name]:.6g}")

    if corner == "tt" and not args.no_transistors:
        say("transistors: the access bench's first eight cycles, once")
        runner.run("model/decks/access.sp", "access")
        measured = subprocess.run([sys.executable, "-m", "meas.access", str(folder / "access.txt"),
                                   "--vdd", str(vdd), "--reads", str(ROOT / "model/decks/access.reads")],
                                  cwd=ROOT, capture_output=True, text=True)
        (folder / "access_meas.log").write_text(measured.stdout + measured.stderr)
        if measured.returncode != 0:
            raise MeasError("meas.access failed on the transistor run (see access_meas.log)")
        transistor_access = printed(measured.stdout, "access_ns", "meas.access")
        if printed(measured.stdout, "read_errors", "meas.access") != 0:
            raise MeasError("the transistor access run reads wrong bits")
        error_pct = 100 * abs(model_access - transistor_access) / transistor_access
        say(f"transistors: access {transistor_access:.4f} ns; the model is off by {error_pct:.2f}%")
        print(f"transistor_access_ns = {transistor_access:.4f}")
        print(f"access_error_pct = {error_pct:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasError as error:
        print(f"{PROG}: error: {error}", file=sys.stderr)
        sys.exit(1)
