import math

import gdstk

from kit import ACTIV, CONT, GATPOLY, METAL, NWELL, ROOT, boxes, devices, extent, grid, label, pcell, place, rect, stack, write

NETLIST = ROOT / "netlist/tripler_bias.spice"
CELL = "tripler_bias"
BODY = (128, 0)      # a kit resistor's body

# SPACINGS
RAIL = 1.2           # height of the VSS rail
TAP_CLEAR = 0.9      # tap activ to transistor activ: pSD, and NBL.f for ntap1's nBuLay
RES_CLEAR = 0.6      # an rppd's implant to the NWell band and to other devices
PLATE_GAP = 1.0      # between Metal5 plates of different nets
PAD = 1.7            # a stack up to TopMetal1, which is 1.64 um wide at least
GAP = 1.0            # between the parts of a column


def kit_cell(model, size):
    """The kit PCell of one schematic device."""
    if model == "cap_cmim":
        return pcell("cmim", w=f"{size['w']:g}u", l=f"{size['l']:g}u")
    if model == "rppd":
        return pcell("rppd", w=f"{size['w']:g}u", l=f"{size['l']:g}u", b=int(size["b"]))
    return pcell(model.removeprefix("sg13_lv_"), w=f"{size['w']:g}u", l=f"{size['l']:g}u", ng=int(size["ng"]))


# DRAWING
class Placed:
    """A static PCell in the top cell, its boxes given as (x0, y0, x1, y1) in the top cell's um."""

    def __init__(self, top, cell, x, y, layer, rotation=0):
        """The cell placed so that the lower left corner of its extent on layer lands at (x, y)."""
        self.cell, self.rotation, self.x, self.y = cell, rotation, 0.0, 0.0
        x0, y0, _, _ = self.extent(layer)
        self.x, self.y = x - x0, y - y0
        place(top, cell, self.x, self.y, rotation=math.radians(rotation))

    def point(self, x, y):
        c, s = round(math.cos(math.radians(self.rotation))), round(math.sin(math.radians(self.rotation)))
        return x * c - y * s + self.x, x * s + y * c + self.y

    def box(self, corners):
        (x0, y0), (x1, y1) = self.point(*corners[0]), self.point(*corners[1])
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def boxes(self, layer):
        return sorted({tuple(round(v, 4) for v in self.box(b)) for b in boxes(self.cell, layer)})

    def extent(self, layer):
        return self.box(extent(self.cell, layer))


