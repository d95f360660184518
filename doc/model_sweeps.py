"""Runs the model sweeps at every corner, and writes doc/sweeps/*.csv, their plots and doc/sweeps.rst.

The model is fitted at each corner from block simulations in the same run (benches/model_sweeps.py);
its check points over the plotted grid are the whole tripler, every drawn block extracted.
"""

import argparse
import csv
import datetime
import re
import shlex
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from records import commit_words, renew, table

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_cold", "sf_hot", "fs_hot")
SWEEPS = ROOT / "doc" / "sweeps"
IMAGES = ROOT / "doc" / "img"
DOCUMENT = ROOT / "doc" / "sweeps.rst"
BEGIN, END = ".. model sweeps: begin", ".. model sweeps: end"
FILES = {"power.csv": ["corner", "pin_dbm", "code", "h1_dbm", "h2_dbm", "h3_dbm", "fund_sup_db", "status"],
         "code_frequency.csv": ["corner", "f0_ghz", "code", "h1_dbm", "h3_dbm", "fund_sup_db", "status"],
         "model_check.csv": ["corner", "f0_ghz", "pin_dbm", "code", "h3_model_dbm", "h3_transistor_dbm",
                             "difference_db", "fund_sup_model_db", "fund_sup_transistor_db", "status"]}
# Where the model is to hold within TARGET_DB of the transistors: the band, 0 to +6 dBm
BAND_GHZ, POWER_DBM, TARGET_DB = (1.9, 2.4), (0.0, 6.0), 1.0


def in_target(f0_ghz, pin_dbm):
    return BAND_GHZ[0] <= f0_ghz <= BAND_GHZ[1] and POWER_DBM[0] <= pin_dbm <= POWER_DBM[1]


# What the sweeps' figures follow: a change elsewhere (a document) leaves them as they were
SOURCES = ("tripler", "veriloga", "netlist", "models", "layout", "benches/model_sweeps.py", "signoff/tripler.toml",
           "doc/model_sweeps.py")


def corner_result(folder):
    """(rows of each file, reason): the corner's CSV rows, or the reason it has none."""
    log = folder / "command.log"
    if not log.exists():
        return None, "the bench left no log"
    rows = {}
    for name, columns in FILES.items():
        path = folder / name
        if not path.exists():
            errors = re.findall(r"(?m)^error: (.*)$", log.read_text(errors="replace"))
            return None, errors[-1] if errors else f"no {name}"
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != columns:
                return None, f"{name} has other columns"
            rows[name] = list(reader)
    return rows, ""


