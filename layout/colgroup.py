# Altsen column group layout
import math
import os

import klayout.db as db

OUT = os.environ.get("COLGROUP_GDS", "build/layout/colgroup.gds")

# Device tables, one line a device as in spice/: name, kind, drain, gate, source, bulk, w, l, ng
PRECHARGE = [
    ("MPB",  "pmos", "BL",  "PCHB",  "VDD", "VDD", 1.0, 0.13, 1),
    ("MPBB", "pmos", "BLB", "PCHB",  "VDD", "VDD", 1.0, 0.13, 1),
    ("MEQ",  "pmos", "BL",  "PCHB",  "BLB", "VDD", 0.5, 0.13, 1),
    ("MCL",  "pmos", "BL",  "CLMPB", "VDD", "VDD", 3.0, 0.13, 2),
    ("MCLB", "pmos", "BLB", "CLMPB", "VDD", "VDD", 3.0, 0.13, 2),
]
COLMUX4 = [
    (f"{kind}{side}{k}", "pmos" if kind == "P" else "nmos", f"{side and 'BLB' or 'BL'}{k}",
     f"CSB{k}" if kind == "P" else f"CS{k}", "DLB" if side else "DL", "VDD" if kind == "P" else "VSS",
     32.0 if kind == "P" else 2.0, 0.13, 8 if kind == "P" else 2)
    for k in range(4) for kind in ("P", "N") for side in ("", "B")
]
CSA = [
    ("M1",  "pmos", "SO",  "SOB", "DL",  "VDD", 43.0, 0.3, 8),
    ("M2",  "pmos", "SOB", "SO",  "DLB", "VDD", 43.0, 0.3, 8),
    ("M5",  "pmos", "SO",  "SO",  "DL",  "VDD", 3.0, 0.3, 1),
    ("M6",  "pmos", "SOB", "SOB", "DLB", "VDD", 3.0, 0.3, 1),
    ("M3",  "pmos", "X",   "X",   "SO",  "SO",  46.0, 0.3, 8),
    ("M4",  "pmos", "X",   "X",   "SOB", "SOB", 46.0, 0.3, 8),
    ("MOFF", "nmos", "X",  "PCHB", "XE", "VSS", 12.0, 0.13, 4),
    ("MEN", "nmos", "XE",  "SE",  "VSS", "VSS", 8.0, 0.13, 4),
    ("MEQ", "pmos", "SO",  "SE",  "SOB", "VDD", 6.0, 0.13, 2),
]
RESTORE = [
    ("SIP",  "pmos", "SEB",  "SE",   "VDD", "VDD", 2.0, 0.13, 1),
    ("SIN",  "nmos", "SEB",  "SE",   "VSS", "VSS", 1.0, 0.13, 1),
    ("R1",   "nmos", "A1",   "SO",   "T1",  "VSS", 64.0, 0.5, 8),
    ("R2",   "nmos", "A2",   "SOB",  "T1",  "VSS", 64.0, 0.5, 8),
    ("RT1",  "nmos", "T1",   "SE",   "T0",  "VSS", 5.0, 0.5, 1),
    ("RT0",  "nmos", "T0",   "SE",   "VSS", "VSS", 8.0, 0.13, 2),
    ("P1",   "pmos", "A1",   "A1",   "VDD", "VDD", 8.0, 0.4, 1),
    ("P2",   "pmos", "A2",   "A2",   "VDD", "VDD", 8.0, 0.4, 1),
    ("P3",   "pmos", "A1",   "A2",   "VDD", "VDD", 5.6, 0.4, 1),
    ("P4",   "pmos", "A2",   "A1",   "VDD", "VDD", 5.6, 0.4, 1),
    ("AEQ",  "pmos", "A1",   "SE",   "A2",  "VDD", 0.5, 0.13, 1),
    ("R3",   "pmos", "M",    "A1",   "T2",  "VDD", 4.0, 0.4, 1),
    ("R4",   "pmos", "B",    "A2",   "T2",  "VDD", 4.0, 0.4, 1),
    ("RT2",  "pmos", "T2",   "SEB",  "VDD", "VDD", 4.0, 0.13, 1),
    ("N5",   "nmos", "M",    "M",    "VSS", "VSS", 2.0, 0.45, 1),
    ("N6",   "nmos", "B",    "M",    "VSS", "VSS", 2.0, 0.45, 1),
    ("N7",   "nmos", "B",    "SEB",  "VSS", "VSS", 0.5, 0.13, 1),
    ("I1P",  "pmos", "B1",   "B",    "VDD", "VDD", 1.0, 0.13, 1),
    ("I1N",  "nmos", "B1",   "B",    "VSS", "VSS", 0.5, 0.13, 1),
    ("LP",   "pmos", "LATB", "LAT",  "VDD", "VDD", 0.6, 0.13, 1),
    ("LN",   "nmos", "LATB", "LAT",  "VSS", "VSS", 0.3, 0.13, 1),
    ("TN",   "nmos", "L",    "LAT",  "B1",  "VSS", 0.6, 0.13, 1),
    ("TP",   "pmos", "L",    "LATB", "B1",  "VDD", 1.0, 0.13, 1),
    ("ILP",  "pmos", "LB",   "L",    "VDD", "VDD", 1.0, 0.13, 1),
    ("ILN",  "nmos", "LB",   "L",    "VSS", "VSS", 0.5, 0.13, 1),
    ("KP1",  "pmos", "K1",   "LB",   "VDD", "VDD", 0.3, 0.13, 1),
    ("KP2",  "pmos", "L",    "LAT",  "K1",  "VDD", 0.3, 0.13, 1),
    ("KN2",  "nmos", "L",    "LATB", "K2",  "VSS", 0.15, 0.13, 1),
    ("KN1",  "nmos", "K2",   "LB",   "VSS", "VSS", 0.15, 0.13, 1),
    ("BP",   "pmos", "Q",    "LB",   "VDD", "VDD", 2.0, 0.13, 1),
    ("BN",   "nmos", "Q",    "LB",   "VSS", "VSS", 1.0, 0.13, 1),
]

