"""Draws the datasheet plots in doc/img from a whole run's folder (build/signoff/tripler)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tripler.harmonics import extract, read_wrdata
from records import figures

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tripler") / "spec"
OUT = Path(__file__).resolve().parent / "img"
CORNERS = ("tt", "ss_cold", "ff_cold", "sf_hot", "fs_hot")
NOTE = "core extracted, signoff run"


def spectrum():
    t, v = read_wrdata(RUN / "function" / "tt" / "function.txt")
    tones = extract(t, v, 2.2e9, 35e-9 - 16 / 2.2e9, 16)
    levels = [tones.dbm(k) for k in range(1, 6)]
    figure, axes = plt.subplots(figsize=(4.5, 3))
    axes.bar([f"{2.2 * k:.1f}" for k in range(1, 6)], [level + 60 for level in levels], bottom=-60, color="tab:blue")
    axes.axhline(-12, color="tab:red", linewidth=1, label="-12 dBm")
    axes.set(xlabel="GHz", ylabel="dBm into 50 ohm", ylim=(-60, 0),
             title=f"RFOUT at 2.2 GHz in, code 8, tt ({NOTE})")
    axes.title.set_fontsize(8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "spectrum_tt.png", dpi=90)


def per_corner(bench, xs, keys, limit, xlabel, ylabel, title, name):
    figure, axes = plt.subplots(figsize=(4.5, 3))
    for corner in CORNERS:
        values = figures(RUN / bench / corner / "command.log")
        axes.plot(xs, [values[key] for key in keys], marker=".", label=corner)
    axes.axhline(limit, color="tab:red", linewidth=1)
    axes.set(xlabel=xlabel, ylabel=ylabel, title=f"{title} ({NOTE})")
    axes.title.set_fontsize(8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    spectrum()
    per_corner("main", [5.7, 6.6, 7.2], [f"h3_dbm_{tag}" for tag in ("1g9", "2g2", "2g4")], -12,
               "output GHz", "H3 at RFOUT, dBm", "Third harmonic after trim", "h3_corners.png")
    per_corner("trim", range(16), [f"fund_sup_c{code}_db" for code in range(16)], 10,
               "trim code", "H3 - H1 at RFOUT, dB", "Fundamental suppression, 2.2 GHz", "trim_codes.png")
