"""Generated tests/cases/decks_tripler.txt: the single-ended top's decks from write_deck, for a few
argument sets as the benches give them; rerun it to remake the file.

Every deck is written with the project's root at /project and the corner's files at /corner,
so that the text does not depend on where the project lies.
"""

import os
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from tripler import capture, trim

OUTPUT = HERE / "decks_tripler.txt"
ROOT = Path("/project")
HEADER = "/corner/header.spice"
NETLIST = "/corner/cells.spice"
MAIN_SAVES = ("v(RFOUT)", "v(RFIN)", "v(src)", "v(VDD)", "i(Vdd)", "v(xdut.iout)",
              "v(xdut.xcore.v2b)", "v(xdut.gn)", "v(xdut.v1)", "v(xdut.bin)")


def cases():
    """(name, write_deck's positional arguments, its keywords), as the benches call it."""
    windows, stop = trim.schedule(2.2e9)
    codes = [(0.0, 8)] + [(t_switch, code) for code, t_switch, _, _ in windows]
    return [
        ("function", (100e-9, 8, 2.2e9), {}),
        ("trim_capture", (stop, codes, 2.2e9, 3.0), {}),
        ("long_probed", (25e-9 + 16 / 1.9e9 + 20e-12, 5, 1.9e9),
         {"saves": MAIN_SAVES + (capture.COMBINER,), "top_file": ROOT / "run" / "tripler_probed.spice"}),
        ("s11", (None, 0, 2.2e9),
         {"saves": ("v(RFIN)",), "extra_lines": ["ac lin 26 1.9e9 2.4e9", "let rl = -db(2*v(RFIN)-1)",
                                                 "wrdata s11.txt rl"]}),
        ("driven", (25e-9 + 4 / 2.4e9 + 20e-12, 15, 2.4e9, 6.0), {"saves": ("v(src)", "v(RFIN)")}),
        ("pm", (25e-9 + 50e-9 + 20e-12, 11, 2.2e9),
         {"saves": ("v(RFIN)", "v(RFOUT)"), "source": "SFFM(0 0.893367 20000000 0.03 2200000000)"}),
        ("noise", (None, 11, 2.2e9),
         {"saves": (), "extra_lines": ["noise v(RFOUT) Vin lin 1 6.6e+09 6.6e+09", "setplot noise1",
                                       "wrdata noise.txt onoise_spectrum"]}),
    ]


def decks():
    """{name: deck text} of every case; capture.ROOT and the corner's variables set as in main."""
    texts = {}
    with tempfile.TemporaryDirectory() as folder:
        for name, arguments, keywords in cases():
            deck = Path(folder) / f"{name}.sp"
            capture.write_deck(deck, *arguments, **keywords)
            texts[name] = deck.read_text()
    return texts


def main():
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = HEADER, NETLIST
    capture.ROOT = ROOT
    lines = ["* written by tests/cases/make_decks.py: python3 tests/cases/make_decks.py"]
    for name, text in decks().items():
        lines += [f"=== {name}", text.rstrip("\n")]
    OUTPUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