# Instances of spice/colgroup.sp: prefix, table, {child port: group net}
SUPPLY = {"VDD": "VDD", "VSS": "VSS"}
INSTANCES = [(f"XP{k}", PRECHARGE, {"BL": f"BL{k}", "BLB": f"BLB{k}", "PCHB": "PCHB", "CLMPB": "CLMPB"} | SUPPLY)
             for k in range(4)]
INSTANCES += [
    ("XM", COLMUX4, {f"{p}{k}": f"{p}{k}" for p in ("BL", "BLB", "CS", "CSB") for k in range(4)}
     | {"DL": "DL", "DLB": "DLB"} | SUPPLY),
    ("XS", CSA, {"DL": "DL", "DLB": "DLB", "SE": "SE", "PCHB": "PCHB", "SO": "SO", "SOB": "SOB"} | SUPPLY),
    ("XR", RESTORE, {"SO": "SO", "SOB": "SOB", "SE": "SE", "LAT": "LAT", "Q": "Q"} | SUPPLY),
]
PORTS = ("BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PCHB CLMPB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 "
         "SE LAT DL DLB Q VDD VSS").split() + ["SO", "SOB"]

# Matched devices split into units: name -> number of units (fingers shared out evenly)
SPLIT = {"XS.M1": 2, "XS.M2": 2, "XS.M3": 2, "XS.M4": 2, "XR.R1": 2, "XR.R2": 2}

# Sections left to right, each an upper (P) and a lower (N) row starting at one x. The upper row is
# mirrored, so both rows face the channel with their gates. "D:name" is a dummy like that unit,
# tied to its rail. The true side (BL, DL) of the precharge and mux is in the upper row and the
# complement in the lower, so DL and DLB run as source bars from the mux into the quad. The quad,
# its diodes and the restore's input pair are each in common centroid across the two rows, and
# M5 and M6 face each other across the channel.
SECTIONS = [
    ("precharge", [f"XP{k}.MPB" for k in range(4)] + ["XP0.MEQ", "XP1.MEQ"] + [f"XP{k}.MCL" for k in range(4)],
     [f"XP{k}.MPBB" for k in range(4)] + ["XP2.MEQ", "XP3.MEQ"] + [f"XP{k}.MCLB" for k in range(4)]),
    ("mux", [f"XM.P{k}" for k in range(4)] + [f"XM.N{k}" for k in range(4)],
     [f"XM.PB{k}" for k in range(4)] + [f"XM.NB{k}" for k in range(4)]),
    ("quad", ["D:XS.M1.0", "XS.M1.0", "XS.M2.0", "XS.M5", "D:XS.M2.0"],
     ["D:XS.M2.1", "XS.M2.1", "XS.M1.1", "XS.M6", "D:XS.M1.1"]),
    ("diodes", ["XS.M3.0", "XS.M4.0", "XS.MEQ"], ["XS.M4.1", "XS.M3.1", "XS.MOFF", "XS.MEN"]),
    ("pair", ["D:XR.R1.0", "XR.R1.0", "XR.R2.0", "D:XR.R2.0"], ["D:XR.R2.1", "XR.R2.1", "XR.R1.1", "D:XR.R1.1"]),
    ("loads", [f"XR.{name}" for name in ("P1", "P4", "AEQ", "P3", "P2", "R3", "R4", "RT2", "SIP")],
     [f"XR.{name}" for name in ("RT1", "RT0", "N5", "N6", "N7", "SIN")]),
    ("latch", [f"XR.{name}" for name in ("I1P", "LP", "TP", "KP2", "KP1", "ILP", "BP")],
     [f"XR.{name}" for name in ("I1N", "LN", "TN", "KN2", "KN1", "ILN", "BN")]),
]