def diode(top, cell, centre, bottom, side, rail):
    """A transistor centred on x, its activ's lower edge at y bottom, gates and drains joined on a bar
    beyond the activ on side (+1 above, -1 below); the sources run to the rail's edge at y rail.
    Returns the Metal1 bar."""
    (left, _), (right, _) = extent(cell, ACTIV)
    mos = Placed(top, cell, centre - (right - left) / 2, bottom, ACTIV)
    _, y0, _, y1 = mos.extent(ACTIV)
    strips = sorted({round((b[0] + b[2]) / 2, 4) for b in mos.boxes(METAL[1])})
    fingers = sorted({round((b[0] + b[2]) / 2, 4) for b in mos.boxes(GATPOLY)})
    edge, back = (y1, y0) if side > 0 else (y0, y1)
    span = lambda a, b: sorted((edge + side * a, edge + side * b))
    poly, metal = span(0.18, 0.58), span(0.22, 0.54)
    rect(top, GATPOLY, fingers[0] - 0.15, poly[0], fingers[-1] + 0.15, poly[1])
    middle = edge + side * 0.38
    for x in fingers:
        rect(top, CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    bar = (fingers[0] - 0.18, metal[0], fingers[-1] + 0.18, metal[1])
    rect(top, METAL[1], *bar)
    for i, x in enumerate(strips):
        # strips alternate source and drain, a source first
        ends = (edge - side * 0.1, edge + side * 0.3) if i % 2 else (back + side * 0.1, rail)
        rect(top, METAL[1], x - 0.08, min(ends), x + 0.08, max(ends))
    return bar


def terminals(resistor):
    """A resistor's two Metal1 heads, lower (or left) first."""
    return resistor.boxes(METAL[1])


def build():
    found = devices(NETLIST, CELL)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)
    cells, made = {}, {}
    for name, (_, model, size) in found.items():
        cell = kit_cell(model, size)
        cells[name] = made.setdefault(cell.name, cell)
    library.add(*made.values())
    length = {name: found[name][2]["l"] for name in ("XR1", "XR2", "XR3")}
    size = {}
    for name in ("XC1", "XC2", "XC3"):
        (x0, y0), (x1, y1) = extent(cells[name], METAL[5])
        size[name] = (x1 - x0, y1 - y0)

    # HEIGHTS
    # XR2, the longest resistor, spans from the VSS rail up to its replica under the VDD rail
    body = RAIL + 0.8                                   # the lower end of XR2's body
    body_top = body + length["XR2"]
    pmos_bottom = body_top + 0.61 + RES_CLEAR + 0.31
    pmos_top = pmos_bottom + found["XM2"][2]["w"] / found["XM2"][2]["ng"]
    ntap = pmos_top + TAP_CLEAR                         # ntap1 activ's lower edge
    height = ntap + 1.0 + 0.31
    well = pmos_bottom - 0.31
    vdd_rail = (pmos_top + 0.5, height)
    plate_top = body_top - 0.2                          # Metal5 of C2 and C3
    stack_top = body_top - 0.2                          # the stacks beside the replicas' upper ends
    nmos_bottom = 0.21 + 0.78 + TAP_CLEAR

    # COLUMNS
    # left to right: VBP stack, XR2 under XM2, C2 over C1, XM1 and XR3 under XM3 with the VBPB and
    # VBN stacks, C3 over XR1
    x_vbp = 0.4
    x_r2 = x_vbp + PAD + GAP + 0.18                    # XR2's body
    x_c2 = x_r2 + 1.0 + 0.18 + GAP                     # C2 over C1
    x_r3 = x_c2 + size["XC2"][0] + GAP + 0.18 + 0.3    # XR3's body
    x_stack = x_r3 + 1.0 + 0.18 + GAP
    x_c3 = x_stack + PAD + GAP                         # C3
    width = x_c3 + size["XC3"][0] + 0.5

    # RAILS, TAPS AND WELL
    rect(top, METAL[1], 0, 0, width, RAIL)
    tap = pcell("ptap1", w=f"{width - 1.0:.2f}u", l="0.78u")
    library.add(tap)
    Placed(top, tap, 0.5, 0.21, ACTIV)
    rect(top, METAL[1], 0, vdd_rail[0], width, vdd_rail[1])
    tap = pcell("ntap1", w=f"{width - 1.0:.2f}u", l="1u")
    library.add(tap)
    Placed(top, tap, 0.5, ntap, ACTIV)
    rect(top, NWELL, 0, well, width, height)

    # PMOS REPLICAS
    # each resistor hangs below its replica; the filter's top plate reaches the stack beside them
    outputs = {}
    for resistor_name, mos_name, x_body, x_pad in (("XR2", "XM2", x_r2, x_vbp), ("XR3", "XM3", x_r3, x_stack)):
        resistor = Placed(top, cells[resistor_name], x_body, body_top - length[resistor_name], BODY)
        low, high = terminals(resistor)
        centre = x_body + 0.5
        bar = diode(top, cells[mos_name], centre, pmos_bottom, -1, vdd_rail[0] + 0.1)
        rect(top, METAL[1], centre - 0.3, high[1], centre + 0.3, bar[3])
        stack(top, 1, 6, x_pad, stack_top - PAD, x_pad + PAD, stack_top)
        near = x_pad + PAD - 0.6 if x_pad < x_body else x_pad
        rect(top, METAL[1], near, stack_top - 0.6, near + 0.6, high[3])
        rect(top, METAL[1], min(near, high[2] - 0.1), high[1], max(near + 0.6, high[0] + 0.1), high[3])
        outputs[found[mos_name][0][0]] = (x_pad, stack_top - PAD, x_pad + PAD, stack_top)
        if resistor_name == "XR2":
            rect(top, METAL[1], low[0], 0, low[2], low[3])
        else:
            # XR3's lower end to the VSS rail on Metal2, past XM1
            x = centre
            rect(top, METAL[1], x - 0.3, low[1] - 0.6, x + 0.3, low[3])
            stack(top, 1, 2, x - 0.3, low[1] - 0.6, x + 0.3, low[1])
            rect(top, METAL[2], x - 0.3, 0.3, x + 0.3, low[1])
            stack(top, 1, 2, x - 0.3, 0.3, x + 0.3, 0.9)

    # VBN REPLICA
    # XM1 on the VSS rail below XR3; XR1 lies under C3, from VBN to C3's VDD plate
    x_m1 = x_r3 + 0.5
    bar = diode(top, cells["XM1"], x_m1, nmos_bottom, 1, RAIL - 0.1)
    vbn = (x_stack + 0.4, nmos_bottom, x_stack + 0.4 + PAD, nmos_bottom + PAD)
    stack(top, 1, 6, *vbn)
    rect(top, METAL[1], bar[0], bar[1], vbn[0] + 0.1, bar[3])
    resistor = Placed(top, cells["XR1"], vbn[2] + GAP + 0.61, nmos_bottom + 0.35, BODY, rotation=90)
    left, right = sorted(terminals(resistor))
    rect(top, METAL[1], vbn[2] - 0.1, left[1], left[2], left[3])
    supply = (right[0] - 0.1, right[1], right[0] + 1.9, right[3] + 0.9)
    outputs["VBN"] = vbn

    # FILTERS
    # C2 over C1 beside XR2, C3 beside XR3; each Metal5 plate reaches its rail, each top plate a stack
    plates = {}
    for name, x, y in (("XC2", x_c2, plate_top - size["XC2"][1]),
                       ("XC1", x_c2, plate_top - size["XC2"][1] - PLATE_GAP - size["XC1"][1]),
                       ("XC3", x_c3, plate_top - size["XC3"][1])):
        capacitor = Placed(top, cells[name], x, y, METAL[5])
        plates[name] = (capacitor.extent(METAL[5]), capacitor.extent(METAL[6]))
    # bottom plates
    metal, _ = plates["XC1"]
    rect(top, METAL[5], metal[0], 0.2, metal[2], metal[3])
    stack(top, 1, 5, metal[0] + 1.0, 0.2, metal[2] - 1.0, RAIL - 0.2)
    for name in ("XC2", "XC3"):
        metal, _ = plates[name]
        rect(top, METAL[5], metal[0], metal[1], metal[2], height - 0.2)
        stack(top, 1, 5, metal[0] + 1.0, vdd_rail[0] + 0.2, metal[2] - 1.0, height - 0.2)
    metal, _ = plates["XC3"]
    rect(top, METAL[5], supply[0], supply[1], supply[2], metal[1] + 1.0)
    stack(top, 1, 5, *supply)
    # top plates
    for name, net in (("XC1", "VBN"), ("XC2", "VBP"), ("XC3", "VBPB")):
        _, plate = plates[name]
        pad = outputs[net]
        rect(top, METAL[6], min(plate[0], pad[0]), pad[1], max(plate[2], pad[2]), pad[3])

    # PORTS
    # supplies on their Metal1 rails; each output on TopMetal1 out to the side nearest it
    label(top, 1, "VSS", width / 2, RAIL / 2)
    label(top, 1, "VDD", width / 2, sum(vdd_rail) / 2)
    pad = outputs["VBP"]
    rect(top, METAL[6], 0, pad[1], pad[2], pad[3])
    label(top, 6, "VBP", PAD / 2, (pad[1] + pad[3]) / 2)
    pad = outputs["VBN"]
    rect(top, METAL[6], pad[0], 0, pad[2], pad[3])
    label(top, 6, "VBN", (pad[0] + pad[2]) / 2, PAD / 2)
    pad = outputs["VBPB"]
    rect(top, METAL[6], pad[0], pad[1], pad[2], height)
    label(top, 6, "VBPB", (pad[0] + pad[2]) / 2, height - PAD / 2)
    return library


if __name__ == "__main__":
    write(build(), CELL)
