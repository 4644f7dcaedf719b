import os
import re
from collections import defaultdict

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
OUTPUT = "build/layout/lewleak_core.gds"

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal4.text": (50, 25), "Metal4.pin": (50, 2),
}
TRIM_PORTS = [f"trim{k}" for k in range(6)]
PORTS = "vdd vss vmem vrest vtop vth clk code0 code1 code2".split() + TRIM_PORTS + "ib_srv ib_pre cmp".split()

JOG = 0.26
TRACK = 0.3
TRUNK = 0.36
PITCH = 0.7
MARGIN = 0.5
GAP = 0.8
UNIT_PITCH = 11.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lewleak_core")
index = {name: layout.layer(*spec) for name, spec in LAYER.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, lower, cut, upper, x, y, pad=0.4):
    square(cell, lower, x, y, pad)
    square(cell, cut, x, y, 0.19)
    square(cell, upper, x, y, pad)


# schematic sizes

def read_sizes(path):
    sizes, text = {}, open(path).read()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and "=" in line:
            sizes[words[0].lower()] = dict(word.split("=", 1) for word in words if "=" in word)
    return sizes


def microns(value):
    return float(value.rstrip("u"))


SIZES = {}
for block in ("lewleak_core", "lewleak_leak_unit", "lewleak_leak_array", "lewleak_replica", "lewleak_preamp",
              "lewleak_latch", "lewleak_trim"):
    SIZES[block] = read_sizes(f"circuits/{block}.sp")


def size(block, name):
    return SIZES[block][name]


