import argparse
import math
import re
from pathlib import Path

import gdstk

from kit import pcell, picture

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist/tripler_core.spice"
GDS = ROOT / "build/gds/tripler_core.gds"
CELL = "tripler_core"

# LAYERS
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = 25

# RULES KEPT BY HAND
CUT = 0.19       # Via1..Via4
PAD = 0.31       # metal around a cut, square (M1 area 0.09 um2)
STACK = 0.50     # long side of a lone metal pad inside a via stack (Mn area 0.144 um2)
WIRE = PAD       # wires as wide as their via pads, so that no notch is left
TRACK = 0.55     # pitch of the Metal4 tracks beyond the driver rows
CENTRE_GAP = 0.9  # the halves' first columns apart, clear of the V1 spine
UNIT_PITCH = 1.1  # the verticals of a bit's gate wire, apart so that they do not shield each other
JOIN = 1.0       # pitch of the joins between the halves, apart to keep the bits' coupling low
FAR, NEAR = 1.1, 1.1   # Metal4 tracks clear of the V1 wire along the gap
LENGTH = 0.50    # shortest Metal2..4 piece (area 0.144 um2)


# DEVICES
def devices():
    """{name: (drain, gate, source, model, w, ng)} of the subcircuit, sizes in um."""
    text = re.search(rf"(?ims)^\.subckt {CELL}\b.*?^\.ends", NETLIST.read_text())[0]
    found = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "xX" and len(words) > 5:
            size = dict(word.split("=") for word in words[6:])
            found[words[0].upper()] = (*words[1:4], words[5], float(size["w"].rstrip("u")), int(size["ng"]))
    return found


class Variant:
    """A static PCell: its activ box, source/drain strip centres and gate fingers, in its own um."""

    def __init__(self, cell):
        self.cell = cell
        boxes = {layer: [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer] for layer in (ACTIV, POLY, METAL[1])}
        (self.x0, self.y0), (self.x1, self.y1) = map(tuple, _union(boxes[ACTIV]))
        self.strips = sorted({round((a[0] + b[0]) / 2, 3) for a, b in boxes[METAL[1]]})
        self.fingers = sorted({(round(a[0], 3), round(b[0], 3)) for a, b in boxes[POLY]})


def _union(boxes):
    return (min(a[0] for a, _ in boxes), min(a[1] for a, _ in boxes)), (max(b[0] for _, b in boxes), max(b[1] for _, b in boxes))


def pcells(wanted):
    """{key: Variant} for keys (model, w, ng), each made by the kit's PCell."""
    made = {}
    for model, w, ng in wanted:
        if ng:
            cell = pcell(model.split("_")[-1], w=f"{w:.3f}u", l="0.13u", ng=str(ng))
        else:
            cell = pcell(model, w=f"{w:.3f}u", l=f"{TAP[model]}u")
        made[model, w, ng] = Variant(cell)
    return made


TAP = {"ntap1": 1.0, "ptap1": 0.78}  # tap heights; ntap1 at 1 um for NBL.a


