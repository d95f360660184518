import math

import gdstk

from kit import METAL, ROOT, extent, label, pcell, place, rect, via, write

NETLIST = ROOT / "netlist/tripler_core_passives.spice"
PLATE_GAP = 2.0    # between GP's and GN's bottom plates, across the centre line
FIELD_GAP = 2.0    # from the bottom plates to the divider
FEED_START = 3.0   # where the feeds' bodies begin, east of the block's west edge
FEED_Y = 18.0      # the feeds' inner edges; their Via4 stays over 1 um from the MIM
DIVIDER_Y = 1.0    # the divider's bodies begin this far from the centre line
SPINE = 0.8        # width of the Metal2 supply spines
TIE_ROWS = {"XTIE3": 3.0, "XTIE2": -3.0, "XTIE1": -5.0, "XTIE0": -7.0}
TAP_Y = -11.5      # the substrate tap, between the last tie and XRBN
PORT_PAD = 1.3     # Metal1 and Metal2 beyond the east heads, for the ports
EAST = -math.pi / 2   # a quarter turn clockwise: a resistor's length runs east


def devices():
    """{name: (nodes, model, w, l)} of the subcircuit, sizes in um."""
    found = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "xX":
            size = dict(word.split("=") for word in words if "=" in word)
            model = next(word for word in words if word in ("cap_cmim", "rppd", "rhigh"))
            nodes = words[1:words.index(model)]
            found[words[0].upper()] = (nodes, model, float(size["w"].rstrip("u")), float(size["l"].rstrip("u")))
    return found


