"""Runs the model sweeps at every corner, and writes doc/sweeps/*.csv, their plots and doc/sweeps.rst.

The model is fitted at each corner from block simulations in the same run (benches/model_sweeps.py);
the power sweep's three transistor points at tt are the whole tripler, core extracted.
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
FILES = {"power.csv": ["corner", "pin_dbm", "code", "source", "h1_dbm", "h2_dbm", "h3_dbm", "fund_sup_db", "status"],
         "code_frequency.csv": ["corner", "f0_ghz", "code", "h1_dbm", "h3_dbm", "fund_sup_db", "status"],
         "band_check.csv": ["corner", "f0_ghz", "code", "source", "h1_dbm", "h3_dbm", "fund_sup_db", "status"]}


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


def plot_power(rows, path):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        model = [row for row in rows if row["corner"] == corner and row["source"] == "model" and row["status"] == "ok"]
        if model:
            line, = ax.plot([float(r["pin_dbm"]) for r in model], [float(r["h3_dbm"]) for r in model],
                            label=f"{corner}, code {model[0]['code']}")
            ax.plot([float(r["pin_dbm"]) for r in model], [float(r["h1_dbm"]) for r in model], ":", color=line.get_color())
    points = [row for row in rows if row["source"] == "transistor" and row["status"] == "ok"]
    ax.plot([float(r["pin_dbm"]) for r in points], [float(r["h3_dbm"]) for r in points], "ko",
            label="transistors, tt (H3)")
    ax.axhline(-12, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("input power available (dBm), 2.2 GHz")
    ax.set_ylabel("output (dBm): H3 solid, H1 dotted")
    ax.set_title("Model: output against input power, each corner at its picked code", fontsize=9)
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
    power = [row for rows, _ in results.values() if rows for row in rows["power.csv"]]
    parts = [f"Made {made} by ``{command}`` (``make sweeps``). At each corner the model is fitted from block "
             "simulations in the same run (the core extracted, fingers merged back; the other blocks schematics), "
             "and the trim procedure picks the corner's code on the transistors. Every curve is the model's, "
             "except the three transistor points at tt and the band's ends at every corner. Records: "
             "doc/sweeps/power.csv, doc/sweeps/code_frequency.csv and doc/sweeps/band_check.csv; plots: "
             "doc/img/sweeps_power.png and doc/img/sweeps_code_frequency.png."]
    summary = []
    for corner, (rows, reason) in results.items():
        if rows is None:
            summary.append([corner, "failed", reason, "", "", ""])
            continue
        power_rows = [r for r in rows["power.csv"] if r[3] == "model"]
        code = int(power_rows[0][2])
        band = [r for r in rows["code_frequency.csv"] if int(r[2]) == code]
        nominal = [r for r in power_rows if float(r[1]) == 3]
        low = [r for r in rows["code_frequency.csv"] if float(r[5]) < 10]
        summary.append([corner, str(code), f"{float(nominal[0][6]):.2f}", f"{min(float(r[4]) for r in band):.2f}",
                        f"{min(float(r[5]) for r in band):.2f}", f"{len(low)} of {len(rows['code_frequency.csv'])}"])
    parts.append(table(["corner", "picked code", "H3 at +3 dBm (dBm)", "least H3, 1.8-2.5 GHz (dBm)",
                        "least fundamental cut, 1.8-2.5 GHz (dB)", "code-frequency points under 10 dB"], summary))
    points = [r for r in power if r[3] == "transistor"]
    if points:
        model = {float(r[1]): r for r in power if r[0] == "tt" and r[3] == "model"}
        compared = [[f"{float(r[1]):+g}", r[2], r[6], model[float(r[1])][6],
                     f"{float(model[float(r[1])][6]) - float(r[6]):+.2f}",
                     r[7], model[float(r[1])][7]] for r in points]
        parts.append("At tt the model is compared with the whole tripler (transistors, core extracted) at three "
                     "points of the power sweep:")
        parts.append(table(["input (dBm)", "code", "H3 transistors (dBm)", "H3 model (dBm)", "model less transistors (dB)",
                            "H3-H1 transistors (dB)", "H3-H1 model (dB)"], compared))
    else:
        parts.append("No transistor point of the power sweep ran at tt.")
    ends = []
    for corner, (rows, _) in results.items():
        if rows is None:
            continue
        pairs = {}
        for r in rows["band_check.csv"]:
            pairs.setdefault(r[1], {})[r[3]] = r
        for f0, pair in sorted(pairs.items()):
            model, transistor = pair["model"], pair["transistor"]
            ends.append([corner, f0, model[2], transistor[5], model[5], f"{float(model[5]) - float(transistor[5]):+.2f}",
                         transistor[6], model[6]])
    if ends:
        worst = max(ends, key=lambda r: abs(float(r[5])))
        parts.append("At the band's ends the model is compared with the whole tripler (transistors, core extracted) "
                     f"at every corner, +3 dBm, at the picked code. The worst difference in H3 is {worst[5]} dB "
                     f"({worst[0]}, {worst[1]} GHz):")
        parts.append(table(["corner", "input (GHz)", "code", "H3 transistors (dBm)", "H3 model (dBm)",
                            "model less transistors (dB)", "H3-H1 transistors (dB)", "H3-H1 model (dB)"], ends))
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
    plot_power(read_rows(SWEEPS / "power.csv"), IMAGES / "sweeps_power.png")
    plot_code_frequency(read_rows(SWEEPS / "code_frequency.csv"), picked, IMAGES / "sweeps_code_frequency.png")

    block, failed = render(results, line, made)
    renew(DOCUMENT, "Model sweeps", BEGIN, END, block)
    print(f"wrote doc/sweeps and {DOCUMENT.relative_to(ROOT)}: {len(CORNERS) - failed} of {len(CORNERS)} corners ran")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
