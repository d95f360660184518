import re

import gdstk

from kit import METAL, ROOT, extent, label, pcell, place, rect, write

NETLIST = ROOT / "netlist/tripler_hpf.spice"
GAP = 3.0    # between the two capacitors' bottom plates, joined across it on Metal5


def sizes():
    """{name: w} of the square capacitors, in um, from the schematic."""
    text = NETLIST.read_text()
    return {name: float(w) for name, w in re.findall(r"(?m)^(XC\d)\s.*?cap_cmim w=([\d.]+)u", text)}


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("tripler_hpf")
    width = sizes()

    # PLATES
    # C2 on the left, C3 on the right; their Metal5 bottom plates, MIDDLE, face each other
    x = 0.0
    plates = {}
    for name in ("XC2", "XC3"):
        cell = pcell("cmim", w=f"{width[name]:g}u", l=f"{width[name]:g}u")
        library.add(cell)
        (bx0, by0), (bx1, by1) = extent(cell, METAL[5])
        place(top, cell, x - bx0, -by0)
        plates[name] = (x, 0.0, x + bx1 - bx0, by1 - by0)
        x += bx1 - bx0 + GAP
    left, right = plates["XC2"], plates["XC3"]
    rect(top, METAL[5], left[2] - 1.0, 0.0, right[0] + 1.0, min(left[3], right[3]))

    # PORTS
    # top plates on TopMetal1, bottom plates on Metal5; the substrate under them is VSS
    label(top, 6, "IN", (left[0] + left[2]) / 2, (left[1] + left[3]) / 2)
    label(top, 6, "OUT", (right[0] + right[2]) / 2, (right[1] + right[3]) / 2)
    label(top, 5, "MIDDLE", (left[2] + right[0]) / 2, min(left[3], right[3]) / 2)
    tap = pcell("ptap1", w="2u", l="0.78u")
    library.add(tap)
    (tx0, ty0), (tx1, ty1) = extent(tap, METAL[1])
    place(top, tap, right[2] + 2.0 - tx0, -ty0)
    label(top, 1, "VSS", right[2] + 2.0 + (tx1 - tx0) / 2, (ty1 - ty0) / 2)
    return library


if __name__ == "__main__":
    write(build(), "tripler_hpf")
