import gdstk

from kit import ACTIV, CONT, GATPOLY, METAL, ROOT, boxes, devices, extent, grid, label, pcell, place, rect, stack, write

NETLIST = ROOT / "netlist/tripler_decap.spice"
CELL = "tripler_decap"
BODY = (128, 0)      # a kit resistor's body

# TILES
# Every transistor is drawn as tiles of one PCell in parallel, which LVS merges back into the
# schematic's device; XM1 in one PCell would be a row of fingers 1.1 mm long.
TILE_FINGERS = 40
COLUMNS = 2

# ROWS
# A pair of tiles faces a shared gate bar; pairs are parted by VSS bars over a substrate tap.
GATE_ZONE = 0.76     # between a pair's activs: finger ends, the poly bar and their spacings
TAP_ZONE = 1.58      # between pairs: a 0.78 um ptap1 with 0.4 um either side
TAP_HEIGHT = 0.78
EDGE_ZONE = 3.0      # the bottom and top VSS bars, under the supply buses
COLUMN_GAP = 1.0
RES_CLEAR = 0.3      # the damping resistor's Metal1 to the VSS bars on either side of it
RES_STACK = 0.6      # height of the stack at each end of the damping resistor

# STRAPS
# VSS on Metal2 and the gate nets on Metal3, alternating across the block
STRAP = 3.0
PITCH = 14.0


# DRAWING
class Tile:
    """One tile's PCell: its activ, the centres of its strips and the x spans of its fingers."""

    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = extent(cell, ACTIV)
        self.strips = sorted({round((a[0] + b[0]) / 2, 4) for a, b in boxes(cell, METAL[1])})
        self.fingers = sorted({(round(a[0], 4), round(b[0], 4)) for a, b in boxes(cell, GATPOLY)})
        self.width, self.height = self.x1 - self.x0, self.y1 - self.y0


def tile_row(top, tile, x, y, facing):
    """One row of tiles with their activ's lower edge at y; facing +1 puts the gate bar above, -1 below.

    Each strip, a source or a drain, is on VSS and reaches the VSS bar on the side away from
    the gate bar. Returns the y span of the gate bar's Metal1.
    """
    edge, back = (y + tile.height, y) if facing > 0 else (y, y + tile.height)
    span = lambda a, b: sorted((edge + facing * a, edge + facing * b))
    poly, metal = span(0.18, 0.58), span(0.22, 0.54)
    middle = edge + facing * 0.38
    for column in range(COLUMNS):
        left = x + column * (tile.width + COLUMN_GAP)
        if facing > 0:
            place(top, tile.cell, left - tile.x0, y - tile.y0)
        else:
            place(top, tile.cell, left - tile.x0, y + tile.y1, x_reflection=True)
        fingers = [(left + a - tile.x0, left + b - tile.x0) for a, b in tile.fingers]
        rect(top, GATPOLY, fingers[0][0], poly[0], fingers[-1][1], poly[1])
        for a, b in fingers:
            centre = (a + b) / 2
            # two contacts on each 1 um finger
            for dx in (-0.17, 0.17) if b - a >= 0.64 else (0.0,):
                rect(top, CONT, centre + dx - 0.08, middle - 0.08, centre + dx + 0.08, middle + 0.08)
        for strip in tile.strips:
            centre = left + strip - tile.x0
            outward = sorted((back, back - facing * 0.1))
            rect(top, METAL[1], centre - 0.08, outward[0], centre + 0.08, outward[1])
    rect(top, METAL[1], x + tile.fingers[0][0] - tile.x0, metal[0],
         x + (COLUMNS - 1) * (tile.width + COLUMN_GAP) + tile.fingers[-1][1] - tile.x0, metal[1])
    return metal


