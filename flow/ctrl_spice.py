#!/usr/bin/env python3
"""Controller gate netlist as one SPICE subcircuit"""

import argparse
import os
import re
import sys
from collections import Counter, OrderedDict

POWER = ("VDD", "VSS")

# The port order that every deck uses for altsen_ctrl
PORT_ORDER = {
    "altsen_ctrl": (
        ["CLK"] + [f"A{i}" for i in range(6)] + [f"D{i}" for i in range(4)] + ["WE"]
        + [f"WL{i}" for i in range(16)] + [f"CS{i}" for i in range(4)]
        + [f"CSB{i}" for i in range(4)] + ["PCHB", "CLMPB", "SE", "LAT"]
        + [f"WD{i}" for i in range(4)] + [f"WDB{i}" for i in range(4)]
    ),
}


class NetlistError(Exception):
    """Anything the generator refuses to translate."""


# ---------------------------------------------------------------- kit library
def read_cell_library(path):
    """Return {cell: (ports, transistor_count)} from the .subckt blocks of a SPICE library."""
    cells = {}
    current = None
    try:
        text = open(path).read()
    except OSError as e:
        raise NetlistError(f"can't read the cell library {path}: {e}")
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            current = words[1]
            cells[current] = [words[2:], 0]
        elif key == ".ends":
            current = None
        elif current and key.startswith("x") and any(w.startswith("sg13_lv_") for w in words):
            m = [w for w in words if w.lower().startswith("m=")]
            cells[current][1] += int(float(m[0][2:])) if m else 1
        elif key.startswith("+"):
            raise NetlistError(f"{path}: continuation lines are not handled")
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return {k: (tuple(v[0]), v[1]) for k, v in cells.items()}