# Nets whose wiring sets the read access, with their weight in the channel's track choice
CRITICAL = {"SO": 3, "SOB": 3, "DL": 2, "DLB": 2, "XS.X": 2, "XR.A1": 2, "XR.A2": 2, "XR.T1": 2}

# Layers
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "Metal2.pin": (10, 2),
          "Metal2.text": (10, 25), "Metal4.pin": (50, 2), "Metal4.text": (50, 25)}

TRACK_PITCH = 1.4
TRACK_TOP = 0.0
PAD = (0.3, 0.5)
GAP = 0.7
WELL_GAP = 1.9
NWELL_TO_N = 0.7
TAP_EVERY = 10.0
RAIL = 0.6
SUPPLIES = ("VDD", "VSS")


layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("colgroup")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
target = [top]


def box(name, x1, y1, x2, y2):
    target[0].shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def snap(value):
    return round(value / 0.01) * 0.01


def pad(name, x, y, up):
    width, height = PAD
    if up is None:
        box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    elif up:
        box(name, x - width / 2, y - 0.145, x + width / 2, y - 0.145 + height)
    else:
        box(name, x - width / 2, y + 0.145 - height, x + width / 2, y + 0.145)


def shapes_of(cell, name):
    found = []
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        if iterator.shape().is_box() or iterator.shape().is_polygon():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


