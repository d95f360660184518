import re

import gdstk

from kit import CUT, CUT_SPACE, ENCLOSE, METAL, ROOT, VIA, boxes, extent, label, pcell, place, rect, write

NETLIST = ROOT / "netlist/tripler_input.spice"
TILE_GAP = 2.0     # between the tiles' own bottom plates, filled with Metal5
COLUMN_GAP = 3.0   # from the bottom plate's edge to the termination column
# V1's joint between R1's and R2's bodies. Above 2.26 um its TopMetal1 comes within 0.6 um
# of the tiles' MIM corners (SG13G2 layout rules, MIM.e).
JOINT = 2.2
PAD = 3.0          # Metal1 and Metal2 beyond each supply head, for the Via1 array
TAP_GAP = 1.5      # from the VSS pad's edge to the tap's Metal1
ARRAY_SPACE = 0.29  # Via1 to Via4 columns in arrays over 3 by 3 (SG13G2 layout rules, V1.b1)


def sizes():
    """{name: (w, l)} of C1's tiles and of the termination arms, in um, from the schematic."""
    text = NETLIST.read_text()
    found = {name: (float(w), float(l)) for name, w, l in
             re.findall(r"(?m)^(X[CR]\d)\s.*?(?:cap_cmim|rppd) w=([\d.]+)u l=([\d.]+)u", text)}
    if len(found) != 6:
        raise ValueError(f"{NETLIST.name}: expected four tiles and two arms, found {sorted(found)}")
    return found


def via(cell, low, high, x0, y0, x1, y1):
    """Cuts from metal low up to metal high over the box, each level's metal covering it."""
    for level in range(low, high + 1):
        rect(cell, METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        size, margin = CUT[level], max(ENCLOSE[level], ENCLOSE[level + 1])
        across = CUT_SPACE[level] if level == 5 else ARRAY_SPACE
        columns = int((x1 - x0 - 2 * margin + across) // (size + across))
        rows = int((y1 - y0 - 2 * margin + CUT_SPACE[level]) // (size + CUT_SPACE[level]))
        if columns < 1 or rows < 1:
            raise ValueError(f"a via from metal {level} at ({x0}, {y0}) is too small for one cut")
        left = (x0 + x1 - columns * size - (columns - 1) * across) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * CUT_SPACE[level]) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + across), bottom + j * (size + CUT_SPACE[level])
                rect(cell, VIA[level], x, y, x + size, y + size)


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("tripler_input")
    size = sizes()

    # COUPLING TILES
    # 2x2 on one Metal5 bottom plate (RFIN, west); the top plates are joined on TopMetal1
    w, l = size["XC1"]
    tile = pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    library.add(tile)
    (bx0, by0), (bx1, by1) = extent(tile, METAL[5])
    (tx0, ty0), (tx1, ty1) = extent(tile, METAL[6])
    pitch = bx1 - bx0 + TILE_GAP
    for i in range(2):
        for j in range(2):
            place(top, tile, i * pitch - bx0, j * pitch - by0)
    plate = pitch + bx1 - bx0
    rect(top, METAL[5], 0, 0, plate, plate)
    gap = (tx1 - bx0, pitch + tx0 - bx0)   # the TopMetal1 gap between tiles
    rect(top, METAL[6], tx0 - bx0, gap[0], plate - (bx1 - tx1), gap[1])
    rect(top, METAL[6], gap[0], tx0 - bx0, gap[1], plate - (by1 - ty1))
    middle = plate / 2

    # TERMINATION ARMS
    # one column east of the plates: R1 north, R2 mirrored south, their V1 heads facing
    # across a joint on the middle line, VDD out at the north end and VSS at the south end
    w, l = size["XR1"]
    arm = pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0")
    library.add(arm)
    (hx0, hy0), (hx1, hy1) = min(boxes(arm, METAL[1]), key=lambda box: box[0][1])   # the head at y < 0
    x0 = plate + COLUMN_GAP
    r1, r2 = middle + JOINT / 2, middle - JOINT / 2      # R1's body bottom, R2's body top
    place(top, arm, x0, r1)
    place(top, arm, x0, r2, x_reflection=True)
    head = (x0 + hx0, x0 + hx1)

    # V1 JOINT
    # R1's lower head to R2's upper head on Metal1, up to TopMetal1 and west to the top plates
    joint = (r2 - hy1, r1 + hy1)
    via(top, 1, 6, head[0], joint[0], head[1], joint[1])
    rect(top, METAL[6], plate - pitch / 2, joint[0], head[1], joint[1])

    # SUPPLY ENDS
    # R1's upper head up to Metal2 for VDD, R2's lower head likewise for VSS
    ends = {}
    for net, outward, base in (("VDD", 1, r1 + l), ("VSS", -1, r2 - l)):
        inner = base + outward * (-hy1)      # the head's edge toward the body
        outer = base + outward * (-hy0)
        pad = (outer, outer + outward * PAD)
        rect(top, METAL[1], head[0], inner, head[1], pad[1])
        low, high = sorted((pad[0] + outward * 0.1, pad[1]))
        via(top, 1, 2, head[0], low, head[1], high)
        label(top, 2, net, head[1] - 0.5, sum(pad) / 2)
        ends[net] = pad

    # SUBSTRATE TAP
    # south of the VSS pad, joined to it on Metal1
    y = ends["VSS"][1] - TAP_GAP
    tap = pcell("ptap1", w=f"{head[1] - head[0]:g}u", l="0.78u")
    library.add(tap)
    (ax0, ay0), (ax1, ay1) = extent(tap, METAL[1])
    place(top, tap, head[0], y - ay1)
    rect(top, METAL[1], head[0] + ax0, y - ay1 + ay0, head[0] + ax1, ends["VSS"][1])
    right = head[1]

    # PORTS
    label(top, 5, "RFIN", 0.5, middle)
    label(top, 6, "V1", right - 1.0, middle)
    return library


if __name__ == "__main__":
    write(build(), "tripler_input")