# ---------------------------------------------------------------- Verilog reader
TOKEN = re.compile(r"""
    (?P<ws>\s+)
  | (?P<esc>\\\S+)
  | (?P<const>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)
  | (?P<num>\d+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{};:,.=])
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    if "/*" in text or "*/" in text:
        raise NetlistError("unterminated comment")
    toks, pos = [], 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            snippet = text[pos:pos + 30].split("\n")[0]
            raise NetlistError(f"can't parse near '{snippet}'")
        pos = m.end()
        kind = m.lastgroup
        if kind == "ws":
            continue
        val = m.group()
        if kind == "esc":
            kind, val = "id", val[1:]
        toks.append((kind, val))
    return toks


class Parser:
    def __init__(self, toks):
        self.t = toks
        self.i = 0

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else (None, None)

    def next(self):
        if self.i >= len(self.t):
            raise NetlistError("unexpected end of file")
        tok = self.t[self.i]
        self.i += 1
        return tok

    def expect(self, val):
        tok = self.next()
        if tok[1] != val:
            raise NetlistError(f"expected '{val}', found '{tok[1]}'")
        return tok

    def items(self, item):
        """Read `( item , item ... )`, possibly empty; returns the items."""
        self.expect("(")
        found = []
        if self.peek()[1] != ")":
            while True:
                found.append(item())
                if self.peek()[1] != ",":
                    break
                self.next()
        self.expect(")")
        return found

    def ident(self):
        kind, val = self.next()
        if kind != "id":
            raise NetlistError(f"expected a name, found '{val}'")
        return val

    def number(self):
        kind, val = self.next()
        if kind != "num":
            raise NetlistError(f"expected a number, found '{val}'")
        return int(val)

    def range_(self):
        """[msb:lsb] or nothing; returns (msb, lsb) or None."""
        if self.peek()[1] != "[":
            return None
        self.expect("[")
        msb = self.number()
        self.expect(":")
        lsb = self.number()
        self.expect("]")
        return msb, lsb

    def expr(self):
        """A net reference: name, name[i], name[m:l]; or a constant. Returns a tagged tuple."""
        kind, val = self.peek()
        if kind == "const":
            self.next()
            return ("const", val)
        if val == "{":
            raise NetlistError("concatenation is not supported (single-bit cell pins only)")
        name = self.ident()
        if self.peek()[1] == "[":
            self.expect("[")
            a = self.number()
            if self.peek()[1] == ":":
                self.expect(":")
                b = self.number()
                self.expect("]")
                return ("slice", name, a, b)
            self.expect("]")
            return ("bit", name, a)
        return ("name", name)


KEYWORDS_DECL = ("input", "output", "inout", "wire")


def parse_netlist(text):
    """Parse one flat module. Returns (name, header_ports, decls, instances, assigns)."""
    p = Parser(tokenize(text))
    if p.peek()[1] != "module":
        raise NetlistError("no 'module' at the start of the netlist")
    p.next()
    name = p.ident()
    header = p.items(p.ident)
    p.expect(";")
    decls = OrderedDict()   # name -> {"dir": input/output/None, "range": (msb, lsb) or None}
    instances = []          # (cell, inst, [(pin, expr)])
    assigns = []            # (lhs_expr, rhs_expr)
    while True:
        kind, val = p.peek()
        if val is None:
            raise NetlistError("missing 'endmodule'")
        if val == "endmodule":
            p.next()
            break
        if val in KEYWORDS_DECL:
            p.next()
            if val == "inout":
                raise NetlistError("inout ports are not supported")
            rng = p.range_()
            names = [p.ident()]
            while p.peek()[1] == ",":
                p.next()
                names.append(p.ident())
            p.expect(";")
            for n in names:
                d = decls.setdefault(n, {"dir": None, "range": rng})
                if d["range"] != rng:
                    raise NetlistError(f"'{n}' declared with two widths")
                if val in ("input", "output"):
                    if d["dir"] not in (None, val):
                        raise NetlistError(f"'{n}' declared as input and output")
                    d["dir"] = val
            continue
        if val == "assign":
            p.next()
            lhs = p.expr()
            p.expect("=")
            rhs = p.expr()
            p.expect(";")
            assigns.append((lhs, rhs))
            continue
        if kind == "id":
            cell = p.ident()
            inst = p.ident()
            def connection():
                if p.peek()[1] != ".":
                    raise NetlistError(f"{inst}: only named connections (.PIN(net)) are handled")
                p.next()
                pin = p.ident()
                p.expect("(")
                e = None if p.peek()[1] == ")" else p.expr()
                p.expect(")")
                return (pin, e)

            conns = p.items(connection)
            p.expect(";")
            instances.append((cell, inst, conns))
            continue
        raise NetlistError(f"unexpected '{val}' in the module body")
    if p.peek()[1] is not None:
        raise NetlistError(f"text after endmodule: '{p.peek()[1]}' (one module a file)")
    for h in header:
        if h not in decls or decls[h]["dir"] is None:
            raise NetlistError(f"port '{h}' has no input/output declaration")
    for n, d in decls.items():
        if d["dir"] is not None and n not in header:
            raise NetlistError(f"'{n}' declared {d['dir']} but not in the port list")
    return name, header, decls, instances, assigns


# ---------------------------------------------------------------- SPEF reader
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def spef_name(raw, decls):
    """A SPEF net name as a netlist bit key (name, index or None)."""
    bus = re.fullmatch(r"((?:[^\\\[]|\\.)+)\[(\d+)\]", raw)
    if bus:
        name = re.sub(r"\\(.)", r"\1", bus.group(1))
        if name in decls and decls[name]["range"] is not None:
            return (name, int(bus.group(2)))
    name = re.sub(r"\\(.)", r"\1", raw)
    if name in decls and decls[name]["range"] is None:
        return (name, None)
    raise NetlistError(f"SPEF net '{raw}' is not a net of the netlist")


def read_spef(text):
    """Return [(net name as written, total capacitance in farads)] from a SPEF file."""
    names = {}
    unit = None
    nets = []
    in_map = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]
        if key == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"SPEF line {number}: unknown capacitance unit")
            unit = float(words[1]) * SPEF_UNITS[words[2].upper()]
        elif key == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", key):
            if len(words) != 2:
                raise NetlistError(f"SPEF line {number}: unreadable name map entry")
            names[key] = words[1]
        elif key == "*D_NET":
            in_map = False
            if len(words) != 3:
                raise NetlistError(f"SPEF line {number}: unreadable *D_NET line")
            if unit is None:
                raise NetlistError(f"SPEF line {number}: *D_NET before *C_UNIT")
            if words[1] in names:
                net = names[words[1]]
            elif words[1].startswith("*"):
                raise NetlistError(f"SPEF line {number}: {words[1]} is not in the name map")
            else:
                net = words[1]
            try:
                cap = float(words[2]) * unit
            except ValueError:
                raise NetlistError(f"SPEF line {number}: unreadable capacitance '{words[2]}'")
            if not cap >= 0:
                raise NetlistError(f"SPEF line {number}: capacitance {words[2]}")
            nets.append((net, cap))
        elif key.startswith("*") and not key[1:].isdigit():
            in_map = False
    if not nets:
        raise NetlistError("the SPEF file has no *D_NET")
    seen = [n for n, _ in nets]
    if len(set(seen)) != len(seen):
        raise NetlistError("a net appears twice in the SPEF file")
    return nets


# ---------------------------------------------------------------- netlist to SPICE
def bits_of(name, rng):
    if rng is None:
        return [(name, None)]
    msb, lsb = rng
    step = 1 if msb >= lsb else -1
    return [(name, i) for i in range(lsb, msb + step, step)]


def resolve(expr, decls, where):
    """Expression -> list of bit keys (name, index or None), lowest bit first."""
    if expr is None:
        raise NetlistError(f"{where}: unconnected")
    tag = expr[0]
    if tag == "const":
        raise NetlistError(f"{where}: constant {expr[1]} (map constants to tie cells)")
    name = expr[1]
    if name not in decls:
        raise NetlistError(f"{where}: undeclared net '{name}'")
    rng = decls[name]["range"]
    if tag == "name":
        return bits_of(name, rng)
    lo, hi = (min(rng), max(rng)) if rng else (None, None)
    idx = [expr[2]] if tag == "bit" else list(range(min(expr[2], expr[3]), max(expr[2], expr[3]) + 1))
    if rng is None or any(i < lo or i > hi for i in idx):
        raise NetlistError(f"{where}: index out of range on '{name}'")
    return [(name, i) for i in idx]


def spice_name(key):
    name, idx = key
    return name if idx is None else f"{name}{idx}"


def sanitize(s):
    return re.sub(r"[^A-Za-z0-9_]", "_", s)


def convert(text, library, port_order=None, spef_nets=None):
    """Return (module_name, spice_ports, lines, stats) for a parsed netlist text."""
    name, header, decls, instances, assigns = parse_netlist(text)

    port_bits = []
    for h in header:
        port_bits += bits_of(h, decls[h]["range"])
    port_names = [spice_name(b) for b in port_bits]
    if len(set(port_names)) != len(port_names):
        raise NetlistError("two port bits map to the same SPICE name")
    for pw in POWER:
        if pw in port_names or pw in decls:
            raise NetlistError(f"the netlist uses the supply name {pw} itself")
    order = port_order or PORT_ORDER.get(name) or port_names
    if sorted(order) != sorted(port_names) or len(set(order)) != len(order):
        missing = sorted(set(port_names) - set(order))
        extra = sorted(set(order) - set(port_names))
        raise NetlistError(f"ports differ from the expected list: missing {missing}, extra {extra}")

    # Union-find over bits, for assigns.
    parent = {}

    def find(k):
        parent.setdefault(k, k)
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    port_set = set(port_bits)
    for lhs, rhs in assigns:
        lb = resolve(lhs, decls, "assign (left)")
        rb = resolve(rhs, decls, "assign (right)")
        if len(lb) != len(rb):
            raise NetlistError("assign between nets of different widths")
        for a, b in zip(lb, rb):
            ra, rb_ = find(a), find(b)
            if ra == rb_:
                continue
            if ra in port_set and rb_ in port_set:
                raise NetlistError(
                    f"assign joins ports {spice_name(ra)} and {spice_name(rb_)}: "
                    "a SPICE node has one name (insert a buffer in the flow)")
            # keep a port as the class root
            if rb_ in port_set:
                parent[ra] = rb_
            else:
                parent[rb_] = ra

    # SPICE node names: ports by their own name; other nets sanitised, made unique (ngspice does
    # not tell case apart).
    node = {}
    used = {n.lower() for n in port_names} | {n.lower() for n in POWER}
    if len(used) != len(port_names) + len(POWER):
        raise NetlistError("two ports differ only in case")
    for b in port_bits:
        node[b] = spice_name(b)

    def node_of(bit):
        root = find(bit)
        if root not in node:
            base = sanitize(spice_name(root)) or "n"
            cand, k = base, 1
            while cand.lower() in used:
                cand, k = f"{base}_{k}", k + 1
            used.add(cand.lower())
            node[root] = cand
        return node[root]

    lines, counts, transistors = [], Counter(), 0
    pins_on = Counter()
    inst_names = set()
    left_out = Counter()
    for cell, inst, conns in instances:
        # Leave out a physical-only cell (no pin connected) that has no subcircuit
        if cell not in library and all(e is None for _, e in conns):
            left_out[cell] += 1
            continue
        if cell not in library:
            raise NetlistError(f"{inst}: cell '{cell}' is not in the kit's SPICE library")
        ports, ntr = library[cell]
        signal_ports = [q for q in ports if q not in POWER]
        given = OrderedDict()
        for pin, e in conns:
            if pin in given:
                raise NetlistError(f"{inst}: pin {pin} connected twice")
            given[pin] = e
        unknown = [q for q in given if q not in signal_ports]
        if unknown:
            raise NetlistError(f"{inst} ({cell}): unknown or supply pin(s) {unknown}")
        nodes = []
        for q in ports:
            if q in POWER:
                nodes.append(q)
                continue
            if q not in given or given[q] is None:
                raise NetlistError(f"{inst} ({cell}): port {q} is unconnected")
            bits = resolve(given[q], decls, f"{inst}.{q}")
            if len(bits) != 1:
                raise NetlistError(f"{inst}.{q}: a {len(bits)}-bit net on a 1-bit pin")
            n = node_of(bits[0])
            pins_on[n] += 1
            nodes.append(n)
        iname = "X" + sanitize(inst)
        base, k = iname, 1
        while iname.upper() in inst_names:
            iname, k = f"{base}_{k}", k + 1
        inst_names.add(iname.upper())
        lines.append(f"{iname} {' '.join(nodes)} {cell}")
        counts[cell] += 1
        transistors += ntr

    for b in port_bits:
        n = node_of(b)
        if pins_on[n] == 0:
            raise NetlistError(f"port {n} is connected to no cell")
    ports_nodes = set(port_names)
    for n, c in pins_on.items():
        if c == 1 and n not in ports_nodes:
            raise NetlistError(f"net {n} has a single connection (floating input or unused output)")

    # Put each net's wire capacitance from the SPEF file on its node, coupling included
    wire_cap = Counter()
    if spef_nets is not None:
        for net, cap in spef_nets:
            n = node_of(spef_name(net, decls))
            if n not in pins_on:
                raise NetlistError(f"SPEF net '{net}' is on no cell pin")
            wire_cap[n] += cap
        bare = sorted(n for n in pins_on if n not in wire_cap)
        if bare:
            raise NetlistError(f"nets without wire capacitance in the SPEF file: {bare}")
        for n in sorted(wire_cap, key=str.lower):
            cname = "XCW_" + n
            if cname.upper() in inst_names:
                raise NetlistError(f"capacitor name {cname} is taken by a cell")
            inst_names.add(cname.upper())
            lines.append(f"{cname} {n} VSS cparasitic c={wire_cap[n] * 1e15:.4f}f")

    stats = {"instances": sum(counts.values()), "transistors": transistors, "counts": counts,
             "left_out": left_out, "wire_cap": sum(wire_cap.values()), "wires": len(wire_cap)}
    return name, list(order), lines, stats


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", help="flat structural netlist (Yosys or OpenROAD write_verilog)")
    ap.add_argument("-o", "--output", required=True, help="SPICE file to write")
    default_lib = os.path.join(os.environ.get("PDK_ROOT", ""),
                               "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    ap.add_argument("--cells", default=default_lib, help="the kit's standard-cell SPICE library")
    ap.add_argument("--ports", help="port order of the subcircuit, space-separated (VDD VSS added)")
    ap.add_argument("--spef", help="parasitics of the routed netlist: each net's total capacitance "
                    "becomes one capacitor to VSS")
    args = ap.parse_args(argv)

    try:
        library = read_cell_library(args.cells)
        try:
            text = open(args.netlist).read()
        except OSError as e:
            raise NetlistError(f"can't read {args.netlist}: {e}")
        generator = re.search(r"Generated by (Yosys[^*\n]*?)\s*\*/", text)
        order = args.ports.split() if args.ports else None
        spef_nets = None
        if args.spef:
            try:
                spef_nets = read_spef(open(args.spef).read())
            except OSError as e:
                raise NetlistError(f"can't read {args.spef}: {e}")
        name, ports, lines, stats = convert(text, library, order, spef_nets)
    except NetlistError as e:
        print(f"ctrl_spice.py: error: {e}", file=sys.stderr)
        return 1

    def shown(path):
        root = os.environ.get("PDK_ROOT")
        path = os.path.normpath(path)
        if root and path.startswith(os.path.normpath(root) + os.sep):
            return "$PDK_ROOT" + path[len(os.path.normpath(root)):]
        return path

    head = [
        f"* {name}: GENERATED FILE, do not edit.",
        f"* Written by flow/ctrl_spice.py from the gate netlist {shown(args.netlist)}"
        + (f" ({generator.group(1)})." if generator else "."),
        f"* Cell port order from the .subckt lines of {shown(args.cells)} (output first).",
        f"* {stats['instances']} cells, {stats['transistors']} transistors (kit subcircuit bodies): "
        + ", ".join(f"{c} {n}" for c, n in sorted(stats["counts"].items())) + ".",
    ]
    if stats["left_out"]:
        head.append("* Left out, physical-only cells without a subcircuit: "
                    + ", ".join(f"{c} {n}" for c, n in sorted(stats["left_out"].items())) + ".")
    if args.spef:
        head += [
            f"* Wire capacitance from {shown(args.spef)}: each net's total (to ground and,",
            "* grounded here, to its neighbours) as one kit cparasitic at the net's node, "
            f"{stats['wires']} nets,",
            f"* {stats['wire_cap'] * 1e15:.1f} fF in all. Wire resistance is left out.",
        ]
    head += [
        "",
        f".subckt {name} {' '.join(ports)} {' '.join(POWER)}",
    ]
    body = head + lines + [f".ends {name}", ""]
    out_dir = os.path.dirname(args.output)
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
    with open(args.output, "w") as f:
        f.write("\n".join(body))
    left_out = ", ".join(f"{c} {n}" for c, n in sorted(stats["left_out"].items())) or "none"
    print(f"ctrl_spice.py: physical-only cells left out: {left_out}")
    if args.spef:
        print(f"ctrl_spice.py: wire capacitance on {stats['wires']} nets, "
              f"{stats['wire_cap'] * 1e15:.1f} fF in all")
    print(f"ctrl_spice.py: {args.output}: {stats['instances']} cells, "
          f"{stats['transistors']} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
