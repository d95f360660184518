"""Draws the datasheet's curves (doc/img/ds_*.png) from its records and the model's sweeps, and renews their captions."""

import argparse
import csv
import datetime
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from records import between  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from trim_loss import DWELL, PERIODS, PROCEDURE_STEP as STEP  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZE, DPI = (6.4, 4.0), 100          # 640 by 400 pixels
BEGIN, END = ".. figures: begin", ".. figures: end"
LIMIT = {"color": "tab:red", "linewidth": 1, "linestyle": "--"}
CENTRE = 8

# RECORDS
# doc/datasheet/, written by doc/datasheet_records.py, each after one comment line
RUN = ["key", "value"]
SPECTRUM = ["corner", "code", "f0_ghz", "harmonic", "f_ghz", "dbm"]
BAND = ["corner", "code", "f0_ghz", "h3_dbm"]
TRIM = ["corner", "code", "fund_sup_db"]
CODES = ["corner", "main_code", "trim_code", "best_code", "loss_db"]
RETURN_LOSS = ["corner", "code", "f_ghz", "return_loss_db"]
# doc/sweeps/, written by the model's sweeps
POWER = ["corner", "pin_dbm", "code", "h1_dbm", "h2_dbm", "h3_dbm", "fund_sup_db", "status"]
CODE_FREQUENCY = ["corner", "f0_ghz", "code", "h1_dbm", "h3_dbm", "fund_sup_db", "status"]
MODEL_CHECK = ["corner", "f0_ghz", "pin_dbm", "code", "h3_model_dbm", "h3_transistor_dbm", "difference_db",
               "fund_sup_model_db", "fund_sup_transistor_db", "status"]
# the model's curves: the band at +3 dBm, the power sweep at 2.2 GHz
BAND_DBM, POWER_GHZ = 3.0, 2.2


class RecordError(Exception):
    """A record that a figure draws is missing or cannot be read."""


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read(path, columns, comments=False, writer=""):
    """Rows of a CSV record as dicts; a record that is missing, garbled or empty raises."""
    if not path.exists():
        raise RecordError(f"{shown(path)} does not exist{writer}")
    lines = path.read_text().splitlines()
    skipped = 0
    while comments and lines and lines[0].startswith("#"):
        lines.pop(0)
        skipped += 1
    rows = list(csv.reader(lines))
    if not rows or rows[0] != columns:
        raise RecordError(f"{shown(path)}: columns {','.join(rows[0]) if rows else 'none'}, not {','.join(columns)}")
    found = []
    for number, fields in enumerate(rows[1:], skipped + 2):
        if not fields:
            continue
        if len(fields) != len(columns):
            raise RecordError(f"{shown(path)}:{number}: {len(fields)} fields, not {len(columns)}")
        found.append({"line": number, **dict(zip(columns, fields))})
    if not found:
        raise RecordError(f"{shown(path)}: no data rows")
    return found


def number(row, key, path):
    try:
        return float(row[key])
    except ValueError:
        raise RecordError(f"{shown(path)}:{row['line']}: {key} is not a number: {row[key]!r}") from None


def model_points(rows, path, x_key, y_key):
    """(points, failures) of model rows: (x, y) where status is ok, (x, reason) where it is not."""
    points, failures = [], []
    for row in rows:
        x = number(row, x_key, path)
        if row["status"] == "ok":
            points.append((x, number(row, y_key, path)))
        elif not row["status"] or row[y_key]:
            raise RecordError(f"{shown(path)}:{row['line']}: status {row['status']!r} with {y_key} {row[y_key]!r}")
        else:
            failures.append((x, row["status"]))
    return sorted(points), failures


def made(path):
    """Where a sweep record comes from: its commit if committed unchanged, else the day it was written,
    and the run that its own leading comment names, if it has one."""
    notes = []
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            break
        notes.append(line.lstrip("#").strip())
    return where(path) + (f" (the record's own note: {' '.join(notes).rstrip('.')})" if notes else "")


