"""Altsen controller bench in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
DESIGN = "altsen_ctrl"
SDC = ROOT / "flow" / "orfs" / "constraint.sdc"
COUNTS = ("reads", "writes", "read_failures", "protocol_failures", "failures", "reset_unknowns")
TIMES = ("clk_to_wl_ns", "clk_to_se_ns", "clk_to_lat_ns", "fall_to_lat_ns", "fall_to_wl_ns",
         "fall_to_pchb_ns")
CONDITIONS = ("VOLTAGE", "PROCESS", "TEMPERATURE")
SDF_MESSAGE = re.compile(r"SDF (ERROR|WARNING)")
RTL_NAME = re.compile(r"(g_[a-z]+\[[0-9]+\]\.)?u_[A-Za-z0-9_]+")


class BenchError(Exception):
    pass


def say(text):
    print("ctrl_sim: " + text, flush=True)


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    cells = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    paths = {
        "lib": cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        "models": cells / "verilog" / "sg13g2_stdcell.v",
        "udp": cells / "verilog" / "sg13g2_udp.v",
    }
    for path in paths.values():
        if not path.is_file():
            raise BenchError(f"kit file not found: {path}")
    return paths


# ---------------------------------------------------------------- kit cell models

def used_cells(*texts):
    """Names of the kit cells that the sources instantiate."""
    names = set()
    for text in texts:
        names.update(re.findall(r"\b(sg13g2_\w+)\s+(?:\\\S+|\w+)\s*\(", text))
    return names


def kit_modules(library, names):
    """The kit's own text of each named cell model, `celldefine block and all, in library order."""
    blocks = re.findall(r"`timescale[^\n]*\n`celldefine\n.*?`endcelldefine", library, re.S)
    found = {}
    for block in blocks:
        m = re.search(r"^module\s+(\w+)", block, re.M)
        if m and m.group(1) in names:
            found[m.group(1)] = block
    missing = sorted(set(names) - set(found))
    if missing:
        raise BenchError("cells not in the kit's Verilog models: " + ", ".join(missing))
    return "\n\n".join(found.values()) + "\n"


# ---------------------------------------------------------------- SDF

def sdf_tokens(text):
    i, n = 0, len(text)
    while i < n:
        ch = text[i]
        if ch.isspace():
            i += 1
        elif ch in "()":
            yield ch
            i += 1
        elif ch == '"':
            j = text.find('"', i + 1)
            if j < 0:
                raise BenchError("SDF: unterminated string")
            yield text[i:j + 1]
            i = j + 1
        else:
            j = i
            while j < n and not text[j].isspace() and text[j] not in '()"':
                j += 2 if text[j] == "\\" else 1
            yield text[i:min(j, n)]
            i = j