# Units: the flattened devices, split where SPLIT says
units = {}
for prefix, table, ports in INSTANCES:
    for name, kind, drain, gate, source, bulk, width, length, fingers in table:
        nets = [ports.get(net, f"{prefix}.{net}") for net in (drain, gate, source, bulk)]
        full = f"{prefix}.{name}"
        parts = SPLIT.get(full, 1)
        for part in range(parts):
            key = full if parts == 1 else f"{full}.{part}"
            units[key] = dict(kind=kind, nets=nets, w=width / parts, l=length, ng=fingers // parts)

placed = [key for _, upper, lower in SECTIONS for key in upper + lower if not key.startswith("D:")]
assert sorted(placed) == sorted(units), set(units) ^ set(placed)


def unit_of(key):
    if key.startswith("D:"):
        model = dict(units[key[2:]])
        rail = "VDD" if model["kind"] == "pmos" else "VSS"
        model.update(nets=[rail] * 4, ng=1, w=model["w"] / model["ng"])
        return model
    return units[key]


def well_of(key):
    model = unit_of(key)
    return model["nets"][3] if model["kind"] == "pmos" else None


# Draw one device with its active's top edge at y = 0 and its gate bar above. Every landing point
# sits at that edge: a pad on each strip of a single finger, or a Metal2 bar across the fingers at
# one of two levels, upper for the drain and lower for the source. Supply strips are left to run
# out to the rails, and a diode's drain joins its gate in Metal2.
def device(key, x0, flip=False):
    model = unit_of(key)
    params = {"w": f"{model['w']:.4g}u", "l": f"{model['l']:.4g}u", "ng": str(model["ng"])}
    cell = layout.create_cell(model["kind"], "SG13_dev", params)
    active = db.DBox()
    for one in shapes_of(cell, "Activ"):
        active += one
    x0, y0 = snap(x0 - active.left), -active.top
    target[0].insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
    active = active.moved(x0, y0)

    strips = {}
    for one in shapes_of(cell, "Metal1"):
        centre = round(one.center().x, 3)
        strips[centre] = strips.get(centre, db.DBox()) + one
    strips = [strips[x].moved(x0, y0) for x in sorted(strips)]
    gates = sorted({(round(one.left, 3), round(one.right, 3), round(one.top, 3)) for one in shapes_of(cell, "GatPoly")})
    gates = [(left + x0, right + x0, topy + y0) for left, right, topy in gates]
    drain, gate, source, bulk = model["nets"]
    points, groups, ties, bars = [], [], [], {}
    m1_top, m2_top = max(s.top for s in strips), active.top

    # Source and drain: pads on a single finger, bars on several
    if model["ng"] == 1:
        y = snap(max(active.center().y, active.top - 0.25))
        pads = {}
        for side, strip, net in zip(("left", "right"), strips, (drain, source) if flip else (source, drain)):
            x = strip.center().x
            if net in SUPPLIES:
                ties.append((net, x))
                continue
            box("Metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
            square("Via1", x, y, 0.19)
            pad("Metal2", x, y, None)
            pads[side] = dict(net=net, y=y, point=len(points))
            groups.append([len(points)])
            points.append((net, x, y))
            m1_top, m2_top = max(m1_top, y + 0.225), max(m2_top, y + 0.25)
        gate_x = strips[1].center().x + 0.51
    else:
        pads = {}
        assert active.height() >= 0.9, key
        for level, parity, net, y in (("upper", 1, drain, active.top - 0.2), ("lower", 0, source, active.top - 0.67)):
            chosen = strips[parity::2]
            if net in SUPPLIES:
                ties += [(net, strip.center().x) for strip in chosen]
                continue
            for strip in chosen:
                x = strip.center().x
                box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                square("Via1", x, y, 0.19)
            left, right = chosen[0].center().x - 0.145, chosen[-1].center().x + 0.145
            grow = max(0.0, 0.6 - (right - left)) / 2
            box("Metal2", left - grow, y - 0.13, right + grow, y + 0.13)
            groups.append(list(range(len(points), len(points) + len(chosen))))
            bars[level] = dict(net=net, left=left - grow, right=right + grow, y=y, point=len(points))
            points += [(net, strip.center().x, y) for strip in chosen]
            if net == bulk:
                ties += [(f"well:{net}", strip.center().x) for strip in chosen]
        m2_top = active.top - 0.07
        gate_x = strips[2].center().x

    # Gate: a poly bar over the fingers' ends, one contact, then Metal1 and Metal2 pads
    gate_y = max(active.top + 0.22, m1_top + 0.325, m2_top + 0.355)
    bar_bottom = max(min(g[2] for g in gates) - 0.1, active.top + 0.08)
    for left, right, topy in gates:
        box("GatPoly", left, topy - 0.05, right, bar_bottom + 0.05)
    left = min(gates[0][0], gate_x - 0.15)
    right = max(gates[-1][1], gate_x + 0.15)
    box("GatPoly", left, bar_bottom, right, gate_y + 0.15)
    square("Cont", gate_x, gate_y, 0.16)
    box("Metal1", gate_x - 0.16, gate_y - 0.145, gate_x + 0.16, gate_y + 0.145)
    gate_point = None
    if gate in SUPPLIES:
        # tie a dummy's gate to its drain strip
        x = strips[1].center().x
        box("Metal1", x - 0.08, active.top - 0.05, x + 0.08, gate_y + 0.145)
        box("Metal1", x - 0.08, gate_y - 0.145, gate_x, gate_y + 0.145)
    else:
        square("Via1", gate_x, gate_y, 0.19)
        pad("Metal2", gate_x, gate_y, True)
        gate_point = len(points)
        groups.append([gate_point])
        points.append((gate, gate_x, gate_y))

    # Join a diode's drain to its gate
    if gate == drain and gate_point is not None:
        drained = next(group for group in groups if points[group[0]][0] == drain and gate_point not in group)
        x, y = points[drained[0]][1:]
        if model["ng"] == 1:
            box("Metal2", x - 0.15, y - 0.25, gate_x + 0.15, gate_y + 0.355)
        else:
            assert bars["upper"]["left"] < gate_x < bars["upper"]["right"], key
            box("Metal2", gate_x - 0.15, y, gate_x + 0.15, gate_y)
        groups.remove(drained)
        groups[groups.index([gate_point])] = drained + [gate_point]
    extent = db.DBox(active.left, active.bottom, max(active.right, gate_x + 0.16), gate_y + 0.355)
    return dict(key=key, points=points, groups=groups, ties=ties, extent=extent, bars=bars, pads=pads,
                gate=gate_point, gate_y=gate_y, blocks=model["ng"] == 1 and len(points) > (gate_point is not None))


# One side of the channel, drawn section by section into cells of their own. A section's devices
# are placed left to right; a change of well costs the n-well spacing. Neighbours join in Metal2
# where they share a net: gate to gate, bar to bar at one level (the lower level also across a
# section boundary), and a drain bar to the next device's gate.
class Row:
    def __init__(self, name):
        self.name = name
        self.cell = layout.create_cell(f"colgroup_{name.lower()}row")
        self.sections, self.devices = [], []
        self.right, self.well = None, ""
        self.points, self.parent, self.jogs = [], [], []
        self.open = {"upper": None, "lower": None}

    def start_for(self, key):
        if self.right is None:
            return 0.0
        well = well_of(key)
        if well == self.well:
            return self.right + GAP
        if well and self.well:
            return self.right + 0.31 + WELL_GAP + 0.31
        return self.right + 0.31 + NWELL_TO_N

    def open_section(self, name):
        self.sections.append(layout.create_cell(f"colgroup_{self.name.lower()}_{name}"))
        self.open["upper"] = None

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def add(self, key, x):
        target[0] = self.sections[-1]
        section = len(self.sections) - 1
        previous = self.devices[-1] if self.devices else None
        near = previous is not None and previous["section"] == section

        # turn a single finger round where that lets its pad join the previous device's
        model = unit_of(key)
        drain, gate, source = model["nets"][:3]
        right = previous["pads"].get("right") if near else None
        flip = bool(model["ng"] == 1 and gate != drain and right and right["net"] == drain and right["net"] != source)
        placed = device(key, x, flip)
        base = len(self.points)
        self.points += [(net, x, y, section) for net, x, y in placed["points"]]
        self.parent += list(range(base, len(self.points)))
        for group in placed["groups"]:
            for index in group[1:]:
                self.union(base + group[0], base + index)
        placed.update(section=section, well=well_of(key), base=base)

        # pad to pad
        left = placed["pads"].get("left")
        if right and left and right["net"] == left["net"] and abs(right["y"] - left["y"]) <= 0.24:
            first, second = base - len(previous["points"]) + right["point"], base + left["point"]
            box("Metal2", self.points[first][1], max(right["y"], left["y"]) - 0.25,
                self.points[second][1], min(right["y"], left["y"]) + 0.25)
            self.union(first, second)

        # gate to gate
        joined_gates = False
        if near and previous["gate"] is not None and placed["gate"] is not None:
            first, second = base - len(previous["points"]) + previous["gate"], base + placed["gate"]
            if self.points[first][0] == self.points[second][0]:
                top_y = max(previous["gate_y"], placed["gate_y"])
                box("Metal2", self.points[first][1] - 0.15, top_y - 0.145, self.points[second][1] + 0.15, top_y + 0.355)
                self.union(first, second)
                joined_gates = True

        # bar to bar at one level
        for level, bar in placed["bars"].items():
            chain = self.open[level]
            if chain and chain["net"] == bar["net"]:
                if chain["section"] == section:
                    box("Metal2", chain["right"] - 0.1, bar["y"] - 0.13, bar["left"] + 0.1, bar["y"] + 0.13)
                else:
                    self.jogs.append(dict(left=chain["right"], right=bar["left"], y=bar["y"],
                                          sections=(chain["section"], section)))
                self.union(chain["point"], base + bar["point"])

        # drain bar to the next device's gate, up through the gap between them
        upper = previous["bars"].get("upper") if near else None
        if upper and placed["gate"] is not None and not joined_gates \
                and upper["net"] == self.points[base + placed["gate"]][0] \
                and upper["net"] != (placed["bars"].get("upper") or {}).get("net"):
            gate_x, gate_y = self.points[base + placed["gate"]][1:3]
            x = snap((previous["extent"].right + placed["extent"].left) / 2)
            assert x - previous["extent"].right >= 0.34 and placed["extent"].left - x >= 0.34, key
            box("Metal2", upper["right"] - 0.1, upper["y"] - 0.13, x + 0.13, upper["y"] + 0.13)
            box("Metal2", x - 0.13, upper["y"] - 0.13, x + 0.13, gate_y + 0.355)
            box("Metal2", x - 0.13, gate_y - 0.145, gate_x + 0.15, gate_y + 0.355)
            self.union(base - len(previous["points"]) + upper["point"], base + placed["gate"])

        # chains left open for the next device
        for level in ("upper", "lower"):
            if level in placed["bars"]:
                bar = placed["bars"][level]
                self.open[level] = dict(net=bar["net"], right=bar["right"], y=bar["y"], section=section,
                                        point=base + bar["point"])
            elif placed["blocks"]:
                self.open[level] = None
        self.devices.append(placed)
        self.right, self.well = placed["extent"].right, placed["well"]
        return placed["extent"].right

    # Connected groups of landing points: {root: [(net, x, y, section)]}
    def groups(self):
        found = {}
        for index, point in enumerate(self.points):
            found.setdefault(self.find(index), []).append(point)
        return list(found.values())


rows = {"P": Row("P"), "N": Row("N")}
bounds = []
for name, upper, lower in SECTIONS:
    for row in rows.values():
        row.open_section(name)
    start = max(row.start_for(keys[0]) for row, keys in zip(rows.values(), (upper, lower)))
    for row, keys in zip(rows.values(), (upper, lower)):
        x = start
        for index, key in enumerate(keys):
            if index:
                x = row.start_for(key)
            row.add(key, x)
    end = max(row.right for row in rows.values())
    bounds.append((start, end))
    print(f"colgroup: section {name} from {start:.1f} to {end:.1f} um", flush=True)
print(f"colgroup: {len(units)} devices in {len(SECTIONS)} sections", flush=True)

# One landing for each connected group: single points first, then each group at the point nearest
# the rest of its net that keeps its stub clear of the others in the row
groups = [(row_name, group) for row_name, row in rows.items() for group in row.groups()]
centre = {}
for _, group in groups:
    for net, x, *_ in group:
        centre.setdefault(net, []).append(x)
centre = {net: sum(xs) / len(xs) for net, xs in centre.items()}
chosen = {name: [] for name in rows}
landings = {}
for row_name, group in sorted(groups, key=lambda item: len(item[1])):
    net = group[0][0]
    others = [x for name, other in groups if other is not group for n, x, *_ in other if n == net]
    goal = sum(others) / len(others) if others else centre[net]
    free = [point for point in group if all(abs(point[1] - x) >= 0.5 for x in chosen[row_name])]
    assert free, group

    # stubs side by side couple strongly, so a landing keeps clear of its neighbours' where it can
    def crowding(point):
        return abs(point[1] - goal) + 4 * sum(max(0.0, 1.5 - abs(point[1] - x)) for x in chosen[row_name])

    _, x, y, section = min(free, key=crowding)
    chosen[row_name].append(x)
    landings.setdefault(net, []).append((row_name, x, y, section))
spans = {}
for net, ends in landings.items():
    left = min(one[1] for one in ends)
    spans[net] = (left, max(left + 0.5, max(one[1] for one in ends)))
routed = [net for net in landings if len(landings[net]) > 1 or net in PORTS]
assert not set(SUPPLIES) & set(routed)


def sections_of(net):
    left, right = spans[net]
    return [index for index, (start, end) in enumerate(bounds) if left < end + GAP and right > start - GAP]


# Channel: one track a net, the first over the upper row's landings. Each section's channel is as
# deep as the tracks that its own nets use, and the lower row steps up to it. Tracks are packed
# left edge first, then each net in turn moves to the free track that most shortens the stubs of
# all nets, critical ones weighted up.
p_reach = max(placed["extent"].top for placed in rows["P"].devices)
n_reach = [max((placed["extent"].top for placed in rows["N"].devices if placed["section"] == index), default=0.0)
           for index in range(len(bounds))]
covers = {net: sections_of(net) for net in routed}


def depths_of(tracks):
    depth = [0] * len(bounds)
    for net, track in tracks.items():
        for index in covers[net]:
            depth[index] = max(depth[index], track + 1)
    return depth


def lower_tops(depth):
    return [min(TRACK_TOP - TRACK_PITCH * (count - 1) - 0.36, -p_reach - 0.3) for count in depth]


def stubs(net, track, tops):
    ty = TRACK_TOP - TRACK_PITCH * track
    total = 0.0
    for row, x, y, section in landings[net]:
        total += abs(-y - ty) if row == "P" else ty - (tops[section] - n_reach[section] + y)
    return total


def total_cost(tracks):
    tops = lower_tops(depths_of(tracks))
    return sum(CRITICAL.get(net, 0.3) * stubs(net, track, tops) for net, track in tracks.items())


def free(tracks, net, track):
    left, right = spans[net]
    return all(other == net or tracks[other] != track or spans[other][1] + 0.6 < left or right + 0.6 < spans[other][0]
               for other in tracks)


tracks = {}
for net in sorted(routed, key=lambda n: spans[n][0]):
    tracks[net] = next(track for track in range(len(routed)) if free(tracks, net, track))
cost = total_cost(tracks)
for sweep in range(20):
    moved = 0
    for net in sorted(routed, key=lambda n: (-CRITICAL.get(n, 0), spans[n][0])):
        best = (cost, tracks[net])
        for track in range(max(tracks.values()) + 2):
            if track != tracks[net] and free(tracks, net, track):
                trial = dict(tracks, **{net: track})
                best = min(best, (total_cost(trial), track))
        if best[1] != tracks[net]:
            tracks[net], cost, moved = best[1], best[0], moved + 1
    if not moved:
        break
depths = depths_of(tracks)
print(f"colgroup: channel depth by section " + ", ".join(f"{name} {depth}" for (name, *_), depth in zip(SECTIONS, depths))
      + f" after {sweep + 1} sweeps", flush=True)

# Vertical plan: the upper row's gates face down onto the channel, the lower row's step up to it
track_y = {net: TRACK_TOP - TRACK_PITCH * track for net, track in tracks.items()}
n_offset = [snap(top_y - reach) for top_y, reach in zip(lower_tops(depths), n_reach)]
n_base = min(n_offset)
offsets = {"P": [0.0] * len(bounds), "N": [value - n_base for value in n_offset]}


# Rails and wells of one row, in its own frame: devices hang down from their section's offset, and
# below the lowest one run the VDD rail over the n-well ties, then the VSS rail over the substrate
# ties. Supply strips run straight down to their rail.
def finish(row, shift):
    target[0] = row.cell
    for index, section in enumerate(row.sections):
        row.cell.insert(db.DCellInstArray(section.cell_index(), db.DTrans(0, shift[index])))
    bottom = min(placed["extent"].bottom + shift[placed["section"]] for placed in row.devices)
    y_vdd, y_vss = bottom - 1.1, bottom - 2.59
    well_bottom = bottom - 1.9
    left = bounds[0][0] - 3.0
    right = max(end for _, end in bounds) + 3.0

    # Wells by run of devices on one bulk net within a section
    wells = []
    for placed in row.devices:
        if placed["well"] is None:
            continue
        extent = placed["extent"]
        last = wells[-1] if wells else None
        if last and last["net"] == placed["well"] and last["section"] == placed["section"]:
            last["right"] = extent.right + 0.31
            last["devices"].append(placed)
        else:
            wells.append(dict(net=placed["well"], section=placed["section"], left=extent.left - 0.31,
                              right=extent.right + 0.31, top=shift[placed["section"]] + 0.31, devices=[placed]))
    for first, second in zip(wells, wells[1:]):
        if first["net"] == second["net"] and second["left"] - first["right"] < 0.62:
            first["right"] = second["left"]

    # Bars joined across a section boundary, with a jog in the gap where the sections' offsets differ
    for jog in row.jogs:
        first, second = (snap(jog["y"] + shift[index]) for index in jog["sections"])
        x = snap((jog["left"] + jog["right"]) / 2)
        box("Metal2", jog["left"] - 0.1, first - 0.13, x + 0.13, first + 0.13)
        box("Metal2", x - 0.13, min(first, second) - 0.13, x + 0.13, max(first, second) + 0.13)
        box("Metal2", x - 0.13, second - 0.13, jog["right"] + 0.1, second + 0.13)

    # Supply strips down to the rails
    extensions = []
    for placed in row.devices:
        lowest = placed["extent"].bottom + shift[placed["section"]]
        for net, x in placed["ties"]:
            if net == "VDD":
                box("Metal1", x - 0.08, y_vdd, x + 0.08, lowest + 0.1)
                box("Metal1", x - 0.105, y_vdd - 0.145, x + 0.105, y_vdd + 0.145)
                square("Via1", x, y_vdd, 0.19)
                extensions.append(x)
            elif net == "VSS":
                box("Metal1", x - 0.08, y_vss, x + 0.08, lowest + 0.1)

    # N-well ties: on the VDD rail, or under a diode whose well is its source
    for well in wells:
        if well["net"] == "VDD":
            span = well["right"] - well["left"]
            count = max(1, int(span // TAP_EVERY) + 1)
            wanted = [well["left"] + span * (k + 0.5) / count for k in range(count)]
            inside = sorted(e for e in extensions if well["left"] < e < well["right"])
            candidates = inside + [(a + b) / 2 for a, b in zip(inside, inside[1:])] + wanted
            candidates = [snap(e) for e in candidates if well["left"] + 0.8 <= e <= well["right"] - 0.8
                          and all(abs(other - e) < 0.5 or abs(other - e) > 0.71 for other in extensions)]
            assert candidates, well
            for x in sorted({min(candidates, key=lambda e: abs(e - x)) for x in wanted}):
                tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
                row.cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(snap(x - 0.5), snap(y_vdd - 0.5))))
                if all(abs(other - x) > 0.71 for other in extensions):
                    square("Via1", snap(x - 0.5) + 0.5, snap(y_vdd - 0.5) + 0.5, 0.19)
            box("NWell", well["left"], well_bottom, well["right"], well["top"])
        else:
            (placed,) = well["devices"]
            xs = [x for net, x in placed["ties"] if net == f"well:{well['net']}"]
            lowest = placed["extent"].bottom + shift[placed["section"]]
            tap_y = snap(lowest - 1.1)
            x = snap((xs[0] + xs[-1]) / 2)
            for one in xs:
                box("Metal1", one - 0.08, tap_y, one + 0.08, lowest + 0.1)
            box("Metal1", xs[0] - 0.08, tap_y - 0.15, xs[-1] + 0.08, tap_y + 0.15)
            tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
            row.cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(snap(x - 0.5), snap(tap_y - 0.5))))
            box("NWell", well["left"], min(tap_y - 0.8, well_bottom), well["right"], well["top"])

    # Substrate ties along the VSS rail, then both rails
    count = int((right - left - 2.0) // TAP_EVERY) + 1
    for k in range(count + 1):
        x = snap(left + 1.0 + (right - left - 2.0) * k / count)
        tap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
        row.cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(snap(x - 0.39), snap(y_vss - 0.39))))
        square("Via1", x, y_vss, 0.19)
    box("Metal1", left, y_vss - 0.3, right, y_vss + 0.3)
    box("Metal2", left, y_vss - RAIL / 2, right, y_vss + RAIL / 2)
    box("Metal2", left, y_vdd - RAIL / 2, right, y_vdd + RAIL / 2)
    print(f"colgroup: {row.name} row, {len(wells)} n-wells, {count + 1} substrate ties, "
          f"{len(extensions)} VDD strips", flush=True)
    return dict(vdd=y_vdd, vss=y_vss, left=left, right=right)


