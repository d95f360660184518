import gdstk

from kit import ACTIV, CONT, GATPOLY, METAL, NWELL, ROOT, VIA, boxes, extent, label, pcell, place, rect, via, write

NETLIST = ROOT / "netlist/tripler_buffer.spice"
CELL = "tripler_buffer"

# MP8 is drawn in rows of MN7's finger count, so that every row has the same width and its
# strips line up with MN7's.
ROWS = 5

# RULES KEPT BY HAND
STRIP = 0.16          # source/drain Metal1, as the PCell draws it
PAD = 0.31            # Metal1 around a contact or Via1, square
DRAIN_GAP = 1.0       # activ to activ across an OUTN bar
BAR = 0.5             # OUTN bar height
GATE = 0.36           # activ edge to the gate contacts' centre
BUS = (0.12, 0.54)    # gate poly bus beyond the activ edge
RAIL = 0.75           # activ edge to its rail's Metal1
TAP_CLEAR = 0.9       # activ edge to tap activ: pSD, and ntap1's nBuLay (NBL.f)
TAP = {"ntap1": 1.0, "ptap1": 0.78}   # tap heights; ntap1 at 1 um for NBL.a
TAP_METAL = 0.15      # rail Metal1 beyond its tap
STACK = 2.0           # via stacks up to TopMetal1 (TM1.a 1.64)
CLEAR = 1.2           # C5's bottom plate to the VSS rail
CAP_GAP = 2.0         # between the two capacitors' bottom plates
OUTN_RIGHT = (0.66, 2.46)   # the right OUTN strap beyond the rows, TopMetal1 wide

# STRAPS LEFT OF THE ROWS
VDD_STRAP = (-4.3, -3.3)
PGATE_STRAP = (-2.8, -2.0)
OUTN_LEFT = (-1.3, -0.5)
RESISTOR_X = {"XRB": 2.0, "XRFB": 6.0}   # in the cell, left of the straps


def devices():
    """{name: {parameter: value}} of the subcircuit's devices, sizes in um."""
    found = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "xX":
            found[words[0].upper()] = {key: float(text.rstrip("u")) for key, text in (word.split("=") for word in words if "=" in word)}
    return found


def stack(cell, low, high, x0, y0, x1, y1):
    """A via stack like kit.via, its arrays below TopVia1 kept to three columns.

    Via1 to Via4 arrays of more than three rows and columns ask for wider spacing (V1.b1).
    """
    centre, narrow = (x0 + x1) / 2, min(x1 - x0, 1.5) / 2
    for level in range(low, high):
        if level < 5 and y1 - y0 > 1.5:
            via(cell, level, level + 1, centre - narrow, y0, centre + narrow, y1)
        else:
            via(cell, level, level + 1, x0, y0, x1, y1)
    for level in range(low, high + 1):
        rect(cell, METAL[level], x0, y0, x1, y1)


class Device:
    """A static transistor PCell: its activ box, source/drain strip centres and gate fingers, in its own um."""

    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = extent(cell, ACTIV)
        self.strips = sorted({round((a[0] + b[0]) / 2, 3) for a, b in boxes(cell, METAL[1])})
        self.fingers = sorted({(round(a[0], 3), round(b[0], 3)) for a, b in boxes(cell, GATPOLY)})