def put(top, cell, x, y, rotation=0.0, mirror=False):
    """The device placed, and its Metal1 heads sorted along its length.

    mirror reflects it about the centre line (y = 0) from where rotation and y would put it.
    """
    if mirror:
        y, rotation = -y, -rotation
    reference = gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror)
    top.add(reference)
    shapes = reference.get_polygons(layer=METAL[1][0], datatype=METAL[1][1])
    found = [tuple(map(tuple, shape.bounding_box())) for shape in shapes]
    along = 0 if rotation else 1
    return sorted(found, key=lambda box: box[0][along])


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("tripler_core_passives")
    found = devices()
    cells = {}
    for name in ("XCCP", "XRBP", "XRU", "XTIE0"):
        _, model, w, l = found[name]
        params = {"w": f"{w:g}u", "l": f"{l:g}u"} if model == "cap_cmim" else {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}
        cells[name] = pcell({"cap_cmim": "cmim"}.get(model, model), **params)
        library.add(cells[name])

    # COUPLING PLATES
    # XCCP north of the centre line and XCCN its mirror image; bottom plates GP and GN on
    # Metal5, top plates V1 joined across the centre line on TopMetal1 at the west edge
    plate = cells["XCCP"]
    (bx0, by0), (bx1, by1) = extent(plate, METAL[5])
    (tx0, ty0), _ = extent(plate, METAL[6])
    width, height = bx1 - bx0, by1 - by0
    place(top, plate, -bx0, PLATE_GAP / 2 - by0)
    place(top, plate, -bx0, -(PLATE_GAP / 2 - by0), x_reflection=True)
    join = PLATE_GAP / 2 + ty0 - by0 + 1.0
    rect(top, METAL[6], tx0 - bx0, -join, tx0 - bx0 + 3.0, join)
    label(top, 6, "V1", tx0 - bx0 + 1.0, 0.0)

    # GATE FEEDS
    # each along the outer edge of its plate: the gate end west, over the plate's corner and
    # down to it on Metal5; the bias end at the east edge
    ports = {}
    for name, mirror in (("XRBP", False), ("XRBN", True)):
        bias, gate = found[name][0][:2]
        west, ports[bias] = put(top, cells["XRBP"], FEED_START, FEED_Y, EAST, mirror)
        (wx0, wy0), (wx1, wy1) = west
        middle = (wy0 + wy1) / 2
        rect(top, METAL[1], 0.6, middle - 0.5, wx1, middle + 0.5)
        via(top, 1, 5, 0.6, middle - 0.5, wx0 - 0.2, middle + 0.5)
        edge = math.copysign(PLATE_GAP / 2 + height - 0.5, middle)
        rect(top, METAL[5], 0.6, edge, wx0 - 0.2, middle + math.copysign(0.5, middle))
        label(top, 5, gate, 0.3, math.copysign(PLATE_GAP / 2 + height / 2, middle))

    # IOUT DIVIDER
    # XRU north and XRL its mirror image, their IOUT heads joined across the centre line
    # and out west on Metal2 between the plates
    x_divider = width + FIELD_GAP
    upper = put(top, cells["XRU"], x_divider, DIVIDER_Y)
    (ux0, _), (ux1, _) = upper[0]
    lower = put(top, cells["XRU"], x_divider, DIVIDER_Y, mirror=True)
    rect(top, METAL[1], ux0, lower[1][0][1], ux1, upper[0][1][1])
    via(top, 1, 2, ux0, -0.4, ux1, 0.4)
    rect(top, METAL[2], 0.0, -0.4, ux1, 0.4)
    label(top, 2, "IOUT", 0.3, 0.0)

    # SUPPLY SPINES
    # Metal2 beside the divider: VDD north to the edge, VSS south to the edge
    spine = (upper[1][1][0] + 1.0, upper[1][1][0] + 1.0 + SPINE)
    reach = {"VDD": [upper[1]], "VSS": [lower[0]]}

    # PIN TIES
    # rows east of the spines: T3's to VDD north of the centre line, the others' to VSS
    # south; the pin ends at the east edge
    x_tie = spine[1] + 1.2
    for name, y in TIE_ROWS.items():
        nodes = found[name][0][:2]
        supply = next(node for node in nodes if node in reach)
        pin = next(node for node in nodes if node != supply)
        west, ports[pin] = put(top, cells["XTIE0"], x_tie, y, EAST)
        reach[supply].append(west)

    # SUPPLY ENDS
    edge_y = max(y for _, (_, y) in ports.values()) + 0.5
    for net, ends in reach.items():
        ys = []
        for (x0, y0), (x1, y1) in ends:
            middle = (y0 + y1) / 2
            rect(top, METAL[1], min(x0, spine[0]), middle - 0.25, max(x1, spine[1]), middle + 0.25)
            via(top, 1, 2, spine[0], middle - 0.25, spine[1], middle + 0.25)
            ys.append(middle)
        outer = math.copysign(edge_y, ys[0])
        rect(top, METAL[2], spine[0], min(ys + [outer]) - 0.25, spine[1], max(ys + [outer]) + 0.25)
        label(top, 2, net, sum(spine) / 2, outer)

    # SUBSTRATE TAP
    # on the VSS spine, below the ties
    tap = pcell("ptap1", w="2u", l="0.78u")
    library.add(tap)
    (ax0, ay0), (ax1, ay1) = extent(tap, METAL[1])
    x = sum(spine) / 2 - (ax0 + ax1) / 2
    place(top, tap, x, TAP_Y)
    via(top, 1, 2, spine[0], TAP_Y + ay0, spine[1], TAP_Y + ay1)

    # PORTS ON THE EAST EDGE
    right = max(x1 for _, (x1, _) in ports.values()) + PORT_PAD
    for net, ((x0, y0), (x1, y1)) in ports.items():
        middle = (y0 + y1) / 2
        rect(top, METAL[1], x0, middle - 0.25, right, middle + 0.25)
        via(top, 1, 2, x1 + 0.2, middle - 0.25, right, middle + 0.25)
        label(top, 2, net, right - 0.3, middle)
    return library


if __name__ == "__main__":
    write(build(), "tripler_core_passives")