def build():
    found = devices(NETLIST, CELL)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)

    # TILES
    # XM1 and XM2 in tiles of the same finger width and length, whole pairs of rows of them
    share = {}
    for name in ("XM1", "XM2"):
        nodes, model, size = found[name]
        finger = size["w"] / size["ng"]
        tiles = int(size["ng"]) // TILE_FINGERS
        if tiles * TILE_FINGERS != size["ng"] or tiles % (2 * COLUMNS):
            raise ValueError(f"{name}'s {size['ng']:g} fingers are no whole number of pairs of tile rows")
        share[name] = (nodes[1], tiles // (2 * COLUMNS), finger, size["l"])
    fingers = {(finger, length) for _, _, finger, length in share.values()}
    if len(fingers) != 1:
        raise ValueError("the two shares' fingers differ; each needs a tile of its own")
    ((finger, length),) = fingers
    tile = Tile(pcell("nmos", w=f"{finger * TILE_FINGERS:g}u", l=f"{length:g}u", ng=TILE_FINGERS))
    library.add(tile.cell)
    _, resistor_model, resistor_size = found["XR1"]
    resistor = pcell(resistor_model, w=f"{resistor_size['w']:g}u", l=f"{resistor_size['l']:g}u")
    library.add(resistor)
    (body_x0, body_y0), (body_x1, body_y1) = extent(resistor, BODY)
    low_head, high_head = sorted(boxes(resistor, METAL[1]), key=lambda box: box[0][1])
    head = body_y0 - low_head[0][1]                   # a head's Metal1 beyond the body
    resistor_height = 2 * (RES_CLEAR + RES_STACK + head) + body_y1 - body_y0
    width = 2 * 0.5 + COLUMNS * tile.width + (COLUMNS - 1) * COLUMN_GAP
    x = 0.5

    # ROWS
    # bottom to top: the VDD share (XM1), the damping resistor, the damped share (XM2)
    vss_bars = [(0.0, EDGE_ZONE)]
    gate_bars = {share["XM1"][0]: [], share["XM2"][0]: []}
    y = EDGE_ZONE
    for name in ("XM1", "XM2"):
        net, pairs, _, _ = share[name]
        for pair in range(pairs):
            gate_bars[net].append(tile_row(top, tile, x, y, 1))
            gate_bars[net].append(tile_row(top, tile, x, y + tile.height + GATE_ZONE, -1))
            y += 2 * tile.height + GATE_ZONE
            if pair < pairs - 1:
                vss_bars.append((y, y + TAP_ZONE))
                y += TAP_ZONE
        if name == "XM1":
            vss_bars.append((y, y + TAP_ZONE))
            resistor_row = (y + TAP_ZONE, y + TAP_ZONE + resistor_height)
            vss_bars.append((resistor_row[1], resistor_row[1] + TAP_ZONE))
            y = resistor_row[1] + TAP_ZONE
    vss_bars.append((y, y + EDGE_ZONE))
    height = y + EDGE_ZONE

    # VSS BARS AND TAPS
    tap = pcell("ptap1", w=f"{width - 1.0:.2f}u", l=f"{TAP_HEIGHT:g}u")
    library.add(tap)
    (tap_x, tap_y), _ = extent(tap, ACTIV)
    for y0, y1 in vss_bars:
        rect(top, METAL[1], 0.0, y0, width, y1)
        place(top, tap, 0.5 - tap_x, (y0 + y1 - TAP_HEIGHT) / 2 - tap_y)

    # STRAPS
    # across the block, each VSS strap between two gate straps; VDD's stop at the resistor row,
    # where a Metal3 bar joins them and the resistor's lower end, and the damped share's begin
    # at the bar that joins its upper end
    count = round(width / PITCH)
    pitch = width / count
    vss_straps = [grid(pitch * (k + 0.25)) for k in range(count)]
    gate_straps = [grid(pitch * (k + 0.75)) for k in range(count)]
    for centre in vss_straps:
        rect(top, METAL[2], centre - STRAP / 2, 0.0, centre + STRAP / 2, height)
        for y0, y1 in vss_bars:
            stack(top, 1, 2, centre - STRAP / 2, y0 + 0.1, centre + STRAP / 2, y1 - 0.1)
    rect(top, METAL[2], 0.0, 0.0, width, EDGE_ZONE)
    rect(top, METAL[2], 0.0, height - EDGE_ZONE, width, height)
    vdd, damped = share["XM1"][0], share["XM2"][0]
    lower_bar = (resistor_row[0] - TAP_ZONE, resistor_row[0] + RES_CLEAR + RES_STACK)
    upper_bar = (resistor_row[1] - RES_CLEAR - RES_STACK, resistor_row[1] + TAP_ZONE)
    rect(top, METAL[3], 0.0, 0.0, width, EDGE_ZONE)
    rect(top, METAL[3], 0.0, lower_bar[0], width, lower_bar[1])
    rect(top, METAL[3], 0.0, upper_bar[0], width, upper_bar[1])
    for centre in gate_straps:
        rect(top, METAL[3], centre - STRAP / 2, 0.0, centre + STRAP / 2, lower_bar[1])
        rect(top, METAL[3], centre - STRAP / 2, upper_bar[0], centre + STRAP / 2, gate_bars[damped][-1][1])
        for net in (vdd, damped):
            for y0, y1 in gate_bars[net]:
                stack(top, 1, 3, centre - STRAP / 2, y0, centre + STRAP / 2, y1)

    # DAMPING RESISTOR
    # in the resistor row under the gate strap nearest the middle; its lower head is stacked onto
    # VDD's Metal3 bar, its upper head onto the damped share's
    centre = min(gate_straps, key=lambda strap: abs(strap - width / 2))
    dx = centre - (body_x0 + body_x1) / 2
    dy = resistor_row[0] + RES_CLEAR + RES_STACK + head - body_y0
    place(top, resistor, dx, dy)
    (x0, _), (x1, y1) = low_head
    bottom = resistor_row[0] + RES_CLEAR
    rect(top, METAL[1], x0 + dx, bottom, x1 + dx, y1 + dy)
    stack(top, 1, 3, x0 + dx, bottom, x1 + dx, bottom + RES_STACK)
    (x0, y0), (x1, _) = high_head
    ceiling = resistor_row[1] - RES_CLEAR
    rect(top, METAL[1], x0 + dx, y0 + dy, x1 + dx, ceiling)
    stack(top, 1, 3, x0 + dx, ceiling - RES_STACK, x1 + dx, ceiling)

    # PORTS
    # both supplies along the bottom edge, VSS on Metal2 under VDD on Metal3
    label(top, 2, "VSS", width / 2, EDGE_ZONE / 2)
    label(top, 3, vdd, width / 2, EDGE_ZONE / 2)
    return library


if __name__ == "__main__":
    write(build(), CELL)