def where(path):
    relative = shown(path)
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", relative],
                             capture_output=True, text=True)
    last = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h %cs", "--", relative],
                          capture_output=True, text=True)
    if changed.returncode == 0 and not changed.stdout.strip() and last.stdout.strip():
        commit, day = last.stdout.split()
        return f"{relative} as committed at {commit} ({day})"
    day = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    return f"{relative}, not committed, written on {day}"


class Context:
    def __init__(self, records, sweeps):
        self.records, self.sweeps = records, sweeps

    def run(self):
        rows = read(self.records / "run.csv", RUN, comments=True)
        facts = {row["key"]: row["value"] for row in rows}
        if missing := [key for key in ("config", "commit", "day") if not facts.get(key)] + [
                key for key in ("extracted",) if key not in facts]:
            raise RecordError(f"{shown(self.records / 'run.csv')}: no {', '.join(missing)}")
        netlist = (f"transistors, {facts['extracted']} extracted, the inductor and the top schematic"
                   if facts["extracted"] else "transistors, every block schematic")
        netlist_words = f"{facts['extracted']} extracted" if facts["extracted"] else "schematic"
        return (f"the whole run ``signoff run {facts['config']}`` at commit {facts['commit']} ({facts['day']})",
                f"{netlist_words}; whole run at {facts['commit']} ({facts['day']})", netlist)

    def checks(self, corner, code, key, value):
        """(worst difference, points) of the model against the transistors along one of its curves:
        at corner and code, where key is value; a curve with under two checked points has none."""
        rows, path = self.sweep("model_check.csv", MODEL_CHECK)
        mine = [row for row in rows if row["corner"] == corner and row["status"] == "ok"
                and int(number(row, "code", path)) == code and number(row, key, path) == value]
        if len(mine) < 2:
            return None, []
        other = "pin_dbm" if key == "f0_ghz" else "f0_ghz"
        worst = max((number(row, "difference_db", path) for row in mine), key=abs)
        return worst, sorted((number(row, other, path), number(row, "h3_transistor_dbm", path)) for row in mine)

    def codes(self):
        """{corner: code that the main bench ran at}, in the records' order."""
        path = self.records / "codes.csv"
        return {row["corner"]: int(number(row, "main_code", path)) for row in read(path, CODES, comments=True)}

    def sweep(self, name, columns):
        path = self.sweeps / name
        kind = {"power.csv": "input-power", "model_check.csv": "grid-check"}.get(name, "code-by-frequency")
        return read(path, columns, comments=True, writer=f" (the model's {kind} sweep writes it)"), path


def figure():
    fig, axes = plt.subplots(figsize=SIZE)
    axes.grid(True, color="0.9")
    return fig, axes


def finish(fig, axes, title, note):
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, note, fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))


def mark_failures(axes, marks):
    """An x on the lower axis at each (x, color) that failed, once the limits are set."""
    bottom = axes.get_ylim()[0]
    for x, color in marks:
        axes.plot([x], [bottom], marker="x", color=color, markersize=7, clip_on=False)
    axes.set_ylim(bottom=bottom)


def listed(values, form):
    """'a, b and c' of the sorted values, each in form."""
    words = [format(value, form) for value in sorted(values)]
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def failure_words(failures, unit):
    return "; ".join(f"{corner} at {x:g} {unit} ({reason})" for corner, x, reason, _ in failures)