def parse_sdf(text):
    """The SDF as nested lists, the first item of each list being its keyword."""
    stack = [[]]
    for token in sdf_tokens(text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise BenchError("SDF: unbalanced ')'")
            item = stack.pop()
            stack[-1].append(item)
        elif len(stack) == 1:
            raise BenchError(f"SDF: text outside the parentheses: {token}")
        else:
            stack[-1].append(token)
    if len(stack) != 1:
        raise BenchError("SDF: unbalanced '('")
    top = stack[0]
    if len(top) != 1 or not top[0] or top[0][0] != "DELAYFILE":
        raise BenchError("SDF: the file is not one DELAYFILE")
    return top[0]


def to_text(item):
    if isinstance(item, str):
        return item
    return "(" + " ".join(to_text(part) for part in item) + ")"


def sdf_cells(tree):
    """(timescale, [(cell type, instance, [DELAY entries])]) of an SDF written for one design."""
    timescale = None
    cells = []
    for item in tree[1:]:
        if isinstance(item, str):
            raise BenchError(f"SDF: unexpected text {item}")
        if item and item[0] == "TIMESCALE":
            timescale = " ".join(item[1:])
        if not item or item[0] != "CELL":
            continue
        entries = {}
        for entry in item[1:]:
            if isinstance(entry, str) or not entry:
                raise BenchError(f"SDF: unexpected text in a cell: {to_text(entry)}")
            entries.setdefault(entry[0], []).append(entry)
        unknown = set(entries) - {"CELLTYPE", "INSTANCE", "DELAY", "TIMINGCHECK"}
        if unknown:
            raise BenchError("SDF: cell entries not handled: " + ", ".join(sorted(unknown)))
        if len(entries.get("CELLTYPE", [])) != 1 or len(entries.get("INSTANCE", [])) != 1:
            raise BenchError(f"SDF: a cell needs one CELLTYPE and one INSTANCE: {to_text(item)}")
        celltype = entries["CELLTYPE"][0][1].strip('"') if len(entries["CELLTYPE"][0]) == 2 else ""
        instance = entries["INSTANCE"][0][1:]
        delays = entries.get("DELAY", [])
        if celltype == DESIGN and not instance:
            for delay in delays:
                for block in delay[1:]:
                    for path in block[1:]:
                        if isinstance(path, str) or path[0] != "INTERCONNECT" or len(path) < 4:
                            raise BenchError(f"SDF: design-level delay not handled: {to_text(path)}")
            continue
        if not celltype.startswith("sg13g2_") or len(instance) != 1:
            raise BenchError(f"SDF: not a kit cell with one instance name: {to_text(item)}")
        cells.append((celltype, instance[0].replace("\\", ""), delays))
    if timescale is None:
        raise BenchError("SDF: no TIMESCALE")
    if not cells:
        raise BenchError("SDF: no cells")
    return timescale, cells


def cell_sdf(celltype, delays, timescale):
    """One cell's delays, for an annotation whose scope is the cell itself."""
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{DESIGN}")', " (DIVIDER .)",
             f" (TIMESCALE {timescale})", " (CELL", f'  (CELLTYPE "{celltype}")', "  (INSTANCE)"]
    lines += ["  " + to_text(delay) for delay in delays]
    lines += [" )", ")"]
    return "\n".join(lines) + "\n"


def rtl_instances(text):
    """Kit cell type of each instance name that the RTL gives, inside generate blocks or not."""
    found = {}
    for celltype, name in re.findall(r"\b(sg13g2_\w+)\s+(\w+)\s*\(", text):
        if found.setdefault(name, celltype) != celltype:
            raise BenchError(f"RTL: instance name {name} is used for two cell types")
    return found


def annotations(cells, timescale, folder, rtl):
    """Write one SDF a cell of the RTL into folder/sdf and return the $sdf_annotate lines.

    Cells that synthesis or the flow added (Yosys's _N_, the resizer's buffers) are not in the
    RTL, whose decoders stay behavioural there.
    """
    sdf_folder = folder / "sdf"
    sdf_folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for number, (celltype, instance, delays) in enumerate(cells):
        if not RTL_NAME.fullmatch(instance):
            continue
        own = rtl.get(instance.rsplit(".", 1)[-1])
        if own != celltype:
            raise BenchError(f"{instance} is {celltype} in the netlist and {own} in the RTL")
        path = sdf_folder / f"cell_{number:03d}.sdf"
        path.write_text(cell_sdf(celltype, delays, timescale))
        lines.append(f'    $sdf_annotate("{path}", dut.{instance});')
    return lines


# ---------------------------------------------------------------- flat names for the gate run

def plain_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def plain_netlist(text):
    """The netlist with every escaped identifier made plain, and the names so changed.

    Icarus reads an SDF instance such as g_wl\\[8\\]\\.u_d as a path through a scope g_wl[8],
    which the flat netlist lacks, so both the netlist and its SDF get the plain names.
    """
    escaped = set(re.findall(r"\\(\S+)\s", text))
    taken = set(re.findall(r"\b[A-Za-z_][A-Za-z0-9_$]*\b", re.sub(r"\\\S+\s", " ", text)))
    names = {}
    for name in sorted(escaped):
        plain = plain_name(name)
        if plain in taken:
            raise BenchError(f"netlist: plain name {plain} of \\{name} is taken")
        taken.add(plain)
        names[name] = plain
    return re.sub(r"\\(\S+)(\s)", lambda m: names[m.group(1)] + m.group(2), text), names


def split_pin(port):
    """(instance, pin) of an SDF port path; the instance is empty for a port of the design."""
    parts = re.split(r"(?<!\\)\.", port)
    if len(parts) == 1:
        return "", port
    return ".".join(parts[:-1]).replace("\\", ""), parts[-1]