# DRAWING
class Quarter:
    """One quarter of the cell: x mirrored by m, local y (outward from IOUT) mapped by s."""

    def __init__(self, top, m, s):
        self.top, self.m, self.s = top, m, s

    def rect(self, layer, x0, x1, y0, y1):
        xs, ys = sorted((self.m * x0, self.m * x1)), sorted((self.s * y0, self.s * y1))
        self.top.add(gdstk.rectangle((xs[0], ys[0]), (xs[1], ys[1]), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, w, h):
        self.rect(layer, x - w / 2, x + w / 2, y - h / 2, y + h / 2)

    def via(self, x, y, low, high, wide="x"):
        """Cuts and pads from metal low up to metal high; lone inner pads are long in the direction wide."""
        for level in range(low, high):
            self.box(VIA[level], x, y, CUT, CUT)
        for level in range(low, high + 1):
            lone = low < level < high
            w, h = (STACK, PAD) if wide == "x" else (PAD, STACK)
            self.box(METAL[level], x, y, w if lone else PAD, h if lone else PAD)

    def contact(self, x, y):
        self.box(CONT, x, y, 0.16, 0.16)
        self.box(METAL[1], x, y, PAD, PAD)

    def label(self, level, text, x, y):
        self.top.add(gdstk.Label(text, (self.m * x, self.s * y), layer=METAL[level][0], texttype=LABEL))

    def place(self, variant, xc, edge, outward):
        """The device centred at local x xc, its gate-side activ edge at local y edge, gates outward (+1) or inward (-1)."""
        h = variant.y1 - variant.y0
        y0, y1 = (edge - h, edge) if outward > 0 else (edge, edge + h)
        gy0 = min(self.s * y0, self.s * y1)
        ox = xc - (variant.x0 + variant.x1) / 2
        if self.m > 0:
            self.top.add(gdstk.Reference(variant.cell, (ox, gy0 - variant.y0)))
        else:
            self.top.add(gdstk.Reference(variant.cell, (-ox, gy0 - variant.y0), rotation=math.pi, x_reflection=True))
        return Placed([ox + x for x in variant.strips], [(ox + a, ox + b) for a, b in variant.fingers], y0, y1, outward)


class Placed:
    """A device in local coordinates. Strips alternate source and drain, a source first."""

    def __init__(self, strips, fingers, y0, y1, outward):
        self.strips, self.fingers, self.y0, self.y1 = strips, fingers, y0, y1
        self.gate_edge = y1 if outward > 0 else y0

    @staticmethod
    def role(index):
        return "S" if index % 2 == 0 else "D"


# FLOORPLAN
# Local y runs outward from IOUT on both sides (s = +1 the P stack, s = -1 the N stack); local x
# runs outward from the centre line (m = +1 right, m = -1 left). The base and each trim bit have
# a column on each side of the centre: the V1 slot (the devices gated by V1) nearer the centre,
# the control slot (gated by Tk or tbk, or tied on for the base) further out, and the cell's
# vertical gate wires between the two. The base's column is the innermost.
SLOT_GAP = 0.9
COLUMN_GAP = 0.9
INNER_EDGE = 0.5       # IOUT bar half height 0.25, then M1 space to the strips that stop
TAP_CLEAR = 0.9        # tap activ to transistor activ: pSD, and NBL.f for ntap1's nBuLay
BITS = 4
CELLS = ("B", 0, 1, 2, 3)   # the base, then the trim bits


def stack_plan(inner_w, outer_w, row1_w, row2_w, near_tap, far_tap):
    """Local y of every feature of one side, from its finger widths and tap heights.

    Outward: IOUT bar, inner fingers, their gates, middle bar (pd or nd), outer gates, outer
    device, near rail, driver row 1, gap, driver row 2, far rail.
    """
    y = {"inner": (INNER_EDGE, INNER_EDGE + inner_w)}
    far = y["inner"][1]
    y["inner_gate"] = far + 0.36
    y["inner_poly"] = (far + 0.12, far + 0.52)
    y["middle_bar"] = (y["inner_gate"] + 0.335, y["inner_gate"] + 0.635)
    y["outer_gate"] = y["middle_bar"][1] + 0.335
    near = y["outer_gate"] + 0.155 + 0.205
    y["outer_poly"] = (y["outer_gate"] - 0.16, near - 0.12)
    y["outer"] = (near, near + outer_w)
    y["near_tap"] = (near + outer_w + TAP_CLEAR, near + outer_w + TAP_CLEAR + near_tap)
    y["near_rail"] = (y["outer"][1] + 0.65, y["near_tap"][1] + 0.25)
    g1 = y["near_tap"][1] + TAP_CLEAR + row1_w
    y["row1"], y["gap"], y["row2"] = g1, g1 + 0.5, g1 + 1.0
    g2 = g1 + 1.0
    y["track1"] = g1 - 0.25
    y["trackA"] = g2 + 0.22
    y["trackB"] = g2 + 0.78 if row2_w >= 1.0 else g2 + row2_w + 0.35
    rail = max(y["trackB"] + 0.155 + 0.25, g2 + row2_w + 0.25)
    tap = max(g2 + row2_w + TAP_CLEAR, rail + 0.2)
    y["far_tap"] = (tap, tap + far_tap)
    y["far_rail"] = (rail, tap + far_tap + 0.25)
    return y


def series_nodes(found):
    """Inner nodes of the drivers' series pairs: each is one device's drain and another's source."""
    drains = {d for d, *_ in found.values()}
    sources = {s for _, _, s, *_ in found.values()}
    return drains & sources


def build():
    found = devices()
    series = series_nodes(found) - {"pd", "nd"}
    half = lambda name: (found[name][3], found[name][4] / 2, found[name][5] // 2)
    whole = lambda name: (found[name][3], found[name][4], found[name][5])
    finger = lambda name: found[name][4] / found[name][5]
    outer = {1: "XMP3", -1: "XMN6"}
    bit_rows = {1: (("XNP{k}A", "XNP{k}B"), ("XNN{k}A", "XNN{k}B")),
                -1: (("XRN{k}A", "XRN{k}B"), ("XRP{k}B", "XRP{k}A"))}
    fingers = {1: "XMP4{k}", -1: "XMN5{k}"}
    rails = {1: ("VDD", "VSS"), -1: ("VSS", "VDD")}
    taps = {"VDD": "ntap1", "VSS": "ptap1"}

    inner = {s: fingers[s].format(k=CELLS[0]) for s in (1, -1)}

    # PCELLS
    keys = set()
    for s in (1, -1):
        keys.add(whole(outer[s]))
        keys.add((found[inner[s]][3], finger(inner[s]), 1))
        for k in CELLS:
            keys.add(half(fingers[s].format(k=k)))
            keys |= {half(name.format(k=k)) for row in bit_rows[s] for name in row}
    keys |= {whole(f"X{kind}{k}") for kind in ("TP", "TN") for k in range(BITS)}
    variants = pcells(sorted(keys))

    # COLUMNS
    span = lambda key: variants[key].x1 - variants[key].x0
    columns, x = [], CENTRE_GAP / 2
    for k in CELLS:
        slots = [max(span(half(bit_rows[s][row][slot].format(k=k))) for s in (1, -1) for row in (0, 1)) for slot in (0, 1)]
        columns.append((x + slots[0] / 2, x + slots[0] + SLOT_GAP / 2, x + slots[0] + SLOT_GAP + slots[1] / 2))
        x += slots[0] + SLOT_GAP + slots[1] + COLUMN_GAP
    # one gate vertical per finger of a half
    counts = [found[fingers[1].format(k=k)][5] // 2 for k in CELLS]
    units = [[c[1] + UNIT_PITCH * (n - (count - 1) / 2) for n in range(count)] for count, c in zip(counts, columns)]
    inner_end = columns[-1][1] + span(half(fingers[1].format(k=CELLS[-1]))) / 2
    dummy_x = inner_end + 0.3 + 0.405   # activ 0.3 apart, so that their pSD merges
    row_end = max(x, dummy_x + 1.2)
    supply_x = (row_end + 0.6, row_end + 1.8)
    right_edge = supply_x[1] + 0.6
    tb_x = [row_end + 0.5 + 1.9 * k for k in range(BITS)]     # left side only
    left_edge = tb_x[-1] + 1.6

    tap_variants = {key[0]: variant for key, variant in pcells([(name, round(left_edge + right_edge - 1.0, 2), 0) for name in TAP]).items()}
    plans = {}
    for s in (1, -1):
        row1 = [finger(name.format(k=k)) for name in bit_rows[s][0] for k in CELLS]
        row2 = [finger(name.format(k=k)) for name in bit_rows[s][1] for k in CELLS]
        if s < 0:
            row1 += [finger(f"XTN{k}") for k in range(BITS)]
            row2 += [finger(f"XTP{k}") for k in range(BITS)]
        tallest = lambda widths: max(max(w, 0.3) for w in widths)   # contact regions are 0.3 um at least
        plans[s] = stack_plan(finger(inner[s]), finger(outer[s]), tallest(row1), tallest(row2),
                              TAP[taps[rails[s][0]]], TAP[taps[rails[s][1]]])

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)
    for variant in [*variants.values(), *tap_variants.values()]:
        library.add(variant.cell)
    quarter = {(m, s): Quarter(top, m, s) for m in (1, -1) for s in (1, -1)}
    tracks = {}

    def extend(side, device, i, y):
        """Metal1 from strip i's end to local y."""
        if not device.y0 <= y <= device.y1:
            # into the activ by 0.1 um: narrow fingers' strips stop 20 nm short of its edge
            x, edge = device.strips[i], device.y0 + 0.1 if y < device.y0 else device.y1 - 0.1
            side.rect(METAL[1], x - 0.08, x + 0.08, min(edge, y), max(edge, y))

    def on_track(side, x, y, net):
        side.via(x, y, 1, 2)
        tracks.setdefault((side.m, side.s, y, net), []).append(x)

    def driver_strips(side, device, name, row):
        drain, _, source, *_ = found[name]
        plan, (near, far) = plans[side.s], rails[side.s]
        for i, x in enumerate(device.strips):
            net = drain if device.role(i) == "D" else source
            if row == 1 and net == near:
                extend(side, device, i, plan["near_rail"][1] - 0.1)
            elif row == 2 and net == far:
                extend(side, device, i, plan["far_rail"][0] + 0.1)
            else:
                y = plan["track1"] if row == 1 else plan["trackB"] if net in series else plan["trackA"]
                extend(side, device, i, y)
                on_track(side, x, y, net)

    def gap_gate(side, pair, reach=()):
        """One poly bus in the gap for the row 1 and row 2 devices of a slot; its Metal1 bar's span."""
        y = plans[side.s]["gap"]
        for device in pair:
            for a, b in device.fingers:
                side.rect(POLY, a, b, min(device.gate_edge, y), max(device.gate_edge, y))
        x0, x1 = min(a for device in pair for a, _ in device.fingers), max(b for device in pair for _, b in device.fingers)
        count = max(1, int((x1 - x0) / 0.51))
        xs = [(x0 + x1) / 2 + 0.51 * (n - (count - 1) / 2) for n in range(count)] + list(reach)
        side.rect(POLY, min(x0, min(xs) - 0.15), max(x1, max(xs) + 0.15), y - 0.18, y + 0.18)
        for x in xs:
            side.contact(x, y)
        side.rect(METAL[1], min(xs) - PAD / 2, max(xs) + PAD / 2, y - PAD / 2, y + PAD / 2)
        return sorted(xs)

    def clear(xs, avoid, space=0.55):
        """The first of xs at least space from every x of avoid, else the one farthest from them."""
        distance = lambda x: min(abs(x - a) for a in avoid)
        return next((x for x in xs if distance(x) >= space), max(xs, key=distance))

    def vertical(side, x, y0, y1, width=WIRE):
        side.rect(METAL[3], x - width / 2, x + width / 2, min(y0, y1), max(y0, y1))

    def horizontal(side, level, x0, x1, y, width=WIRE):
        x0, x1 = min(x0, x1), max(x0, x1)
        grow = max(0.0, LENGTH - (x1 - x0 + width)) / 2
        side.rect(METAL[level], x0 - width / 2 - grow, x1 + width / 2 + grow, y - width / 2, y + width / 2)

    # COMBINER ROWS
    for s in (1, -1):
        plan = plans[s]
        side = quarter[1, s]
        inner_gate, middle = plan["inner_gate"], plan["middle_bar"]
        placed = [(columns[i][1], half(fingers[s].format(k=k)), units[i], m) for i, k in enumerate(CELLS) for m in (1, -1)]
        for xc, key, reach, m in placed:
            side = quarter[m, s]
            device = side.place(variants[key], xc, plan["inner"][1], 1)
            contacts = [x for i, x in enumerate(device.strips) if device.role(i) == "D"]
            for i, x in enumerate(device.strips):
                extend(side, device, i, 0.0 if device.role(i) == "D" else middle[0] + 0.1)
            side.rect(POLY, min(contacts[0] - 0.15, device.fingers[0][0]), max(contacts[-1] + 0.15, device.fingers[-1][1]), *plan["inner_poly"])
            for x in contacts:
                side.contact(x, inner_gate)
                side.via(x, inner_gate, 1, 2)
            horizontal(side, 2, min(contacts + reach), max(contacts + reach), inner_gate)
        # dummies: gate, source and drain on the middle node, so LVS drops them
        for m in (1, -1):
            side = quarter[m, s]
            device = side.place(variants[found[inner[s]][3], finger(inner[s]), 1], dummy_x, plan["inner"][1], 1)
            tie = device.strips[-1] + 0.56
            for i in range(len(device.strips)):
                extend(side, device, i, middle[0] + 0.1)
            side.rect(POLY, device.fingers[0][0], tie + 0.15, *plan["inner_poly"])
            side.contact(tie, inner_gate)
            side.rect(METAL[1], tie - PAD / 2, tie + PAD / 2, inner_gate, middle[0] + 0.1)
        side = quarter[1, s]
        # outer device: sources out to the near rail, drains in to the middle bar, gates on Metal2
        device = side.place(variants[whole(outer[s])], 0.0, plan["outer"][0], -1)
        contacts = [x for i, x in enumerate(device.strips) if device.role(i) == "S"]
        for i, x in enumerate(device.strips):
            extend(side, device, i, plan["near_rail"][0] + 0.1 if device.role(i) == "S" else middle[1] - 0.1)
        side.rect(POLY, contacts[0] - 0.15, contacts[-1] + 0.15, *plan["outer_poly"])
        for x in contacts:
            side.contact(x, plan["outer_gate"])
            side.via(x, plan["outer_gate"], 1, 2)
        horizontal(side, 2, contacts[0], contacts[-1], plan["outer_gate"])
        side.label(2, found[outer[s]][1], 0.0, plan["outer_gate"])
        span = dummy_x + 0.56 + 0.6
        side.rect(METAL[1], -span, span, *middle)
        side.label(1, found[outer[s]][0], 0.0, sum(middle) / 2)
    quarter[1, 1].rect(METAL[1], -inner_end, inner_end, -0.25, 0.25)
    quarter[1, 1].label(1, "IOUT", 0.0, 0.0)

    # DRIVER ROWS
    # Row 1 faces row 2 across the gap, where one poly bus gates both devices of a slot.
    v1_taps, drops, ends = {1: [], -1: []}, {}, {}
    for s in (1, -1):
        plan = plans[s]
        slots = []
        for i, k in enumerate(CELLS):
            for m in (1, -1):
                side = quarter[m, s]
                for slot in (0, 1):
                    names = [bit_rows[s][row][slot].format(k=k) for row in (0, 1)]
                    pair = [side.place(variants[half(name)], columns[i][2 * slot], plan["row1" if row == 0 else "row2"],
                                       1 if row == 0 else -1) for row, name in enumerate(names)]
                    for row, (device, name) in enumerate(zip(pair, names)):
                        driver_strips(side, device, name, row + 1)
                    # the tap or drop on the bus contact nearest the slot's inner (V1) or outer
                    # (control) end that keeps clear of the cell's gate verticals
                    bus = gap_gate(side, pair)
                    x = clear(bus[::1 if slot == 0 else -1], units[i])
                    if slot == 0:
                        v1_taps[s].append((m, x))
                    else:
                        slots.append((m, k, x))
                        drops[s, k] = x
                        ends[s, k] = bus[-1]
        # control drops: a bit's from the control slot's bus out to its Metal4 track beyond the
        # rows; the base's, tied on, in to the near rail
        for m, k, x in slots:
            side = quarter[m, s]
            side.via(x, plan["gap"], 1, 3)
            if k == CELLS[0]:
                rail = sum(plan["near_rail"]) / 2
                vertical(side, x, plan["gap"], rail)
                side.via(x, rail, 1, 3)
                continue
            y = plan["gap"] + FAR + TRACK * k
            vertical(side, x, plan["gap"], y)
            side.via(x, y, 3, 4)
        # series nodes: both halves joined on Metal4 over the near rail
        for i, k in enumerate(CELLS):
            (node,) = {found[name.format(k=k)][2] for row in bit_rows[s] for name in row} & series
            y = plan["gap"] - NEAR - JOIN * (len(CELLS) + i)
            x = ends[s, k] + 0.55
            for m in (1, -1):
                side = quarter[m, s]
                tracks.setdefault((m, s, plan["trackB"], node), []).append(x)
                side.via(x, plan["trackB"], 2, 3)
                vertical(side, x, plan["trackB"], y)
                side.via(x, y, 3, 4)
            horizontal(quarter[1, s], 4, -x, x, y)
        # each cell's gate wire: one vertical per finger pair from the driver outputs down to the
        # inner fingers, so that its metal grows with the cell's weight; the halves joined on Metal5,
        # the layer with the least capacitance, since the join does not grow with the weight.
        # No dummy metal evens the cells' loads: padding bits 1..3 up to bit 0's 6.1 fF per unit
        # ran their drivers near fanout 3.7 and moved the best code to the top of the range.
        for i, k in enumerate(CELLS):
            net = found[fingers[s].format(k=k)][1]
            y_join = plan["gap"] - NEAR - JOIN * i
            for m in (1, -1):
                side = quarter[m, s]
                for x in units[i]:
                    for y in (plan["trackA"], plan["track1"]):
                        tracks.setdefault((m, s, y, net), []).append(x)
                        side.via(x, y, 2, 3)
                    side.via(x, plan["inner_gate"], 2, 3)
                    vertical(side, x, plan["trackA"], plan["inner_gate"])
                side.via(units[i][0], y_join, 3, 5)
                if m == 1:
                    side.label(3, net, units[i][0], (plan["trackA"] + plan["inner_gate"]) / 2)
            horizontal(quarter[1, s], 5, -units[i][0], units[i][0], y_join)
        # V1 onto Metal4 along the gap, and down to the spine on the centre line
        for m, x in v1_taps[s]:
            quarter[m, s].via(x, plan["gap"], 1, 4, wide="y")
        horizontal(quarter[1, s], 4, -columns[-1][0], columns[-1][0], plan["gap"])
        quarter[1, s].via(0.0, plan["gap"], 3, 4)
    # V1 spine down the centre line, on Metal3 under the joins
    quarter[1, 1].rect(METAL[3], -WIRE / 2, WIRE / 2, -plans[-1]["gap"], plans[1]["gap"])
    quarter[1, 1].label(3, "V1", 0.0, 0.0)

    # TRIM PIN INVERTERS (left end of the bottom rows)
    s, plan = -1, plans[-1]
    side = quarter[-1, s]
    for k in range(BITS):
        names = (f"XTN{k}", f"XTP{k}")
        pair = [side.place(variants[whole(name)], tb_x[k], plan["row1" if row == 0 else "row2"], 1 if row == 0 else -1)
                for row, name in enumerate(names)]
        for row, (device, name) in enumerate(zip(pair, names)):
            driver_strips(side, device, name, row + 1)
        pin_x = tb_x[k] + 0.8
        gap_gate(side, pair, reach=[pin_x])
        side.via(pin_x, plan["gap"], 1, 3)
        pin = found[names[0]][1]
        out_x = pair[0].strips[1]
        y = plan["gap"] + FAR + TRACK * k
        for level in (plan["track1"], plan["trackA"]):
            side.via(out_x, level, 2, 3)
        vertical(side, out_x, plan["track1"], y)
        side.via(out_x, y, 3, 4)
        horizontal(quarter[1, s], 4, -out_x, drops[s, k], y)
        # the pin's wire runs up the left edge to its Metal4 track over the top drivers
        y_top = plans[1]["gap"] + FAR + TRACK * k
        quarter[-1, 1].via(pin_x, y_top, 3, 4)
        quarter[-1, 1].rect(METAL[3], pin_x - WIRE / 2, pin_x + WIRE / 2, -plan["gap"], y_top)
        horizontal(quarter[1, 1], 4, -pin_x, drops[1, k], y_top)
        quarter[-1, 1].label(3, pin, pin_x, 0.0)

    # METAL2 TRACKS
    for (m, s, y, net), xs in tracks.items():
        horizontal(quarter[m, s], 2, min(xs), max(xs), y)

    # RAILS, TAPS AND WELLS
    centre = (right_edge - left_edge) / 2
    for s in (1, -1):
        plan, side = plans[s], quarter[1, s]
        for part, net in zip(("near", "far"), rails[s]):
            rail = plan[f"{part}_rail"]
            side.rect(METAL[1], -left_edge, right_edge, *rail)
            side.place(tap_variants[taps[net]], centre, plan[f"{part}_tap"][0], -1)
            side.label(1, net, centre, sum(rail) / 2)
    quarter[1, 1].rect(NWELL, -left_edge, right_edge, plans[1]["inner"][0] - 0.31, plans[1]["gap"])
    quarter[1, -1].rect(NWELL, -left_edge, right_edge, plans[-1]["gap"], plans[-1]["far_tap"][1] + 0.5)
    # both VDD rails and both VSS rails joined at the right edge
    for x, net in zip(supply_x, ("VDD", "VSS")):
        ends = [(s, plans[s][f"{part}_rail"]) for s in (1, -1) for part, rail_net in zip(("near", "far"), rails[s]) if rail_net == net]
        for s, rail in ends:
            for dy in (-0.45, 0.0, 0.45):
                quarter[1, s].via(x, sum(rail) / 2 + dy, 1, 3, wide="y")
        ys = [s * sum(rail) / 2 for s, rail in ends]
        quarter[1, 1].rect(METAL[3], x - 0.4, x + 0.4, min(ys) - 0.6, max(ys) + 0.6)
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(GDS))
    parser.add_argument("--png", help="also draw the layout into this PNG")
    args = parser.parse_args()
    library = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    if args.png:
        picture(args.out, args.png, (1200, 540))


if __name__ == "__main__":
    main()
