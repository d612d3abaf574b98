# Altsen column group layout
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
    ("MEN", "nmos", "X",   "SE",  "VSS", "VSS", 10.0, 0.13, 4),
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
    ("XS", CSA, {"DL": "DL", "DLB": "DLB", "SE": "SE", "SO": "SO", "SOB": "SOB"} | SUPPLY),
    ("XR", RESTORE, {"SO": "SO", "SOB": "SOB", "SE": "SE", "LAT": "LAT", "Q": "Q"} | SUPPLY),
]
PORTS = ("BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PCHB CLMPB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 "
         "SE LAT DL DLB Q VDD VSS").split() + ["SO", "SOB"]

# Matched devices split into units: name -> number of units (fingers shared out evenly)
SPLIT = {"XS.M1": 2, "XS.M2": 2, "XS.M3": 2, "XS.M4": 2, "XR.R1": 4, "XR.R2": 4}

# Rows, left to right. "D:name" is a dummy like that unit, with every terminal on the well or
# substrate net. The quad sits in common centroid about the VDD well of M1/M2 (M3/M4 in wells of
# their own sources, mirrored pairs outside it); the restore's input pair is interdigitated ABBAABBA.
QUAD = ["XS.M3.0", "XS.M4.0", "D:XS.M1.0", "XS.M1.0", "XS.M2.0", "XS.M5", "XS.M6", "XS.M2.1",
        "XS.M1.1", "D:XS.M1.1", "XS.M4.1", "XS.M3.1"]
PAIR = ["D:XR.R1.0"] + [f"XR.R{side}.{unit}" for unit, side in
                        ((0, 1), (0, 2), (1, 2), (1, 1), (2, 1), (2, 2), (3, 2), (3, 1))] + ["D:XR.R2.3"]


# Layers
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "Metal4.pin": (50, 2),
          "Metal4.text": (50, 25)}

TRACK_PITCH = 1.0
PAD = (0.3, 0.5)
GAP = 0.7
WELL_GAP = 1.9
TAP_EVERY = 18.0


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
    for number in [LAYERS[name]]:
        index = layout.find_layer(*number)
        if index is None:
            continue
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

# Sections, each as (upper row, lower row), both rows starting a section at one x
PRE = [name for name, *_ in PRECHARGE]
SECTIONS = [
    ([f"XP{k}.{name}" for k in (0, 1) for name in PRE], [f"XP{k}.{name}" for k in (2, 3) for name in PRE]),
    ([f"XM.{kind}{k}" for k in (0, 1, 2) for kind in ("P", "PB")],
     ["XM.P3", "XM.PB3"] + [f"XM.{kind}{k}" for k in range(4) for kind in ("N", "NB")]),
    (QUAD + ["XS.MEQ"],
     ["XS.MEN", "XR.SIN", "XR.RT0", "XR.RT1"] + PAIR
     + [f"XR.{name}" for name in ("SIP", "P1", "P3", "AEQ", "P4", "P2", "R3", "R4", "RT2")]),
    ([f"XR.{name}" for name in ("I1P", "LP", "TP", "KP2", "KP1", "ILP", "BP")],
     [f"XR.{name}" for name in ("N5", "N6", "N7", "I1N", "LN", "TN", "KN2", "KN1", "ILN", "BN")]),
]
placed = [key for upper, lower in SECTIONS for key in upper + lower if not key.startswith("D:")]
assert sorted(placed) == sorted(units), set(units) ^ set(placed)


def unit_of(key):
    if key.startswith("D:"):
        model = dict(units[key[2:]])
        rail = "VDD" if model["kind"] == "pmos" else "VSS"
        model.update(nets=[rail] * 4, ng=1, w=model["w"] / model["ng"])
        return model
    return units[key]