rails = {name: finish(row, offsets[name]) for name, row in rows.items()}
target[0] = top
top.insert(db.DCellInstArray(rows["P"].cell.cell_index(), db.DTrans(db.DTrans.M0, 0, 0)))
top.insert(db.DCellInstArray(rows["N"].cell.cell_index(), db.DTrans(0, n_base)))


# Global position of a landing
def place(row, x, y, section):
    return (x, -y) if row == "P" else (x, n_base + offsets["N"][section] + y)


# Stubs: Metal3 down from the upper row, Metal5 up from the lower row, a via onto the net's track
for net in routed:
    ty = track_y[net]
    for row, x, y, section in landings[net]:
        x, y = place(row, x, y, section)
        if row == "P":
            square("Via2", x, y, 0.19)
            low, high = min(y, ty) - 0.145, max(y, ty) + 0.145
            grow = math.ceil(max(0.0, 0.72 - (high - low)) / 0.01 - 1e-6) * 0.005
            box("Metal3", x - 0.1, low - grow, x + 0.1, high + grow)
            square("Via3", x, ty, 0.19)
        else:
            for via, metal in (("Via2", "Metal3"), ("Via3", "Metal4")):
                square(via, x, y, 0.19)
                pad(metal, x, y, True)
            square("Via4", x, y, 0.19)
            box("Metal5", x - 0.1, y - 0.145, x + 0.1, ty + 0.145)
            square("Via4", x, ty, 0.19)
    left, right = spans[net]
    box("Metal4", left - 0.15, ty - 0.15, right + 0.15, ty + 0.15)