def plain_sdf(tree, names):
    """The whole SDF with the netlist's plain names and without timing checks, as text.

    Timing checks are dropped because Icarus does not run them and warns about each one. The
    operating conditions go too, since OpenSTA leaves their typical value empty and Icarus takes
    that for a missing delay.
    """
    def rename(instance):
        instance = instance.replace("\\", "")
        if instance in names:
            return names[instance]
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", instance):
            raise BenchError(f"SDF: instance {instance} is not in the netlist")
        return instance

    def port(text):
        instance, pin = split_pin(text)
        return f"{rename(instance)}.{pin}" if instance else pin

    out = [tree[0]]
    for item in tree[1:]:
        if isinstance(item, str) or item[0] in CONDITIONS:
            continue
        if item[0] != "CELL":
            out.append(item)
            continue
        cell = []
        for entry in item:
            if isinstance(entry, str):
                cell.append(entry)
            elif entry[0] == "TIMINGCHECK":
                continue
            elif entry[0] == "INSTANCE":
                cell.append(["INSTANCE"] + [rename(name) for name in entry[1:]])
            elif entry[0] == "DELAY":
                delay = [entry[0]]
                for block in entry[1:]:
                    paths = [block[0]]
                    for path in block[1:]:
                        if path[0] == "INTERCONNECT":
                            path = [path[0], port(path[1]), port(path[2])] + path[3:]
                        paths.append(path)
                    delay.append(paths)
                cell.append(delay)
            else:
                cell.append(entry)
        out.append(cell)
    return to_text(out) + "\n"


# ---------------------------------------------------------------- results

def read_results(text):
    """The counts and chain times that the testbench prints at its end."""
    counts, times = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("count", "time"):
            continue
        table, names = (counts, COUNTS) if words[0] == "count" else (times, TIMES)
        if len(words) != 3 or words[1] not in names:
            raise BenchError(f"garbled result line: {line!r}")
        if words[1] in table:
            raise BenchError(f"{words[1]} printed twice")
        try:
            value = int(words[2]) if words[0] == "count" else float(words[2])
        except ValueError:
            raise BenchError(f"garbled result line: {line!r}") from None
        if value < 0 or value != value:
            raise BenchError(f"negative or undefined result: {line!r}")
        table[words[1]] = value
    missing = [n for n in COUNTS if n not in counts] + [n for n in TIMES if n not in times]
    if missing:
        raise BenchError("missing from the testbench's output: " + ", ".join(missing))
    if counts["failures"] != counts["read_failures"] + counts["protocol_failures"]:
        raise BenchError("failures is not the sum of read and protocol failures")
    if counts["reads"] == 0 or counts["writes"] == 0:
        raise BenchError("the testbench read or wrote nothing")
    return counts, times


# ---------------------------------------------------------------- runs