# Draw one device from its PCell and return its landing points {net: [(x, y)]} and extent
def device(key, x0, align, row):
    model = unit_of(key)
    params = {"w": f"{model['w']:.4g}u", "l": f"{model['l']:.4g}u", "ng": str(model["ng"])}
    cell = layout.create_cell(model["kind"], "SG13_dev", params)
    active = db.DBox()
    for one in shapes_of(cell, "Activ"):
        active += one
    y0 = align if row == "P" else align - active.top
    x0 = snap(x0 - active.left)
    target[0].insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
    active = active.moved(x0, y0)

    strips = {}
    for one in shapes_of(cell, "Metal1"):
        centre = round(one.center().x, 3)
        strips[centre] = strips.get(centre, db.DBox()) + one
    strips = [strips[x].moved(x0, y0) for x in sorted(strips)]
    gates = sorted({(round(one.left, 3), round(one.right, 3), round(one.top, 3)) for one in shapes_of(cell, "GatPoly")})
    gates = [(left + x0, right + x0, topy + y0) for left, right, topy in gates]
    drain, gate, source, _ = model["nets"]
    land = []
    m1_top, m2_top = max(s.top for s in strips), active.top

    # Source and drain: a pad on each strip, or two Metal2 bars across the fingers
    if model["ng"] == 1:
        for strip, net in zip(strips, (source, drain)):
            x, y = strip.center().x, snap(active.center().y)
            box("Metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
            square("Via1", x, y, 0.19)
            pad("Metal2", x, y, None)
            land.append((net, x, y))
            m1_top, m2_top = max(m1_top, y + 0.225), max(m2_top, y + 0.25)
        gate_x = strips[1].center().x + 0.51
    else:
        for parity, net, y in ((0, source, active.bottom + 0.2), (1, drain, active.top - 0.2)):
            chosen = strips[parity::2]
            for strip in chosen:
                x = strip.center().x
                box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                square("Via1", x, y, 0.19)
            left, right = chosen[0].center().x - 0.145, chosen[-1].center().x + 0.145
            grow = max(0.0, 0.6 - (right - left)) / 2
            box("Metal2", left - grow, y - 0.13, right + grow, y + 0.13)
            land.append((net, chosen[0].center().x, y))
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
    square("Via1", gate_x, gate_y, 0.19)
    pad("Metal2", gate_x, gate_y, True)
    land.append((gate, gate_x, gate_y))
    extent = db.DBox(active.left, active.bottom, max(active.right, gate_x + 0.16), gate_y + 0.355)
    return land, extent


# Draw one tap (ntap1 or ptap1) and return its landing point
def tap(kind, x0, align, row):
    params = {"w": "1u", "l": "1u"} if kind == "ntap1" else {"w": "0.78u", "l": "0.78u"}
    cell = layout.create_cell(kind, "SG13_dev", params)
    size = 1.0 if kind == "ntap1" else 0.78
    x0 = snap(x0)
    y0 = align + 1.5 if row == "P" else align - 1.5 - size
    target[0].insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
    x, y = x0 + size / 2, y0 + size / 2
    square("Via1", x, y, 0.19)
    pad("Metal2", x, y, None)
    return (x, y), db.DBox(x0, y0, x0 + size, y0 + size)


# A row: devices left to right, each n-well with its own ties, substrate ties along the rest
class Row:
    def __init__(self, name):
        self.name, self.cell = name, layout.create_cell(f"colgroup_{name.lower()}row")
        self.landings, self.extents, self.wells = [], [], []
        self.x, self.well, self.start, self.last_tap = 0.0, "", 0.0, -1e9

    def close_well(self):
        if self.well:
            self.wells.append((self.well, self.start, self.x - GAP + 0.31))

    def add(self, key):
        target[0] = self.cell
        model = unit_of(key)
        well = model["nets"][3] if model["kind"] == "pmos" else None
        if well != self.well:
            if self.well != "":
                self.close_well()
                self.x += WELL_GAP - GAP + 0.31
            self.well, self.start, self.last_tap = well, self.x, -1e9
            self.x += 1.3 if well else 0.0
        if self.x - self.last_tap > TAP_EVERY:
            if self.last_tap > -1e9:
                self.x += 0.7
            point, extent = tap("ntap1" if well else "ptap1", self.x, 0.0, self.name)
            self.landings.append((well or "VSS", *point))
            self.extents.append(extent)
            self.last_tap = self.x
            self.x = extent.right + 1.0
        land, extent = device(key, self.x, 0.0, self.name)
        self.landings += land
        self.extents.append(extent)
        self.x = extent.right + GAP

    def finish(self):
        self.close_well()
        target[0] = self.cell
        bottom = min(e.bottom for e in self.extents) - 0.31
        upper = max(e.top for e in self.extents) + 0.31
        for net, left, right in self.wells:
            box("NWell", left, bottom, right, upper)


rows = {"P": Row("P"), "N": Row("N")}
for upper, lower in SECTIONS:
    start = max(row.x for row in rows.values())
    for row, keys in zip(rows.values(), (upper, lower)):
        row.x = start
        for key in keys:
            row.add(key)
    print(f"colgroup: section from {start:.1f} um, rows end at {rows['P'].x:.1f} and {rows['N'].x:.1f} um")
for row in rows.values():
    row.finish()
target[0] = top
p_align = 0.0
row_p, landings_p, width_p = rows["P"].cell, rows["P"].landings, rows["P"].x
row_n, landings_n, extents_n, width_n = rows["N"].cell, rows["N"].landings, rows["N"].extents, rows["N"].x

# Channel: one Metal4 track a net between the rows, packed where the nets' spans leave room
spans = {}
for net, x, y in landings_p + landings_n:
    left, right = spans.get(net, (x, x))
    spans[net] = (min(left, x), max(right, x))
tracks, ends = {}, []
for net in sorted(spans, key=lambda n: spans[n][0]):
    left, right = spans[net]
    for index, end in enumerate(ends):
        if end + 0.6 < left:
            ends[index] = right
            tracks[net] = index
            break
    else:
        tracks[net] = len(ends)
        ends.append(right)
channel_height = len(ends) * TRACK_PITCH
n_top = max(e.top for e in extents_n)
n_shift = snap(p_align - 1.0 - channel_height - 0.6 - n_top)
top.insert(db.DCellInstArray(row_p.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(row_n.cell_index(), db.DTrans(0, n_shift)))
track_y = {net: n_top + n_shift + 0.6 + TRACK_PITCH * (index + 0.5) for net, index in tracks.items()}
print(f"colgroup: {len(units)} devices, {len(ends)} tracks, rows {width_p:.1f} and {width_n:.1f} um")

# Stubs: Metal3 down from the P row, Metal5 up from the N row, a via onto the net's track
for net, x, y in landings_p:
    ty = track_y[net]
    square("Via2", x, y, 0.19)
    box("Metal3", x - 0.1, ty - 0.145, x + 0.1, y + 0.145)
    square("Via3", x, ty, 0.19)
for net, x, y in landings_n:
    y += n_shift
    ty = track_y[net]
    for via, metal in (("Via2", "Metal3"), ("Via3", "Metal4")):
        square(via, x, y, 0.19)
        pad(metal, x, y, True)
    square("Via4", x, y, 0.19)
    box("Metal5", x - 0.1, y - 0.145, x + 0.1, ty + 0.145)
    square("Via4", x, ty, 0.19)
for net, ty in track_y.items():
    left, right = spans[net]
    box("Metal4", left - 0.15, ty - 0.15, right + 0.15, ty + 0.15)

# Port labels on the tracks
for net in PORTS:
    left, right = spans[net]
    ty = track_y[net]
    box("Metal4.pin", left - 0.15, ty - 0.15, left + 0.5, ty + 0.15)
    top.shapes(layer["Metal4.text"]).insert(db.DText(net, db.DTrans(left + 0.1, ty)))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
bbox = top.dbbox()
print(f"colgroup: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.area():.0f} um2, written to {OUT}")
layout.write(OUT)