# Supply straps at both ends join the two rows' rails
p_vdd, p_vss = -rails["P"]["vdd"], -rails["P"]["vss"]
n_vdd, n_vss = n_base + rails["N"]["vdd"], n_base + rails["N"]["vss"]
for x, upper, lower in ((rails["N"]["left"] + 1.0, p_vdd, n_vdd), (rails["N"]["right"] - 1.0, p_vdd, n_vdd),
                        (rails["N"]["left"] + 2.2, p_vss, n_vss), (rails["N"]["right"] - 2.2, p_vss, n_vss)):
    box("Metal3", x - 0.4, lower - RAIL / 2, x + 0.4, upper + RAIL / 2)
    for y in (upper, lower):
        for dx in (-0.21, 0.21):
            square("Via2", x + dx, y, 0.19)
print(f"colgroup: {len(routed)} nets on {max(depths)} tracks at most", flush=True)

# Port labels on the tracks, and the supplies on the lower row's rails
for net in PORTS:
    if net in SUPPLIES:
        y = n_vdd if net == "VDD" else n_vss
        x = rails["N"]["left"] + (3.4 if net == "VDD" else 4.4)
        box("Metal2.pin", x - 0.3, y - RAIL / 2, x + 0.3, y + RAIL / 2)
        top.shapes(layer["Metal2.text"]).insert(db.DText(net, db.DTrans(x, y)))
        continue
    left, right = spans[net]
    ty = track_y[net]
    box("Metal4.pin", left - 0.15, ty - 0.15, left + 0.5, ty + 0.15)
    top.shapes(layer["Metal4.text"]).insert(db.DText(net, db.DTrans(left + 0.1, ty)))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
bbox = top.dbbox()
print(f"colgroup: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.area():.0f} um2, written to {OUT}")
layout.write(OUT)