# FIGURES
def spectrum(context):
    run, short, netlist = context.run()
    path = context.records / "spectrum_tt.csv"
    rows = read(path, SPECTRUM, comments=True)
    tones = {int(number(row, "harmonic", path)): row for row in rows}
    if sorted(tones) != [1, 2, 3, 4, 5] or len(rows) != 5:
        raise RecordError(f"{shown(path)}: harmonics {sorted(tones)}, not 1 to 5 once each")
    levels = [number(tones[k], "dbm", path) for k in range(1, 6)]
    labels = [f"H{k}\n{number(tones[k], 'f_ghz', path):g} GHz" for k in range(1, 6)]
    floor = 10 * (min(levels) // 10) - 10
    fig, axes = figure()
    axes.bar(labels, [level - floor for level in levels], bottom=floor,
             color=["tab:blue" if k == 3 else "0.6" for k in range(1, 6)])
    for x, level in enumerate(levels):
        axes.annotate(f"{level:.1f}", (x, level), textcoords="offset points", xytext=(0, 3), ha="center", fontsize=8)
    axes.axhline(-12, **LIMIT)
    axes.text(2.55, -11.3, "-12 dBm, the specification's least H3", color="tab:red", fontsize=8)
    axes.set(ylabel="dBm into 50 ohm", ylim=(floor, max(0, max(levels) + 5)))
    code, f0 = int(number(tones[1], "code", path)), number(tones[1], "f0_ghz", path)
    finish(fig, axes, f"Output spectrum at RFOUT, tt, code {code}, {f0:g} GHz in at +3 dBm",
           f"transistors, {short}, function bench")
    caption = (f"Output spectrum at RFOUT (H1 to H5) at tt with {f0:g} GHz at +3 dBm in, code {code}, "
               f"untrimmed. From {netlist}: the function bench of {run}.")
    return fig, caption


def h3_band(context):
    run, short, netlist = context.run()
    path = context.records / "h3_band.csv"
    band = read(path, BAND, comments=True)
    model, model_path = context.sweep("code_frequency.csv", CODE_FREQUENCY)
    fig, axes = figure()
    failed, stated, unstated, checked = [], [], [], set()
    for index, corner in enumerate(dict.fromkeys(row["corner"] for row in band)):
        color = f"C{index}"
        rows = [row for row in band if row["corner"] == corner]
        codes = {int(number(row, "code", path)) for row in rows}
        if len(codes) != 1:
            raise RecordError(f"{shown(path)}: {corner} holds codes {sorted(codes)}, not one picked code")
        code = codes.pop()
        points = sorted((number(row, "f0_ghz", path), number(row, "h3_dbm", path)) for row in rows)
        axes.plot(*zip(*points), linestyle="none", marker="o", color=color, label=f"{corner}, code {code}")
        worst, checks = context.checks(corner, code, "pin_dbm", BAND_DBM)
        if worst is None:
            # a model curve is drawn only where its difference from the transistors is stated
            unstated.append(f"{corner} (code {code})")
            continue
        curve = [row for row in model if row["corner"] == corner and int(number(row, "code", model_path)) == code]
        if not curve:
            raise RecordError(f"{shown(model_path)} has no model rows for {corner} at code {code}")
        line, failures = model_points(curve, model_path, "f0_ghz", "h3_dbm")
        if len(line) < 2:
            raise RecordError(f"{shown(model_path)}: under two model points for {corner} at code {code}")
        axes.plot(*zip(*line), color=color, linewidth=1.2, label=f"{corner} model, worst {worst:+.2f} dB")
        stated.append(f"{corner} {worst:+.2f} dB")
        checked.update(x for x, _ in checks)
        failed += [(corner, x, reason, color) for x, reason in failures]
    axes.axhline(-12, **LIMIT, label="-12 dBm")
    mark_failures(axes, [(x, color) for _, x, _, color in failed])
    axes.set(xlabel="input frequency (GHz)", ylabel="H3 at RFOUT (dBm into 50 ohm)")
    axes.legend(fontsize=7, ncol=2, title="points: transistors; lines: model", title_fontsize=7)
    finish(fig, axes, "Third harmonic over the band at each corner's picked code",
           f"points: transistors, {short}, main bench; lines: model")
    caption = (f"Third harmonic at RFOUT over the band, at the code that the procedure picked for each corner "
               f"(+3 dBm in). Points: {netlist}, the main bench of {run}. Lines: the model's "
               f"code-by-frequency sweep at the same code, from {made(model_path)}.")
    if stated:
        caption += (" Beside each line, the model's worst difference in H3 from the whole tripler (transistors) at "
                    f"{listed(checked, '.1f')} GHz, {BAND_DBM:+g} dBm: " + "; ".join(stated)
                    + f", from {made(context.sweep('model_check.csv', MODEL_CHECK)[1])}.")
    if unstated:
        caption += (f" No model line is drawn for {', '.join(unstated)}: the grid check holds no points at that "
                    f"corner and code.")
    if failed:
        caption += f" The model failed at {failure_words(failed, 'GHz')}, marked x on the axis."
    return fig, caption


def trim_codes(context):
    run, short, netlist = context.run()
    path = context.records / "trim_codes.csv"
    rows = read(path, TRIM, comments=True)
    picks = {row["corner"]: row for row in read(context.records / "codes.csv", CODES, comments=True)}
    fig, axes = figure()
    for index, corner in enumerate(dict.fromkeys(row["corner"] for row in rows)):
        sweep = {int(number(row, "code", path)): number(row, "fund_sup_db", path) for row in rows if row["corner"] == corner}
        if sorted(sweep) != list(range(16)):
            raise RecordError(f"{shown(path)}: {corner} holds codes {sorted(sweep)}, not 0 to 15")
        if corner not in picks:
            raise RecordError(f"{shown(context.records / 'codes.csv')}: no picked code for {corner}")
        picked = int(number(picks[corner], "trim_code", context.records / "codes.csv"))
        axes.plot(list(sweep), list(sweep.values()), marker=".", color=f"C{index}", label=f"{corner}, picked {picked}")
        axes.plot([picked], [sweep[picked]], marker="o", markersize=9, markerfacecolor="none", color=f"C{index}")
    axes.axhline(10, **LIMIT, label="10 dB, the fundamental row's limit")
    axes.axvline(CENTRE, color="0.5", linewidth=0.8, linestyle=":")
    axes.set(xlabel="trim code", ylabel="H3 - H1 at RFOUT (dB)", xticks=range(16))
    axes.legend(fontsize=7, ncol=2)
    finish(fig, axes, "Fundamental suppression against trim code, 2.2 GHz at +3 dBm",
           f"transistors, {short}, trim bench")
    caption = (f"Fundamental suppression (H3-H1 at RFOUT) at each trim code, 2.2 GHz at +3 dBm in, each code "
               f"settled {DWELL * 1e9:g} ns and captured for {PERIODS} periods, at most {STEP * 1e12:g} ps a step. The ring "
               f"marks the code that the procedure picked. "
               f"From {netlist}: the trim bench of {run}.")
    return fig, caption


def power(context):
    corners = list(context.codes())
    rows, model_path = context.sweep("power.csv", POWER)
    fig, axes = figure()
    failed, stated, unstated, checked = [], [], [], set()
    for index, corner in enumerate(corners):
        model = [row for row in rows if row["corner"] == corner]
        if not model:
            raise RecordError(f"{shown(model_path)} has no model rows for {corner}")
        for code in sorted({int(number(row, "code", model_path)) for row in model}):
            worst, points = context.checks(corner, code, "f0_ghz", POWER_GHZ)
            if worst is None:
                # a model curve is drawn only where its difference from the transistors is stated
                unstated.append(f"{corner} (code {code})")
                continue
            line, failures = model_points([row for row in model if int(number(row, "code", model_path)) == code],
                                          model_path, "pin_dbm", "h3_dbm")
            if len(line) < 2:
                raise RecordError(f"{shown(model_path)}: under two model points for {corner} at code {code}")
            axes.plot(*zip(*line), color=f"C{index}", linewidth=1.2,
                      label=f"{corner}, code {code}, model, worst {worst:+.2f} dB")
            axes.plot(*zip(*points), linestyle="none", marker="o", markersize=4, color=f"C{index}")
            stated.append(f"{corner} {worst:+.2f} dB")
            checked.update(x for x, _ in points)
            failed += [(corner, x, reason, f"C{index}") for x, reason in failures]
    if not stated:
        raise RecordError(f"{shown(context.sweeps / 'model_check.csv')} states the model's difference on no power curve")
    axes.axhline(-12, **LIMIT, label="-12 dBm")
    mark_failures(axes, [(x, color) for _, x, _, color in failed])
    axes.axvline(3, color="0.5", linewidth=0.8, linestyle=":")
    axes.set(xlabel="available input power (dBm)", ylabel="H3 at RFOUT (dBm into 50 ohm)")
    axes.legend(fontsize=7, ncol=2)
    finish(fig, axes, "Third harmonic against input power", f"lines: model; points: transistors; {shown(model_path)}")
    caption = (f"Third harmonic at RFOUT against available input power at 2.2 GHz, from {made(model_path)}. Lines: "
               f"the model at each corner's picked code. Points: the whole tripler (transistors) at "
               f"{listed(checked, '+g')} dBm at the same code, and beside each line the model's worst difference from them: "
               f"{'; '.join(stated)}, from {made(context.sweep('model_check.csv', MODEL_CHECK)[1])}. The dotted "
               f"line marks +3 dBm, where every row is judged.")
    if unstated:
        caption += (f" No model line is drawn for {', '.join(unstated)}: the grid check holds no points at that "
                    f"corner and code.")
    if failed:
        caption += f" Failed: {failure_words(failed, 'dBm')}, marked x on the axis."
    return fig, caption


def return_loss(context):
    run, short, netlist = context.run()
    path = context.records / "return_loss.csv"
    rows = read(path, RETURN_LOSS, comments=True)
    fig, axes = figure()
    for index, corner in enumerate(dict.fromkeys(row["corner"] for row in rows)):
        mine = [row for row in rows if row["corner"] == corner]
        points = sorted((number(row, "f_ghz", path), number(row, "return_loss_db", path)) for row in mine)
        if len(points) < 2:
            raise RecordError(f"{shown(path)}: under two points for {corner}")
        axes.plot(*zip(*points), color=f"C{index}", label=f"{corner}, code {mine[0]['code']}")
    axes.axhline(10, **LIMIT, label="10 dB, the specification's least")
    axes.set(xlabel="input frequency (GHz)", ylabel="input return loss (dB)")
    axes.legend(fontsize=7, ncol=2)
    finish(fig, axes, "Input return loss, small signal, at each corner's picked code", f"transistors, {short}, main bench")
    caption = (f"Input return loss at RFIN (-S11, small signal, .ac) from 1.9 to 2.4 GHz at the code that the "
               f"procedure picked for each corner. From {netlist}: the main bench of {run}.")
    return fig, caption


FIGURES = [
    ("ds_spectrum_tt", "Output spectrum at tt", spectrum),
    ("ds_h3_band", "Third harmonic over the band", h3_band),
    ("ds_trim_codes", "Fundamental suppression against trim code", trim_codes),
    ("ds_h3_power", "Third harmonic against input power", power),
    ("ds_return_loss", "Input return loss over the band", return_loss),
]


def main():
    parser = argparse.ArgumentParser(description="The datasheet's curves and their captions.")
    parser.add_argument("--records", default=str(ROOT / "doc" / "datasheet"), help="records of doc/datasheet_records.py")
    parser.add_argument("--sweeps", default=str(ROOT / "doc" / "sweeps"), help="the model's sweep records")
    parser.add_argument("--img", default=str(ROOT / "doc" / "img"), help="folder of the PNGs")
    parser.add_argument("--document", default=str(ROOT / "doc" / "datasheet.rst"), help="document whose captions are renewed")
    args = parser.parse_args()

    context = Context(Path(args.records), Path(args.sweeps))
    images, document = Path(args.img), Path(args.document)
    images.mkdir(parents=True, exist_ok=True)
    parts, failed = [], []
    for index, (name, title, draw) in enumerate(FIGURES, 1):
        png = images / f"{name}.png"
        try:
            fig, caption = draw(context)
        except RecordError as error:
            # a picture left from an earlier record would outlive it
            png.unlink(missing_ok=True)
            failed.append(f"{png.name}: {error}")
            parts.append(f"**Figure {index}. {title}.** Not drawn, because {error}.")
            continue
        fig.savefig(png, dpi=DPI)
        plt.close(fig)
        parts.append(f".. figure:: {os.path.relpath(png, document.parent)}\n\n   **Figure {index}. {title}.** {caption}")
    source = f"Generated by doc/datasheet_plots.py from {shown(context.records)}/ and {shown(context.sweeps)}/."
    block = "\n\n".join([source, *parts])
    document.write_text(between(document.read_text(), BEGIN, END, f"\n{block}\n", document))
    print(f"drew {len(FIGURES) - len(failed)} of {len(FIGURES)} figures into {shown(images)}; captions in {shown(document)}")
    if failed:
        sys.exit("not drawn:\n" + "\n".join(f"  {line}" for line in failed))


if __name__ == "__main__":
    main()