class Frame:
    """Drawing in the pair's own coordinates, shifted into the cell."""

    def __init__(self, top, dx, dy):
        self.top, self.dx, self.dy = top, dx, dy

    def rect(self, layer, x0, y0, x1, y1):
        rect(self.top, layer, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def via(self, low, high, x0, y0, x1, y1):
        stack(self.top, low, high, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def box(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        place(self.top, cell, x + self.dx, y + self.dy)

    def label(self, level, text, x, y):
        label(self.top, level, text, x + self.dx, y + self.dy)


def rows(nmos_height, pmos_height):
    """(kind, y0, y1, drain side) of MN7's row and MP8's rows, bottom up; drain side +1 is up.

    MN7 and MP8's first row face each other across the common drain bar at y = 0. MP8's rows
    above it pair up back to back on a VDD rail and face to face on an OUTN bar.
    """
    half = DRAIN_GAP / 2
    found = [("nmos", -half - nmos_height, -half, 1)]
    y = half
    for k in range(ROWS):
        drain = -1 if k % 2 == 0 else 1
        found.append(("pmos", y, y + pmos_height, drain))
        y += pmos_height + (2 * TAP_CLEAR + TAP["ntap1"] if drain < 0 else DRAIN_GAP)
    return found


def build():
    found = devices()
    mn7, mp8 = found["XMN7"], found["XMP8"]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)

    # PCELLS
    nmos = Device(pcell("nmos", w=f"{mn7['w']:g}u", l=f"{mn7['l']:g}u", ng=int(mn7["ng"])))
    pmos = Device(pcell("pmos", w=f"{mp8['w'] / ROWS:g}u", l=f"{mp8['l']:g}u", ng=int(mp8["ng"]) // ROWS))
    if nmos.strips != pmos.strips or nmos.x0 != 0 or pmos.x0 != 0:
        raise ValueError("MN7's and MP8's rows do not line up")
    width = nmos.x1
    taps = {name: pcell(name, w=f"{width:g}u", l=f"{TAP[name]:g}u") for name in TAP}
    caps = {name: pcell("cmim", w=f"{found[name]['w']:g}u", l=f"{found[name]['l']:g}u") for name in ("XC5", "XC4")}
    resistors = {name: pcell("rppd", w=f"{found[name]['w']:g}u", l=f"{found[name]['l']:g}u", b=0)
                 for name in RESISTOR_X}
    for cell in [nmos.cell, pmos.cell, *taps.values(), *caps.values(), *resistors.values()]:
        library.add(cell)

    # CAPACITORS
    # C5 in the lower left corner and C4 to its right, bottom plates level
    plates, x = {}, 0.0
    for name in ("XC5", "XC4"):
        (bx0, by0), (bx1, by1) = extent(caps[name], METAL[5])
        (tx0, ty0), (tx1, ty1) = extent(caps[name], METAL[6])
        place(top, caps[name], x - bx0, -by0)
        plates[name] = {"bottom": (x, 0.0, x + bx1 - bx0, by1 - by0),
                        "top": (x + tx0 - bx0, ty0 - by0, x + tx1 - bx0, ty1 - by0)}
        x += bx1 - bx0 + CAP_GAP
    c5, c4 = plates["XC5"], plates["XC4"]

    # PAIR FRAME
    # on C5, its right strap flush with C5's right edge, beside C4
    plan = rows(nmos.y1 - nmos.y0, pmos.y1 - pmos.y0)
    bottom = plan[0][1]
    ptap = bottom - TAP_CLEAR - TAP["ptap1"]
    vss = (ptap - TAP_METAL, bottom - RAIL)
    right = (width + OUTN_RIGHT[0], width + OUTN_RIGHT[1])
    pair = Frame(top, c5["bottom"][2] - right[1], c5["bottom"][3] + CLEAR - vss[0])
    sources, drains = nmos.strips[0::2], nmos.strips[1::2]

    # ROWS
    # drains to the bar, sources across the gate bus to the rail; the gate bus on the source
    # side, contacted between the source strips
    bars, gates = [], {"nmos": [], "pmos": []}
    for kind, y0, y1, drain in plan:
        device = nmos if kind == "nmos" else pmos
        pair.place(device.cell, 0.0, y0 - device.y0)
        drain_edge, source_edge = (y1, y0) if drain > 0 else (y0, y1)
        out = -drain
        bar = round(drain_edge + drain * DRAIN_GAP / 2, 3)
        if bar not in bars:
            bars.append(bar)
        for x in drains:
            pair.rect(METAL[1], x - STRIP / 2, min(drain_edge, bar), x + STRIP / 2, max(drain_edge, bar))
        reach = source_edge + out * (RAIL + 0.1)
        for x in sources:
            pair.rect(METAL[1], x - STRIP / 2, min(source_edge, reach), x + STRIP / 2, max(source_edge, reach))
        bus = sorted(source_edge + out * edge for edge in BUS)
        pair.rect(GATPOLY, device.fingers[0][0], bus[0], device.fingers[-1][1], bus[1])
        gate_y = source_edge + out * GATE
        for x in drains:
            pair.box(CONT, x, gate_y, 0.16)
            pair.box(METAL[1], x, gate_y, PAD)
            pair.box(VIA[1], x, gate_y, 0.19)
        gates[kind].append(gate_y)

    # SUPPLY RAILS AND TAPS
    # VDD rails joined on Metal3 left of the rows
    vdd = []
    for kind, y0, y1, drain in plan:
        if kind == "pmos" and drain < 0:
            tap = y1 + TAP_CLEAR
            pair.place(taps["ntap1"], 0.0, tap)
            rail = (y1 + RAIL, tap + TAP["ntap1"] + TAP_METAL)
            pair.rect(METAL[1], VDD_STRAP[0], rail[0], width + 0.2, rail[1])
            pair.via(1, 3, VDD_STRAP[0], rail[0], VDD_STRAP[1], rail[1])
            vdd.append(rail)
    pair.rect(METAL[3], VDD_STRAP[0], vdd[0][0], VDD_STRAP[1], vdd[-1][1])
    pair.rect(NWELL, -0.4, DRAIN_GAP / 2 - 0.31, width + 0.4, vdd[-1][1] + 0.35)
    pair.place(taps["ptap1"], 0.0, ptap)
    pair.rect(METAL[1], -0.2, vss[0], width + 0.2, vss[1])

    # OUTN
    # bars joined by straps at both ends; the right one rises to C4's top plate
    for bar in bars:
        pair.via(1, 2, OUTN_LEFT[0], bar - BAR / 2, right[1], bar + BAR / 2)
        pair.via(2, 3, OUTN_LEFT[0], bar - BAR / 2, OUTN_LEFT[1], bar + BAR / 2)
    low, high = min(bars) - BAR / 2, max(bars) + BAR / 2
    pair.rect(METAL[3], OUTN_LEFT[0], low, OUTN_LEFT[1], high)
    pair.via(2, 6, right[0], low, right[1], high)
    pair.rect(METAL[6], right[0], low, c4["top"][0] + 0.5 - pair.dx, high)

    # IN
    # MN7's gate line fed from its middle, straight up from C5's top plate
    gate_y = gates["nmos"][0]
    pair.rect(METAL[2], drains[0] - PAD / 2, gate_y - PAD / 2, drains[-1] + PAD / 2, gate_y + PAD / 2)
    middle = width / 2
    pair.via(2, 6, middle - STACK / 2, gate_y - STACK / 2, middle + STACK / 2, gate_y + STACK / 2)
    pair.rect(METAL[6], middle - STACK / 2, c5["top"][3] - 0.5 - pair.dy, middle + STACK / 2, gate_y)

    # PGATE
    # MP8's gate lines joined left of the rows, down to C5's bottom plate
    for gate_y in gates["pmos"]:
        pair.rect(METAL[2], PGATE_STRAP[0], gate_y - PAD / 2, drains[-1] + PAD / 2, gate_y + PAD / 2)
        pair.via(2, 3, PGATE_STRAP[0], gate_y - 0.2, PGATE_STRAP[1], gate_y + 0.2)
    landing = c5["bottom"][3] - pair.dy
    pair.via(3, 5, PGATE_STRAP[0], landing - 0.45, PGATE_STRAP[1], landing + 0.55)
    pair.rect(METAL[3], PGATE_STRAP[0], landing - 0.45, PGATE_STRAP[1], max(gates["pmos"]) + PAD / 2)

    # RESISTORS
    # upright left of the straps, level, Rfb's upper head on bar c
    heads = {name: sorted(boxes(resistors[name], METAL[1]), key=lambda box: box[0][1]) for name in resistors}
    bar_c = max(bars) + pair.dy
    (_, head_low), (_, head_high) = heads["XRFB"][1]
    origin = bar_c - (head_low + head_high) / 2
    for name, x0 in RESISTOR_X.items():
        place(top, resistors[name], x0, origin)
    foot = origin + heads["XRFB"][0][1][1]
    ports = {}
    for name, x0 in RESISTOR_X.items():
        (ax0, ay0), (ax1, ay1) = heads[name][1]
        centre, upper = x0 + (ax0 + ax1) / 2, origin + (ay0 + ay1) / 2
        via(top, 1, 2, x0 + ax0, upper - BAR / 2, x0 + ax1, upper + BAR / 2)
        if name == "XRFB":
            # OUTN along bar c's Metal2, under the straps; FEEDBACK up to TopMetal1
            rect(top, METAL[2], x0 + ax0, upper - BAR / 2, OUTN_LEFT[0] + pair.dx, upper + BAR / 2)
            stack(top, 1, 6, centre - STACK / 2, foot - STACK, centre + STACK / 2, foot)
            ports["FEEDBACK"] = (6, centre, foot - STACK / 2)
        else:
            # VBPB out to the left edge; PGATE down onto C5's bottom plate
            rect(top, METAL[2], 0.0, upper - BAR / 2, x0 + ax1, upper + BAR / 2)
            stack(top, 1, 5, centre - STACK / 2, foot - STACK, centre + STACK / 2, foot)
            rect(top, METAL[5], centre - STACK / 2, c5["bottom"][3] - 0.3, centre + STACK / 2, foot - STACK)
            ports["VBPB"] = (2, 0.3, upper)

    # PORTS
    label(top, 6, "IN", c5["top"][0] + 1.0, (c5["top"][1] + c5["top"][3]) / 2)
    for name, (level, x, y) in ports.items():
        label(top, level, name, x, y)
    label(top, 5, "RFOUT", c4["bottom"][2] - 0.3, (c4["bottom"][1] + c4["bottom"][3]) / 2)
    pair.label(3, "VDD", sum(VDD_STRAP) / 2, vdd[-1][1] - 0.3)
    pair.label(1, "VSS", width / 4, sum(vss) / 2)
    pair.label(6, "OUTN", sum(right) / 2, (low + high) / 2)
    pair.label(3, "PGATE", sum(PGATE_STRAP) / 2, landing + 1.0)
    return library


if __name__ == "__main__":
    write(build(), CELL)