def run_tool(command, log, cwd=None):
    """Run a tool, echo its output, keep it in log; a non-zero exit stops the bench."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        lines = []
        for line in process.stdout:
            out.write(line)
            lines.append(line)
            if not line.startswith(("count ", "time ")):
                print("  " + line.rstrip(), flush=True)
        code = process.wait()
    if code != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {code} (log {log})")
    return "".join(lines)


def write_sdf(paths, netlist, spef, work):
    sdf = work / "ctrl_typ.sdf"
    env = dict(os.environ, LIB=str(paths["lib"]), NETLIST=str(netlist), SPEF=str(spef), SDC=str(SDC),
               SDF=str(sdf))
    say(f"OpenSTA: delays of {netlist.name} with {spef.name} and the flow's constraints on the "
        "typical Liberty")
    with open(work / "sta.log", "w") as out:
        code = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "sdf.tcl")],
                              stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    log = (work / "sta.log").read_text()
    if code != 0 or re.search(r"^(Error|Warning)", log, re.M) or not sdf.is_file():
        raise BenchError(f"OpenSTA failed (log {work / 'sta.log'}):\n{log[-2000:]}")
    return sdf


def simulate(name, design_file, annotate, delays, paths, cell_models, params, work):
    """Compile and run one testbench, return its counts.

    annotate holds the testbench's $sdf_annotate lines, delays the SDF triple that Icarus takes.
    """
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "annotate.vh").write_text("\n".join(annotate) + "\n")
    say(f"{name}: compiling with the {delays} delays")

    binary = folder / "ctrl_tb.vvp"
    sources = [ROOT / "model" / "altsen_params.sv", ROOT / "model" / "altsen_core_model.sv",
               HERE / "ctrl_tb.sv", design_file, cell_models, paths["udp"]]
    run_tool(["iverilog", "-g2012", "-gspecify", "-ginterconnect", f"-T{delays}", "-I", str(folder),
              "-o", str(binary)] + [str(s) for s in sources], folder / "compile.log")

    say(f"{name}: running")
    log = run_tool(["vvp", "-n", str(binary), "-sdf-warn", f"+params={params}"],
                   folder / "run.log", cwd=folder)
    bad = [line for line in log.splitlines() if SDF_MESSAGE.search(line)]
    if bad:
        raise BenchError(f"{name}: annotation failed: {bad[0]}")
    counts, times = read_results(log)
    if times["clk_to_wl_ns"] <= 0.0:
        raise BenchError(f"{name}: WL rose with CLK, so the delays were not annotated")
    say(f"{name}: chain from CLK rise (ns): WL {times['clk_to_wl_ns']:.3f}, "
        f"SE {times['clk_to_se_ns']:.3f}, LAT {times['clk_to_lat_ns']:.3f}; from CLK fall: "
        f"LAT {times['fall_to_lat_ns']:.3f}, WL {times['fall_to_wl_ns']:.3f}, "
        f"PCHB {times['fall_to_pchb_ns']:.3f}")
    say(f"{name}: {counts['reads']} reads, {counts['writes']} writes; failures "
        f"{counts['failures']} (wrong read bits {counts['read_failures']}, protocol errors "
        f"{counts['protocol_failures']}); reset unknowns {counts['reset_unknowns']}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, type=Path)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "ctrl")
    parser.add_argument("--params", type=Path, default=ROOT / "model" / "typical.params")
    args = parser.parse_args(argv)

    try:
        paths = kit_paths()
        rtl = ROOT / "rtl" / "altsen_ctrl.sv"
        build = args.build.resolve()
        netlist = build / "altsen_ctrl_routed.v"
        spef = build / "altsen_ctrl.spef"
        flow_sdf = {corner: build / f"altsen_ctrl_{corner}.sdf" for corner in ("slow", "fast")}
        for path in (rtl, netlist, spef, *flow_sdf.values(), args.params):
            if not path.is_file():
                raise BenchError(f"not found: {path} (make ctrl builds the netlist and its SDF)")
        work = args.work.resolve()
        work.mkdir(parents=True, exist_ok=True)

        # take the kit cell models whole for the cells in use
        rtl_text, netlist_text = rtl.read_text(), netlist.read_text()
        names = used_cells(rtl_text, netlist_text)
        cell_models = work / "kit_cells.v"
        cell_models.write_text(kit_modules(paths["models"].read_text(), names))
        say(f"{len(names)} kit cell models from {paths['models'].name}")

        # make the routed netlist's names plain
        plain_text, plain_names = plain_netlist(netlist_text)
        plain = work / "altsen_ctrl_plain.v"
        plain.write_text(plain_text)
        say(f"{netlist.name}: {len(plain_names)} escaped names made plain")

        # time the routed netlist and its wires on the typical Liberty
        typical = write_sdf(paths, netlist, spef, work)
        typical_tree = parse_sdf(typical.read_text())
        timescale, cells = sdf_cells(typical_tree)

        # RTL with the cell delays of its own kit cells
        rtl_lines = annotations(cells, timescale, work / "rtl", rtl_instances(rtl_text))
        runs = [("rtl", rtl, rtl_lines, "typ")]

        # routed netlist, typical and at the flow's two corners, whose SDF has no typical value
        for corner, sdf, delays in (("typical", typical, "typ"), ("slow", flow_sdf["slow"], "max"),
                                    ("fast", flow_sdf["fast"], "min")):
            tree = parse_sdf(sdf.read_text())
            sdf_cells(tree)
            whole = work / f"gates_{corner}.sdf"
            whole.write_text(plain_sdf(tree, plain_names))
            runs.append((f"gates_{corner}", plain, [f'    $sdf_annotate("{whole}", dut);'], delays))

        total = {"failures": 0, "reset_unknowns": 0}
        for name, design_file, lines, delays in runs:
            counts = simulate(name, design_file, lines, delays, paths, cell_models,
                              args.params.resolve(), work)
            for key in total:
                total[key] += counts[key]
    except (BenchError, OSError) as error:
        say(f"error: {error}")
        return 1

    print(f"failures = {total['failures']}", flush=True)
    print(f"reset_unknowns = {total['reset_unknowns']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
