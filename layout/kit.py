import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

if not os.environ.get("PDK_ROOT"):
    sys.exit(f"{Path(sys.argv[0]).name}: PDK_ROOT is not set; it names the folder that holds the ihp-sg13g2 kit")
KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build/gds"

# LAYERS
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
MIM, VMIM = (36, 0), (129, 0)
TEXT = 25

# CUTS AND PADS
# level 6 is TopMetal1 and its cut TopVia1; its own size and enclosure
CUT = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
CUT_SPACE = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42}
ARRAY_SPACE = 0.29
ENCLOSE = {1: 0.06, 2: 0.06, 3: 0.06, 4: 0.06, 5: 0.1, 6: 0.42}


def pcell(name, **params):
    """One kit PCell of library SG13_dev as a static gdstk cell, e.g. pcell("cmim", w="38u", l="38u").

    Each call makes one PCell in a layout of its own, because IHP's PCells are not safe to
    run several at a time in one layout.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    made = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if made is None:
        raise ValueError(f"the kit has no PCell {name}")
    static = layout.cell(layout.convert_cell_to_static(made.cell_index()))
    tag = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    static.name = f"{name}_{tag}".replace(".", "p").replace("-", "m")
    for cell in list(layout.each_cell()):
        if cell.cell_index() != static.cell_index():
            cell.delete()
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcell.gds")
        layout.write(path)
        (cell,) = [cell for cell in gdstk.read_gds(path, unit=1e-6).cells if cell.name == static.name]
    return cell


def boxes(cell, layer):
    """Bounding boxes ((x0, y0), (x1, y1)) of a cell's polygons on one layer, in its own um."""
    return [tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def extent(cell, layer):
    """The union box of a cell's polygons on one layer."""
    found = boxes(cell, layer)
    if not found:
        raise ValueError(f"{cell.name} has nothing on layer {layer}")
    return ((min(a[0] for a, _ in found), min(a[1] for a, _ in found)),
            (max(b[0] for _, b in found), max(b[1] for _, b in found)))


# SCHEMATIC
def devices(netlist, cell):
    """{name: (nodes, model, {param: value in um})} of the devices of subcircuit cell in a netlist file."""
    text = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends", Path(netlist).read_text())[0]
    found = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "xX":
            model = next(i for i, word in enumerate(words) if "=" in word) - 1
            sizes = {key: float(value.rstrip("u")) for key, value in (word.split("=") for word in words[model + 1:])}
            found[words[0].upper()] = (words[1:model], words[model], sizes)
    return found


# DRAWING
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def via(cell, low, high, x0, y0, x1, y1):
    """An array of cuts from metal low up to metal high over the box, each level's metal covering it.

    The box must leave room for one cut and its enclosure at every level.
    """
    for level in range(low, high + 1):
        rect(cell, METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        size, space, margin = CUT[level], CUT_SPACE[level], max(ENCLOSE[level], ENCLOSE[level + 1])
        columns = int((x1 - x0 - 2 * margin + space) // (size + space))
        rows = int((y1 - y0 - 2 * margin + space) // (size + space))
        if level < 5 and rows > 3 and columns > 3:
            # arrays over 3 by 3 need the wider space in one direction (V1.b1 to V4.b1)
            space_x = ARRAY_SPACE
            columns = int((x1 - x0 - 2 * margin + space_x) // (size + space_x))
        else:
            space_x = space
        if columns < 1 or rows < 1:
            raise ValueError(f"a via from metal {level} at ({x0}, {y0}) is too small for one cut")
        left = (x0 + x1 - columns * size - (columns - 1) * space_x) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space_x), bottom + j * (size + space)
                rect(cell, VIA[level], x, y, x + size, y + size)


def grid(value):
    """A coordinate on the kit's 5 nm grid."""
    return round(value / 0.005) * 0.005


def stack(cell, low, high, x0, y0, x1, y1):
    """Cuts from metal low up to metal high over the box.

    Via1 to Via4 keep 0.29 um apart, the spacing that arrays of more than three rows and columns need.
    """
    for level in range(low, high + 1):
        rect(cell, METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        size, margin = CUT[level], max(ENCLOSE[level], ENCLOSE[level + 1])
        space = 0.42 if level == 5 else 0.29
        columns = int((x1 - x0 - 2 * margin + space) // (size + space))
        rows = int((y1 - y0 - 2 * margin + space) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"a stack from metal {level} at ({x0}, {y0}) is too small for one cut")
        left = grid((x0 + x1 - columns * size - (columns - 1) * space) / 2)
        bottom = grid((y0 + y1 - rows * size - (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                rect(cell, VIA[level], x, y, x + size, y + size)


def label(cell, level, text, x, y):
    """A port's name on its metal, in the top cell."""
    cell.add(gdstk.Label(text, (x, y), layer=METAL[level][0], texttype=TEXT))


def place(top, cell, x, y, rotation=0.0, x_reflection=False):
    """A reference to cell with its origin at (x, y)."""
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))


def write(library, name):
    """The library into build/gds/NAME.gds, or the path given with --out."""
    path = Path(sys.argv[sys.argv.index("--out") + 1]) if "--out" in sys.argv else GDS_DIR / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    if "--png" in sys.argv:
        picture(path, sys.argv[sys.argv.index("--png") + 1])
    return path


def picture(gds, png, size=(900, 600)):
    """The layout as a small PNG, drawn by KLayout's own viewer without a display."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.add_missing_layers()
    for layer in view.each_layer():
        layer.visible = layer.source_layer not in (51, 63)   # the PCells' own markers and texts
    view.zoom_fit()
    view.save_image(str(png), *size)