def read_rows(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def plot_power(rows, checks, path):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        model = [row for row in rows if row["corner"] == corner and row["status"] == "ok"]
        if model:
            line, = ax.plot([float(r["pin_dbm"]) for r in model], [float(r["h3_dbm"]) for r in model],
                            label=f"{corner}, code {model[0]['code']}")
            ax.plot([float(r["pin_dbm"]) for r in model], [float(r["h1_dbm"]) for r in model], ":", color=line.get_color())
            points = [r for r in checks if r["corner"] == corner and r["status"] == "ok" and float(r["f0_ghz"]) == 2.2]
            ax.plot([float(r["pin_dbm"]) for r in points], [float(r["h3_transistor_dbm"]) for r in points], "o",
                    color=line.get_color(), markersize=4)
    ax.axhline(-12, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("input power available (dBm), 2.2 GHz")
    ax.set_ylabel("output (dBm): H3 solid, H1 dotted")
    ax.set_title("Model: output against input power, each corner at its picked code;\n"
                 "points: transistors (H3)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_code_frequency(rows, picked, path):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        if corner not in picked:
            continue
        for code, style in ((picked[corner], "-"), (0, ":"), (15, "--")):
            own = [r for r in rows if r["corner"] == corner and int(r["code"]) == code and r["status"] == "ok"]
            if own:
                ax.plot([float(r["f0_ghz"]) for r in own], [float(r["fund_sup_db"]) for r in own], style,
                        color=f"C{CORNERS.index(corner)}", label=f"{corner}, code {code}")
    ax.axhline(10, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("input frequency (GHz), +3 dBm")
    ax.set_ylabel("fundamental below H3 (dB)")
    ax.set_title("Model: fundamental suppression over the band, picked code, 0 and 15", fontsize=9)
    ax.legend(fontsize=6, ncol=3)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def render(results, command, made):
    parts = [f"Made {made} by ``{command}`` (``make sweeps``). At each corner the model is fitted from block "
             "simulations in the same run (every block with transistors extracted, fingers merged back; the "
             "passive blocks extracted; the inductor its lumped model), and the trim procedure picks the "
             "corner's code on the transistors. Every curve is the model's. The whole tripler (transistors, as "
             "the sign-off extracts it) runs beside the model at 13 points of the plotted grid at every corner, "
             "at the picked code: -5, 0, +3, +6 and +10 dBm at 2.2 GHz; 1.8, 1.9, 2.4 and 2.5 GHz at +3 dBm; "
             "1.9 and 2.4 GHz at 0 and +6 dBm. Records: doc/sweeps/power.csv, doc/sweeps/code_frequency.csv "
             "and doc/sweeps/model_check.csv; plots: doc/img/sweeps_power.png and "
             "doc/img/sweeps_code_frequency.png."]
    summary, checks = [], []
    for corner, (rows, reason) in results.items():
        if rows is None:
            summary.append([corner, "failed", reason, "", "", "", "", ""])
            continue
        code = int(rows["power.csv"][0][2])
        band = [r for r in rows["code_frequency.csv"] if int(r[2]) == code]
        nominal = [r for r in rows["power.csv"] if float(r[1]) == 3]
        low = [r for r in rows["code_frequency.csv"] if float(r[5]) < 10]
        own = [(float(r[1]), float(r[2]), float(r[6])) for r in rows["model_check.csv"]]
        inside = [error for f0, pin, error in own if in_target(f0, pin)]
        summary.append([corner, str(code), f"{float(nominal[0][5]):.2f}", f"{min(float(r[4]) for r in band):.2f}",
                        f"{min(float(r[5]) for r in band):.2f}", f"{len(low)} of {len(rows['code_frequency.csv'])}",
                        f"{max(inside, key=abs):+.2f}", f"{max((e for *_, e in own), key=abs):+.2f}"])
        checks += [[corner, r[1], f"{float(r[2]):+g}", r[3], r[5], r[4], f"{float(r[6]):+.2f}", r[8], r[7]]
                   for r in rows["model_check.csv"]]
    parts.append(table(["corner", "picked code", "H3 at +3 dBm (dBm)", "least H3, 1.8-2.5 GHz (dBm)",
                        "least fundamental cut, 1.8-2.5 GHz (dB)", "code-frequency points under 10 dB",
                        "model error, band at 0 to +6 dBm (dB)", "model error, whole grid (dB)"], summary))
    if checks:
        inside = [r for r in checks if in_target(float(r[1]), float(r[2]))]
        worst_inside = max(inside, key=lambda r: abs(float(r[6])))
        worst = max(checks, key=lambda r: abs(float(r[6])))
        verdict = "within" if abs(float(worst_inside[6])) <= TARGET_DB else "outside"
        parts.append(f"The model against the whole tripler at the check points. In the band from 0 to +6 dBm "
                     f"its third harmonic is {verdict} the {TARGET_DB:g} dB target: {worst_inside[6]} dB at worst "
                     f"({worst_inside[0]}, {worst_inside[1]} GHz, {worst_inside[2]} dBm). Over the whole grid the "
                     f"worst is {worst[6]} dB ({worst[0]}, {worst[1]} GHz, {worst[2]} dBm):")
        parts.append(table(["corner", "input (GHz)", "input (dBm)", "code", "H3 transistors (dBm)",
                            "H3 model (dBm)", "model less transistors (dB)", "H3-H1 transistors (dB)",
                            "H3-H1 model (dB)"], checks))
    failed = [corner for corner, (rows, _) in results.items() if rows is None]
    if failed:
        parts.append(f"The runs at {', '.join(failed)} failed; their rows in the records carry the reason.")
    return "\n\n".join(parts), len(failed)


def main():
    parser = argparse.ArgumentParser(description="Model sweeps at every corner, and their records.")
    parser.add_argument("--out", default="build/sweeps/model", help="run folder, emptied first")
    parser.add_argument("-j", type=int, default=3, help="corners at once")
    parser.add_argument("--written", action="store_true", help="write the records from the run folder's last run")
    args = parser.parse_args()
    command = ["signoff", "sim", "signoff/tripler.toml", "model_sweeps", "--corner", ",".join(CORNERS),
               "-j", str(args.j), "--out", args.out]
    stamp = ROOT / args.out / "sweeps_run.txt"
    if not args.written:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if not (ROOT / args.out / "spec").is_dir():
            sys.exit(f"signoff sim ran nothing (exit {result.returncode}):\n{result.stdout}{result.stderr}")
        stamp.write_text(f"{shlex.join(command)}\n{datetime.date.today().isoformat()}\ncommit {commit_words(ROOT, SOURCES)}\n"
                         f"exit {result.returncode}\n{result.stdout}{result.stderr}")
    if not stamp.exists():
        sys.exit(f"no earlier run: {stamp}")
    line, day, made_at = stamp.read_text().splitlines()[:3]
    made = f"on {day} at {made_at}"

    results = {corner: corner_result(ROOT / args.out / "spec" / "model_sweeps" / corner) for corner in CORNERS}
    SWEEPS.mkdir(parents=True, exist_ok=True)
    for name, columns in FILES.items():
        with open(SWEEPS / name, "w", newline="") as handle:
            handle.write(f"# Generated by doc/model_sweeps.py: model sweeps made {made} by {line}\n")
            writer = csv.writer(handle)
            writer.writerow(columns)
            for corner, (rows, reason) in results.items():
                if rows is None:
                    writer.writerow([corner] + [""] * (len(columns) - 2) + [reason])
                else:
                    writer.writerows(rows[name])
    picked = {corner: int(rows["power.csv"][0][2]) for corner, (rows, _) in results.items() if rows}
    plot_power(read_rows(SWEEPS / "power.csv"), read_rows(SWEEPS / "model_check.csv"), IMAGES / "sweeps_power.png")
    plot_code_frequency(read_rows(SWEEPS / "code_frequency.csv"), picked, IMAGES / "sweeps_code_frequency.png")

    block, failed = render(results, line, made)
    renew(DOCUMENT, "Model sweeps", BEGIN, END, block)
    print(f"wrote doc/sweeps and {DOCUMENT.relative_to(ROOT)}: {len(CORNERS) - failed} of {len(CORNERS)} corners ran")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