def devices(block, prefix, ports):
    """The devices of a subcircuit, with its ports named as at its instance and its own nets prefixed."""
    text = re.sub(r"\n\+", " ", open(f"circuits/{block}.sp").read())
    found = re.search(rf"^\.subckt\s+{block}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    rename = dict(zip(found.group(1).split(), ports))
    listed = []
    for line in found.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = next(word for word in words if word in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"))
        end = words.index(model)
        nets = [rename.get(net, f"{prefix}_{net}") for net in words[1:end]]
        values = dict(word.split("=", 1) for word in words[end + 1:] if "=" in word)
        listed.append((words[0].lower(), model, nets, values))
    return listed


# rows of devices, each terminal jogging to the channel above (up) or below (down)

class Row:
    def __init__(self, name, well=False):
        self.cell = layout.create_cell(name)
        self.terminals = []
        self.caps = []
        self.x = 0.0
        self.well = well

    def up(self, net, x, y, landing=True):
        if landing:
            square(self.cell, "Metal1", x, y, 0.31)
        square(self.cell, "Via1", x, y, 0.19)
        self.terminals.append((net, snap(x), snap(y), "up"))

    def down(self, net, x, y):
        via(self.cell, "Metal1", "Via1", "Metal2", x, y)
        via(self.cell, "Metal2", "Via2", "Metal3", x, y)
        via(self.cell, "Metal3", "Via3", "Metal4", x, y)
        self.terminals.append((net, snap(x), snap(y), "down"))

    def skip(self, distance):
        self.x += distance

    def finish(self):
        if self.well:
            active = db.Region(self.cell.begin_shapes_rec(index["Activ"]))
            box = active.bbox().to_dtype(layout.dbu)
            rect(self.cell, "NWell", box.left - 0.4, box.bottom - 0.4, box.right + 0.4, box.top + 0.4)


def pcell(cell, name, x, y, rotation=0, corner=False, **params):
    """Places a kit PCell at its origin, or with its box's lower left corner at (x, y)."""
    variant = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    trans = db.DCplxTrans(1, rotation, False, 0, 0)
    if corner:
        box = trans * variant.dbbox()
        x, y = x - box.left, y - box.bottom
    trans = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
    cell.insert(db.DCellInstArray(variant.cell_index(), trans))
    return variant, trans


def boxes(variant, layer, trans=db.DCplxTrans()):
    found = {(box.left, box.bottom, box.right, box.top) for box in
             (trans * shape.dbox for shape in variant.shapes(index[layer]).each() if shape.is_box())}
    return sorted(db.DBox(*corners) for corners in found)


def mos(row, kind, drain, gate, source, w, l, ng=1):
    """Fingers alternate source and drain from the left; the gates join in a poly bar below with one contact."""
    x = row.x
    variant, _ = pcell(row.cell, kind, x, 0, w=w, l=l, ng=ng)
    for n, pad in enumerate(boxes(variant, "Metal1")):
        y = pad.center().y if pad.height() <= 0.3 else pad.top - 0.15
        row.up(source if n % 2 == 0 else drain, x + pad.center().x, y)
    fingers = boxes(variant, "GatPoly")
    bottom = min(box.bottom for box in fingers)
    rect(row.cell, "GatPoly", x + fingers[0].left, bottom - 0.2, x + fingers[-1].right, bottom + 0.01)
    middle = fingers[len(fingers) // 2]
    xc = x + (middle.left + middle.right) / 2
    rect(row.cell, "GatPoly", xc - 0.18, bottom - 0.56, xc + 0.18, bottom - 0.1)
    square(row.cell, "Cont", xc, bottom - 0.33, 0.16)
    row.down(gate, xc, bottom - 0.33)
    row.x = x + variant.dbbox().right + GAP


def unit(row, drain, gate, source, dummy=False):
    """Six 0.15 x 10 um segments in series, joined by Metal1, the gates tied by a poly bar above."""
    x = row.x + 1.0
    segment = size("lewleak_leak_unit", "xm1")
    for n in range(6):
        variant, _ = pcell(row.cell, "nmos", x + n * UNIT_PITCH, 0, w=segment["w"], l=segment["l"], ng=1)
    first, last = boxes(variant, "Metal1")
    poly = boxes(variant, "GatPoly")[0]
    for n in range(5):
        rect(row.cell, "Metal1", x + n * UNIT_PITCH + last.left, first.bottom,
             x + (n + 1) * UNIT_PITCH + first.right, first.top)
        if dummy:
            row.up(drain, x + (n + 0.5) * UNIT_PITCH + (last.center().x + first.center().x) / 2, first.center().y)
    row.up(drain, x + first.center().x, first.center().y)
    row.up(source, x + 5 * UNIT_PITCH + last.center().x, last.center().y)
    rect(row.cell, "GatPoly", x - 0.86, poly.top - 0.025, x + 5 * UNIT_PITCH + poly.right, poly.top + 0.155)
    rect(row.cell, "GatPoly", x - 0.86, poly.top - 0.025, x - 0.5, poly.top + 0.335)
    square(row.cell, "Cont", x - 0.68, poly.top + 0.155, 0.16)
    row.down(gate, x - 0.68, poly.top + 0.155)
    row.x = x + 5 * UNIT_PITCH + variant.dbbox().right + GAP


def ptap(row, net="vss", w=1.0, l=1.0):
    pcell(row.cell, "ptap1", row.x, 0, w=f"{w}u", l=f"{l}u")
    row.up(net, row.x + w / 2, l / 2, landing=False)
    row.x += w + GAP


def ntap(row, net="vdd"):
    """Drawn rather than the kit's ntap1, whose own nBuLay leaves slivers against a row's wider well."""
    x = row.x + 0.3
    rect(row.cell, "Activ", x, 0, x + 1.0, 1.0)
    rect(row.cell, "Metal1", x + 0.03, 0.03, x + 0.97, 0.97)
    for i in range(3):
        for j in range(3):
            square(row.cell, "Cont", x + 0.16 + 0.34 * i, 0.16 + 0.34 * j, 0.16)
    row.up(net, x + 0.5, 0.5, landing=False)
    row.x += 1.6 + GAP


def rppd(row, first, second, w, l, b=0, across=False):
    """A straight resistor standing up has its first end below; a bent one has both ends below."""
    variant, trans = pcell(row.cell, "rppd", row.x, 0, rotation=90 if across else 0, corner=True, w=w, l=l, b=b)
    ends = sorted(((pad.center().x, pad.center().y) for pad in boxes(variant, "Metal1", trans)),
                  key=lambda end: (round(end[1], 1), end[0]))
    if across:
        row.up(first, *ends[0])
        row.up(second, *ends[1])
    else:
        row.down(first, *ends[0])
        if ends[1][1] < 1.0:
            row.down(second, *ends[1])
        else:
            row.up(second, *ends[1])
    row.x += (trans * variant.dbbox()).width() + 0.6


def cap(row, x, top_plate, bottom_plate, w, l):
    """A cmim laid over the devices. Both plates come down to Metal4 on one line in the channel below the row:
    the bottom plate by a Metal5 tab, the top plate by a TopMetal1 strip onto a Metal5 island."""
    cell = layout.create_cell(f"cap_{top_plate}_{bottom_plate}")
    w, l = microns(w), microns(l)
    pcell(cell, "cmim", 0.6, 2.8, w=f"{w:g}u", l=f"{l:g}u")
    rect(cell, "Metal5", 0.3, -0.3, 0.9, 2.3)
    via(cell, "Metal4", "Via4", "Metal5", 0.6, 0)
    xt = w - 0.6
    rect(cell, "TopMetal1", xt - 0.82, -0.83, xt + 0.82, 2.8 + 1.5)
    rect(cell, "Metal5", xt - 0.31, -0.31, xt + 0.31, 0.31)
    square(cell, "TopVia1", xt, 0, 0.42)
    via(cell, "Metal4", "Via4", "Metal5", xt, 0)
    row.caps.append((cell, x, [(bottom_plate, x + 0.6), (top_plate, x + xt)]))


STDCELLS = db.Layout()
STDCELLS.read(os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
PINS = {"sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 1.0)},
        "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.6)}}
WIDTH = {"sg13g2_inv_1": 1.44, "sg13g2_nand2_1": 1.92}
kit_cells = {}


def stdcells(row, *cells):
    """Abutted kit cells; their rails are taken up (vdd) and down (vss) from a Metal1 stub on the left."""
    x = row.x + 1.0
    rect(row.cell, "Metal1", x - 1.0, -0.22, x, 0.22)
    rect(row.cell, "Metal1", x - 1.0, 3.56, x, 4.0)
    row.down("vss", x - 0.5, 0.0)
    row.up("vdd", x - 0.5, 3.78, landing=False)
    for name, nets in cells:
        if name not in kit_cells:
            kit_cells[name] = layout.create_cell(name)
            kit_cells[name].copy_tree(STDCELLS.cell(name))
        row.cell.insert(db.DCellInstArray(kit_cells[name].cell_index(), db.DTrans(snap(x), 0)))
        for pin, net in nets.items():
            px, py = PINS[name][pin]
            row.up(net, x + px, py, landing=False)
        x += WIDTH[name]
    row.x = x + GAP


def tie_strip(cell, x1, y1, x2, y2):
    """A substrate tie of any length, contacted along its middle and kept 0.3 um clear at its ends."""
    rect(cell, "Activ", x1, y1, x2, y2)
    rect(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect(cell, "Metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    along = x2 - x1 > y2 - y1
    length = (x2 - x1) if along else (y2 - y1)
    count = int((length - 0.6) / 0.5)
    for k in range(count + 1):
        offset = 0.3 + 0.08 + k * (length - 0.76) / max(count, 1)
        if along:
            square(cell, "Cont", x1 + offset, (y1 + y2) / 2, 0.16)
        else:
            square(cell, "Cont", (x1 + x2) / 2, y1 + offset, 0.16)


# placement, bottom row first

rows = []


def new_row(name, well=False):
    row = Row(name, well)
    rows.append(row)
    return row


def tap_row(name, count, spacing):
    row = new_row(name)
    for _ in range(count):
        ptap(row)
        row.skip(spacing)
    return row


preamp, latch = "lewleak_preamp", "lewleak_latch"


def half(block, name):
    values = dict(size(block, name))
    values["w"] = f"{microns(values['w']) / 2:g}u"
    values["ng"] = str(max(1, int(values.get("ng", "1")) // 2))
    return values


def sized(block, name):
    values = size(block, name)
    return {"w": values["w"], "l": values["l"], "ng": values.get("ng", "1")}


# comparator, inside its guard ring
ring_bottom = new_row("ring_bottom")

row = new_row("latch_cells")
stdcells(row, ("sg13g2_inv_1", {"A": "clk", "Y": "clkb"}), ("sg13g2_inv_1", {"A": "clkb", "Y": "phase"}),
         ("sg13g2_inv_1", {"A": "outb", "Y": "setb"}), ("sg13g2_inv_1", {"A": "outa", "Y": "resetb"}),
         ("sg13g2_nand2_1", {"A": "latch_outn", "B": "setb", "Y": "cmp"}),
         ("sg13g2_nand2_1", {"A": "cmp", "B": "resetb", "Y": "latch_outn"}))

row = new_row("latch_nmos")
ptap(row)
mos(row, "nmos", "outa", "phase", "vss", **sized(latch, "xm9"))
mos(row, "nmos", "outa", "outb", "vss", **sized(latch, "xm5"))
mos(row, "nmos", "p", "phase", "vss", **sized(latch, "xm7"))
mos(row, "nmos", "q", "phase", "vss", **sized(latch, "xm8"))
mos(row, "nmos", "outb", "outa", "vss", **sized(latch, "xm6"))
mos(row, "nmos", "outb", "phase", "vss", **sized(latch, "xm10"))
ptap(row)

row = new_row("latch_pmos", well=True)
ntap(row)
mos(row, "pmos", "outa", "outb", "p", **sized(latch, "xm3"))
mos(row, "pmos", "latch_tail", "phase", "vdd", **sized(latch, "xm0"))
mos(row, "pmos", "outb", "outa", "q", **sized(latch, "xm4"))
ntap(row)

# the input pair in a row of its own above a row of taps, so that the preamp's outputs share their
# channel only with vss and never run beside the latch's switching nets
tap_row("latch_shield", 3, 3.0)
row = new_row("latch_input", well=True)
ntap(row)
mos(row, "pmos", "p", "pre_outp", "latch_tail", **half(latch, "xm1"))
mos(row, "pmos", "q", "pre_outn", "latch_tail", **half(latch, "xm2"))
mos(row, "pmos", "q", "pre_outn", "latch_tail", **half(latch, "xm2"))
mos(row, "pmos", "p", "pre_outp", "latch_tail", **half(latch, "xm1"))
ntap(row)

row = new_row("preamp_nmos")
ptap(row)
mos(row, "nmos", "pre_outp", "cm", "vss", **sized(preamp, "xm3"))
ptap(row)
mos(row, "nmos", "pre_outn", "cm", "vss", **sized(preamp, "xm4"))
ptap(row)

row = new_row("preamp_pmos", well=True)
ntap(row)
mos(row, "pmos", "ib_pre", "ib_pre", "vdd", **sized(preamp, "xmb"))
mos(row, "pmos", "pre_tail", "ib_pre", "vdd", **sized(preamp, "xmt"))
mos(row, "pmos", "pre_outn", "vmem", "pre_tail", **half(preamp, "xm1"))
mos(row, "pmos", "pre_outp", "vth", "pre_tail", **half(preamp, "xm2"))
mos(row, "pmos", "pre_outp", "vth", "pre_tail", **half(preamp, "xm2"))
mos(row, "pmos", "pre_outn", "vmem", "pre_tail", **half(preamp, "xm1"))
ntap(row)

ring_top = new_row("ring_top")
comparator = rows[rows.index(ring_bottom) + 1:rows.index(ring_top)]
ring_left = min(row.cell.dbbox().left for row in comparator) - 2.0
ring_right = max(row.cell.dbbox().right for row in comparator) + 2.0
for row in (ring_bottom, ring_top):
    tie_strip(row.cell, ring_left, 0, ring_right, 0.6)
    row.up("vss", ring_left + 1.0, 0.3, landing=False)

# preamp loads, the replica's resistors interleaved ref, top, bottom with a shorted dummy at each end,
# and the servo's nulling resistor
row = new_row("resistors")
rppd(row, "pre_outp", "cm", **{key: size(preamp, "xr1")[key] for key in ("w", "l", "b")})
rppd(row, "pre_outn", "cm", **{key: size(preamp, "xr2")[key] for key in ("w", "l", "b")})
row.skip(1.0)
reference = size("lewleak_replica", "xra1")
rppd(row, "vss", "vss", w=reference["w"], l=reference["l"], b=reference["b"])
chains = {"a": ["vtop", *(f"ra{n}" for n in range(1, 10)), "m"],
          "b": ["vtop", *(f"rb{n}" for n in range(1, 10)), "mid"],
          "c": ["mid", *(f"rc{n}" for n in range(1, 10)), "vrest"]}
for n in range(10):
    for chain in "abc":
        nodes = chains[chain][n:n + 2]
        values = size("lewleak_replica", f"xr{chain}{n + 1}")
        rppd(row, *(nodes if n % 2 else nodes[::-1]), w=values["w"], l=values["l"], b=values["b"])
rppd(row, "vss", "vss", w=reference["w"], l=reference["l"], b=reference["b"])
row.skip(1.0)
servo_devices = devices("lewleak_servo_amp", "servo", ["vdd", "vss", "m", "mid", "vg", "ib_srv"])
resistors = [(nets, values) for name, model, nets, values in servo_devices if model == "rppd"]
for n, (nets, values) in enumerate(resistors):
    rppd(row, *(nets[:2] if n % 2 == 0 else nets[1::-1]), w=values["w"], l=values["l"], b=values.get("b", "0"))

# servo amplifier, taken from its schematic, its input pair and load mirror common-centroid, and its
# miller cap and the gate-line decoupling over both rows
PAIR = ("xp1", "xp2")
LOAD = ("xn3a", "xn4a", "xn4b", "xn3b")
row = new_row("servo_nmos")
ptap(row)
tapped = row.x
nmos = [device for device in servo_devices if device[1] == "sg13_lv_nmos"]
nmos.sort(key=lambda device: LOAD.index(device[0]) if device[0] in LOAD else len(LOAD))
for name, model, nets, values in nmos:
    if row.x - tapped > 12.0:
        ptap(row)
        tapped = row.x
    mos(row, "nmos", *nets[:3], w=values["w"], l=values["l"], ng=values.get("ng", "1"))
ptap(row)
overlay = 3.0
for name, model, nets, values in [("xcd", "cap_cmim", ["vg", "vss"], size("lewleak_core", "xcd"))] + servo_devices:
    if model == "cap_cmim":
        cap(row, overlay, *nets, values["w"], values["l"])
        overlay += microns(values["w"]) + 3.2

row = new_row("servo_pmos", well=True)
ntap(row)
pair = {}
for name, model, nets, values in servo_devices:
    if model == "sg13_lv_pmos" and name in PAIR:
        pair[name] = (nets, {"w": f"{microns(values['w']) / 2:g}u", "l": values["l"],
                             "ng": str(max(1, int(values.get("ng", "1")) // 2))})
    elif model == "sg13_lv_pmos":
        mos(row, "pmos", *nets[:3], w=values["w"], l=values["l"], ng=values.get("ng", "1"))
ntap(row)
for name in (PAIR[0], PAIR[1], None, PAIR[1], PAIR[0]):
    if name is None:
        ntap(row)
    else:
        nets, values = pair[name]
        mos(row, "pmos", *nets[:3], **values)
ntap(row)

# leak units: array (vmem) and replica (m) interleaved, mid-side gate dummies, dummies at the ends
ORDER = ["end", "m", "u4", "m", "u2", "mid", "m", "u5", "m", "u0", "mid",
         "mid", "u1", "m", "u6", "m", "mid", "u3", "m", "u7", "m", "end"]
GATES = {"u0": "vg", "u1": "g0", "u2": "g1", "u3": "g1", "u4": "g2", "u5": "g2", "u6": "g2", "u7": "g2"}
units = {}
for n, kind in enumerate(ORDER):
    if n % 7 == 0:
        tap_row(f"taps{n}", 5, 13.0)
    row = units[n] = new_row(f"unit{n}")
    if kind == "end":
        unit(row, "vss", "vss", "vss", dummy=True)
    elif kind == "m":
        unit(row, "m", "vg", "vrest")
    elif kind == "mid":
        unit(row, "mid", "vg", "mid")
    else:
        unit(row, "vmem", GATES[kind], "vrest")
tap_row("taps_end", 5, 13.0)

# membrane and the replica's zero cap over the units
array = "lewleak_leak_array"
cap(units[8], 3.0, "vmem", "vss", size("lewleak_core", "xcmem")["w"], size("lewleak_core", "xcmem")["l"])
cap(units[19], 3.0, "vg", "mid", size("lewleak_replica", "xcz")["w"], size("lewleak_replica", "xcz")["l"])

# array switches in slots, each dummy switch's drain under the tab of its dummy cap
# the dummy nodes stay a few um long, because their capacitance while the unit is on takes from tau(1)/tau(8)
SLOT, SLOT_PITCH = 2.0, 9.6
row = new_row("array_nmos")
gate_switches = [[], ["xt0n", "xd0"], ["xt1n", "xd1"], ["xt2n", "xd2"], [], [], []]
for k, code in enumerate((0, 1, 1, 2, 2, 2, 2), start=1):
    row.x = SLOT + SLOT_PITCH * (k - 1) + 0.6 - 0.66
    mos(row, "nmos", f"p{k}", f"n{code}", "vrest", **sized(array, f"xs{k}"))
    ptap(row)
    for name in gate_switches[k - 1]:
        bit = name[2]
        nets = ("vg", f"e{bit}", f"g{bit}") if name.endswith("n") else (f"g{bit}", f"n{bit}", "vss")
        mos(row, "nmos", *nets, **sized(array, name))

row = new_row("array_pmos", well=True)
for k in range(3):
    row.x = SLOT + SLOT_PITCH * k + 2.6
    mos(row, "pmos", "vg", f"n{k}", f"g{k}", **sized(array, f"xt{k}p"))
    ntap(row)
for k in range(1, 8):
    cap(row, SLOT + SLOT_PITCH * (k - 1), "vmem", f"p{k}", size(array, f"xc{k}")["w"], size(array, f"xc{k}")["l"])

row = new_row("array_cells")
buffers = []
for k in range(3):
    buffers += [("sg13g2_inv_1", {"A": f"code{k}", "Y": f"n{k}"}), ("sg13g2_inv_1", {"A": f"n{k}", "Y": f"e{k}"})]
stdcells(row, *buffers)


def trim_rows(x):
    """The trim's inverters and switches in rows, each plate's switches under the tab of its segment."""
    inverters = new_row("trim_cells")
    switches = new_row("trim_switches")
    taps = new_row("trim_taps")
    for k in range(6):
        values = size("lewleak_trim", f"xc{k}")
        inverters.x = x - 1.0
        stdcells(inverters, ("sg13g2_inv_1", {"A": f"trim{k}", "Y": f"trim_n{k}"}))
        switches.x = x + 0.6 - 0.66
        mos(switches, "nmos", f"trim_t{k}", f"trim{k}", "vrest", **sized("lewleak_trim", f"xs{k}"))
        mos(switches, "nmos", f"trim_t{k}", f"trim_n{k}", "vmem", **sized("lewleak_trim", f"xb{k}"))
        ptap(switches)
        cap(taps, x, "vmem", f"trim_t{k}", values["w"], values["l"])
        taps.x = x + 0.6
        ptap(taps)
        x += microns(values["w"]) + 3.2


trim_rows(SLOT)

for row in rows:
    row.finish()

# channels: every net gets a Metal3 track in each channel that it enters

channels = [defaultdict(list) for _ in range(len(rows) + 1)]
for n, row in enumerate(rows):
    for net, x, y, direction in row.terminals:
        channels[n + 1 if direction == "up" else n][net].append((n, x, y, direction))
    for cell, x, plates in row.caps:
        for net, xp in plates:
            channels[n][net].append((n, snap(xp), None, "down"))

# trunks: Metal4 verticals joining a net's tracks in several channels
# supply, reference and digital ports run beside the rows, vss and vrest next to the analog side;
# every other net gets a local trunk near its own jogs where Metal4 is free, so it stays short
LEFT = ["vss", "vrest", "vth", "vtop"]
RIGHT = ["clk", "code0", "code1", "code2", *TRIM_PORTS, "cmp", "ib_pre", "ib_srv", "vdd"]
left = min(row.cell.dbbox().left for row in rows) - 1.5
right = max(row.cell.dbbox().right for row in rows) + 1.5
spread = {net: [n for n, channel in enumerate(channels) if net in channel] for net in set().union(*channels)}

taken_channel, taken_row = defaultdict(list), defaultdict(list)
for n, row in enumerate(rows):
    for net, x, y, direction in row.terminals:
        if direction == "down":
            taken_row[n].append((x - 0.2, x + 0.2, net))
            taken_channel[n].append((x - 0.2, x + 0.2, net))
    for cell, x0, plates in row.caps:
        for net, xp in plates:
            taken_channel[n].append((xp - 0.2, xp + 0.2, net))


# the latch's two halves take tracks of their own in a fixed order on top of a channel, above a supply
# track, so that each output runs beside its own half's node and never beside the clock phase, whose
# trunk also keeps well away from theirs
HALVES = ["outa", "p", "q", "outb"]
APART = {"phase": 2.5}


def local_trunk(net):
    first, last = spread[net][0], spread[net][-1]
    reach = TRUNK / 2 + 0.21
    blocked = [(a, b) for c in range(first, last + 1) for a, b, _ in taken_channel[c]]
    blocked += [(a, b) for r in range(first, last) for a, b, _ in taken_row[r]]
    if net in APART:
        blocked += [(trunk_x[other] - APART[net], trunk_x[other] + APART[net]) for other in HALVES
                    if trunk_x.get(other) is not None]
    xs = sorted(x for c in spread[net] for _, x, _, _ in channels[c][net])
    middle = xs[len(xs) // 2]
    for step in range(4000):
        for x in (snap(middle + step * 0.05), snap(middle - step * 0.05)):
            if left < x < right and all(x + reach <= a or x - reach >= b for a, b in blocked):
                for c in range(first, last + 1):
                    taken_channel[c].append((x - TRUNK / 2, x + TRUNK / 2, net))
                for r in range(first, last):
                    taken_row[r].append((x - TRUNK / 2, x + TRUNK / 2, net))
                return x
    return None


trunk_x = {}
for net in sorted((net for net in spread if len(spread[net]) > 1 and net not in LEFT + RIGHT),
                  key=lambda net: (spread[net][0] - spread[net][-1], net)):
    trunk_x[net] = local_trunk(net)
for net in LEFT + RIGHT + sorted(net for net, x in trunk_x.items() if x is None):
    xs = [x for c in spread[net] for _, x, _, _ in channels[c][net]]
    side = "left" if net in LEFT or (net not in RIGHT and sum(xs) / len(xs) < (left + right) / 2) else "right"
    beside = [x for x in trunk_x.values() if x is not None and (x < left if side == "left" else x > right)]
    taken = len(beside)
    trunk_x[net] = snap(left - (taken + 1) * PITCH if side == "left" else right + (taken + 1) * PITCH)


tracks = []
for channel in channels:
    spans = []
    for net, points in channel.items():
        xs = [x for _, x, _, _ in points] + ([trunk_x[net]] if net in trunk_x else [])
        spans.append((min(xs), max(xs), net))
    spans.sort()
    ends, assigned = [], {}
    halves = [span for span in spans if span[2] in HALVES]
    shield = [span for span in spans if halves and span[2] in ("vss", "vdd")][:1]
    spans = [span for span in spans if span[2] not in HALVES and span not in shield]
    for x1, x2, net in spans:
        for k, end in enumerate(ends):
            if end < x1 - 1.0:
                ends[k] = x2
                assigned[net] = k
                break
        else:
            assigned[net] = len(ends)
            ends.append(x2)
    for x1, x2, net in shield + sorted(halves, key=lambda span: HALVES.index(span[2])):
        assigned[net] = len(ends)
        ends.append(x2)
    tracks.append((assigned, spans + shield + halves, len(ends)))

# stack rows and channels upwards
y = 0.0
channel_y, row_y, bodies = [], [], []
for n, row in enumerate(rows + [None]):
    assigned, spans, count = tracks[n]
    channel_y.append(y + MARGIN)
    y += 2 * MARGIN + max(count - 1, 0) * PITCH + TRACK
    if row is None:
        break
    box = row.cell.dbbox()
    row_y.append(snap(y - box.bottom))
    top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0, row_y[-1])))
    for cell, x, plates in row.caps:
        place = db.DTrans(snap(x), snap(y - 0.45))
        body = cell.dbbox().transformed(place).enlarged(1.0, 1.0)
        if any(body.overlaps(other) for other in bodies):
            raise RuntimeError(f"{cell.name} overlaps another cap")
        bodies.append(body)
        top.insert(db.DCellInstArray(cell.cell_index(), place))
    y += box.height()


def terminal_y(n, y):
    return row_y[n] + y if y is not None else snap(row_y[n] + rows[n].cell.dbbox().bottom - 0.45)


jogs = defaultdict(list)
track_y = {}
for n, (assigned, spans, count) in enumerate(tracks):
    for x1, x2, net in spans:
        yt = snap(channel_y[n] + TRACK / 2 + assigned[net] * PITCH)
        track_y[n, net] = yt
        stretch = max(0.2, (0.6 - (x2 - x1)) / 2)
        rect(top, "Metal3", x1 - stretch, yt - TRACK / 2, x2 + stretch, yt + TRACK / 2)
        for r, x, yr, direction in channels[n][net]:
            ya = terminal_y(r, yr)
            if direction == "up":
                rect(top, "Metal2", x - JOG / 2, ya - 0.15, x + JOG / 2, yt + 0.15)
                square(top, "Via2", x, yt, 0.19)
                jogs["Metal2"].append((x, ya - 0.15, yt + 0.15, net))
            else:
                rect(top, "Metal4", x - JOG / 2, ya + 0.15, x + JOG / 2, yt - 0.15)
                square(top, "Via3", x, yt, 0.19)
                jogs["Metal4"].append((x, yt - 0.15, ya + 0.15, net))

# jogs of two nets on one layer must never meet
for layer, found in jogs.items():
    found.sort()
    for k, (x, y1, y2, net) in enumerate(found):
        for other in found[k + 1:]:
            if other[0] - x >= JOG + 0.21:
                break
            if other[3] != net and other[1] < y2 + 0.21 and y1 < other[2] + 0.21:
                raise RuntimeError(f"{layer} jogs of {net} and {other[3]} meet at x = {x:.3f}, y = {y1:.3f}")

for net, x in trunk_x.items():
    ys = [yt for (n, name), yt in track_y.items() if name == net]
    rect(top, "Metal4", x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
    for yt in ys:
        square(top, "Via3", x, yt, 0.19)
    if net in PORTS:
        rect(top, "Metal4.pin", x - TRUNK / 2, max(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
        top.shapes(index["Metal4.text"]).insert(db.DText(net, db.DTrans(x, snap(max(ys)))))

# sides of the comparator's guard ring
first, last = rows.index(ring_bottom), rows.index(ring_top)
for x in (ring_left, ring_right - 0.6):
    tie_strip(top, x, row_y[first] + 0.6, x + 0.6, row_y[last])
    rect(top, "Metal1", x + 0.05, row_y[first] + 0.3, x + 0.55, row_y[last] + 0.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"lewleak_core {box.width():.1f} x {box.height():.1f} um, {len(rows)} rows, {len(trunk_x)} trunks")
