"""Runs the temperature hold bench at the five corners of the locked limits, the code picked
at 27 C and held at -20 and 85 C, and writes doc/sweeps/temperature_hold.csv,
doc/img/temperature_hold.png and the generated block of doc/temperature_hold.rst."""

import argparse
import csv
import io
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from records import between, commit_words, figures, run_days, table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tripler.toml"
LIMITS = ROOT / "signoff" / "tripler.limits.toml"
BENCH = "temperature_hold"
DOCUMENT = ROOT / "doc" / "temperature_hold.rst"
SHEET = ROOT / "doc" / "sweeps" / "temperature_hold.csv"
IMAGE = ROOT / "doc" / "img" / "temperature_hold.png"
BEGIN, END = ".. temperature hold: begin", ".. temperature hold: end"
PICK_C = 27
TEMPERATURES = (-20, 27, 85)
CODES = range(16)
# the specification's binding rows, here at 2.2 GHz only
FUND_SUP_MIN_DB = 10.0
H3_MIN_DBM = -12.0
COLUMNS = ["corner", "temp_c", "held_code", "h3_dbm", "fund_sup_db", "best_code", "best_fund_sup_db",
           "loss_db", "status"]
# paths whose uncommitted changes would bear on the run
SOURCES = ["netlist", "models", "tripler/capture.py", "tripler/harmonics.py", "tripler/trim.py",
           "benches/temperature_hold.py", "signoff", "layout"]


def tag(temp_c):
    """Name suffix of a temperature in the bench's figures: 27c, m20c, 85c."""
    return f"m{-temp_c:g}c" if temp_c < 0 else f"{temp_c:g}c"


def rows(corner, log, summary=None):
    """One CSV row per temperature from a corner's command.log; a failure keeps its row,
    with its reason as the status."""
    if not log.exists():
        reason = summary or "the bench left no log"
        return [dict(corner=corner, temp_c=temp_c, status=reason) for temp_c in TEMPERATURES]
    text = log.read_text(errors="replace")
    values = figures(log)
    at_temp = {float(temp): reason for temp, reason in re.findall(r"(?m)^error at (-?[\d.]+) C: (.*)$", text)}
    general = re.findall(r"(?m)^error: (.*)$", text)
    result = []
    for temp_c in TEMPERATURES:
        row = dict(corner=corner, temp_c=temp_c)
        name = tag(temp_c)
        wanted = ["held_code", f"h3_dbm_{name}", f"fund_sup_db_{name}"]
        if temp_c != PICK_C:
            wanted += [f"best_code_{name}", f"best_fund_sup_db_{name}", f"loss_db_{name}"]
        missing = [key for key in wanted if key not in values]
        if "held_code" in values:
            row["held_code"] = int(values["held_code"])
        if missing:
            row["status"] = (at_temp.get(float(temp_c)) or (general[-1] if general else None) or summary
                             or f"printed no {', '.join(missing)}")
            result.append(row)
            continue
        row.update(h3_dbm=values[f"h3_dbm_{name}"], fund_sup_db=values[f"fund_sup_db_{name}"], status="ok")
        if temp_c != PICK_C:
            row.update(best_code=int(values[f"best_code_{name}"]), best_fund_sup_db=values[f"best_fund_sup_db_{name}"],
                       loss_db=values[f"loss_db_{name}"],
                       sweep=[values.get(f"fund_sup_c{code}_db_{name}") for code in CODES])
        result.append(row)
    return result


def cell(row, key):
    value = row.get(key)
    if value is None:
        return ""
    return f"{value:.3f}" if isinstance(value, float) else str(value)


def misses(row):
    """The limits that an ok row misses, in words."""
    found = []
    if row["status"] != "ok":
        return found
    if row["fund_sup_db"] < FUND_SUP_MIN_DB:
        found.append(f"H3-H1 of {row['fund_sup_db']:.2f} dB, under {FUND_SUP_MIN_DB:g} dB")
    if row["h3_dbm"] < H3_MIN_DBM:
        found.append(f"H3 of {row['h3_dbm']:.2f} dBm, under {H3_MIN_DBM:g} dBm")
    return found


def write_sheet(path, all_rows, note):
    buffer = io.StringIO()
    buffer.write(f"# {note}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in all_rows:
        writer.writerow([cell(row, key) for key in COLUMNS])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(buffer.getvalue())


def draw(path, all_rows, corners, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in corners:
        points = [(row["temp_c"], row["fund_sup_db"]) for row in all_rows
                  if row["corner"] == corner["name"] and row["status"] == "ok"]
        if points:
            axes.plot(*zip(*points), marker="o", label=f"{corner['name']}: {corner['process']}, {corner['vdd']:.2f} V")
    axes.axhline(FUND_SUP_MIN_DB, color="tab:red", linewidth=1, label=f"{FUND_SUP_MIN_DB:g} dB limit")
    axes.axvline(PICK_C, color="0.6", linewidth=0.8, linestyle=":")
    axes.set(xlabel="temperature (C)", ylabel="H3 - H1 at RFOUT, held code (dB)", xticks=TEMPERATURES)
    axes.set_title(f"Code picked at {PICK_C} C and held; 2.2 GHz, +3 dBm\n({note})", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def corners_table(corners):
    lines = []
    for corner in corners:
        passives = [corner.get(part, "typ") for part in ("res", "cap", "hbt")]
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                      passives[0] if len(set(passives)) == 1 else ", ".join(passives)])
    return table(["corner", "MOS", "VDD (V)", "own temp (C)", "passives (res, cap, hbt)"], lines)


def render(all_rows, corners, record, days):
    names = [corner["name"] for corner in corners]
    parts = [f"The figures below come from one run made {days} by ``{record['script']}``, which calls "
             f"``{record['command']}``, at commit {record['commit']}. The core is simulated from its "
             "extracted layout, fingers merged back (make extract); the other blocks are schematics with "
             f"estimated wiring. The run took {record['cpu_s'] / 60:.1f} CPU-minutes and "
             f"{record['wall_s'] / 60:.1f} minutes of wall time. Each corner keeps its process, supply and "
             f"passives; the code is picked at {PICK_C} C and held at the other temperatures. "
             f"The same rows are in doc/sweeps/temperature_hold.csv.",
             corners_table(corners)]
    lines = []
    for row in all_rows:
        ok = row["status"] == "ok"
        shown = lambda key, form: form.format(row[key]) if key in row else ("" if ok else "failed")
        lines.append([row["corner"], f"{row['temp_c']:g}", cell(row, "held_code"),
                      shown("h3_dbm", "{:.2f}"), shown("fund_sup_db", "{:.2f}"), shown("best_code", "{}"),
                      shown("best_fund_sup_db", "{:.2f}"), shown("loss_db", "{:.2f}")])
    parts.append(table(["corner", "temp (C)", "held code", "H3 (dBm)", "H3-H1 held (dB)", "best code",
                        "H3-H1 best (dB)", "loss (dB)"], lines))
    parts.append(f"At {PICK_C} C the held code is the procedure's pick, captured alone after 25 ns; at "
                 "-20 and 85 C the figures come from one run stepping the 16 codes, 10 ns dwell and "
                 "16 periods each, and the loss is the best code's H3-H1 less the held code's.")

    failed = [row for row in all_rows if row["status"] != "ok"]
    notes = [f"- At {row['corner']}, {row['temp_c']:g} C, the run failed: {row['status']}." for row in failed]
    missed = [(row, found) for row in all_rows if (found := misses(row))]
    notes += [f"- At {row['corner']}, {row['temp_c']:g} C, the held code {row['held_code']} gives "
              f"{' and '.join(found)}." for row, found in missed]
    done = [row for row in all_rows if row["status"] == "ok"]
    held = [row for row in done if "loss_db" in row]
    if done:
        low = min(done, key=lambda row: row["fund_sup_db"])
        h3 = min(done, key=lambda row: row["h3_dbm"])
        summary = (f"{len(done)} of {len(all_rows)} cases ran. The held code's H3-H1 is least at "
                   f"{low['corner']}, {low['temp_c']:g} C ({low['fund_sup_db']:.2f} dB), and its H3 at "
                   f"{h3['corner']}, {h3['temp_c']:g} C ({h3['h3_dbm']:.2f} dBm).")
        if held:
            worst = max(held, key=lambda row: row["loss_db"])
            summary += (f" Holding the code costs at most {worst['loss_db']:.2f} dB of H3-H1 against the best "
                        f"code ({worst['corner']}, {worst['temp_c']:g} C).")
        if not missed:
            summary += (f" The held code meets H3-H1 of at least {FUND_SUP_MIN_DB:g} dB and H3 of at least "
                        f"{H3_MIN_DBM:g} dBm in every case that ran (2.2 GHz only).")
        parts.append(summary)
    else:
        parts.append("No case ran, so nothing is shown of the held code.")
    if notes:
        parts.append("\n".join(notes))
    sweeps = [[row["corner"], f"{row['temp_c']:g}", *("" if value is None else f"{value:.2f}" for value in row["sweep"])]
              for row in held]
    if sweeps:
        parts.append("H3-H1 (dB) at each code of the stepped runs, 10 ns dwell after each code change:")
        parts.append(table(["corner", "temp (C)", *map(str, CODES)], sweeps))
    parts.append(f".. image:: img/{IMAGE.name}\n   :alt: H3-H1 at the held code against temperature, per corner")
    return "\n\n".join(parts), len(failed), len(missed)


def write_document(document, block):
    text = document.read_text() if document.exists() else f"Temperature hold\n================\n\n{BEGIN}\n{END}\n"
    document.write_text(between(text, BEGIN, END, f"\n{block}\n", document))


def log_days(folders):
    return run_days([log for folder in folders for log in folder.glob("command.log")])


def read_record(path):
    head, _, output = path.read_text().partition("\n---\n")
    record = dict(line.split(" ", 1) for line in head.splitlines())
    record["cpu_s"], record["wall_s"] = float(record["cpu_s"]), float(record["wall_s"])
    record["output"] = output
    return record


def main():
    parser = argparse.ArgumentParser(description="The trim code held from 27 C to -20 and 85 C, at five corners.")
    parser.add_argument("--out", default="build/signoff/temperature_hold", help="run folder, emptied first")
    parser.add_argument("-j", type=int, default=3, help="simulations at once (at most 3)")
    parser.add_argument("--written", action="store_true", help="write the record from the run folder's last run")
    args = parser.parse_args()
    if not 1 <= args.j <= 3:
        sys.exit("-j: 1 to 3 simulations at once")

    corners = tomllib.loads(LIMITS.read_text())["corner"]
    names = [corner["name"] for corner in corners]
    out = ROOT / args.out
    path = out / "temperature_hold_sim.txt"
    if args.written:
        if not path.exists():
            sys.exit(f"{path}: no earlier run")
    else:
        script = shlex.join(["python3", "doc/temperature_hold.py", "--out", args.out, "-j", str(args.j)])
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(names), "--at", f"temp={PICK_C}",
                   "--out", args.out, "-j", str(args.j)]
        commit = commit_words(ROOT, SOURCES)
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if not (out / "spec").is_dir():
            sys.exit(f"signoff sim ran nothing (exit {result.returncode}):\n{result.stdout}{result.stderr}")
        path.write_text(f"script {script}\ncommand {shlex.join(command)}\ncommit {commit}\n"
                        f"exit {result.returncode}\ncpu_s {cpu:.1f}\nwall_s {wall:.1f}\n---\n{result.stdout}{result.stderr}")
    record = read_record(path)

    bench = out / "spec" / BENCH
    # signoff's line for each run: "temperature_hold tt temp=27.0: figures or the failure"
    summaries = dict(re.findall(rf"(?m)^{BENCH} (\S+)[^:\n]*: (.*)$", record["output"]))
    folders = {}
    for name in names:
        # signoff names a run with --at after its corner and setting: tt_temp_27.0
        found = [folder for folder in bench.glob(f"{name}_temp_*")
                 if re.fullmatch(r"-?[\d.]+", folder.name.removeprefix(f"{name}_temp_"))
                 and float(folder.name.removeprefix(f"{name}_temp_")) == PICK_C]
        if len(found) > 1:
            sys.exit(f"{bench}: {len(found)} run folders of {name} at {PICK_C} C")
        folders[name] = found[0] if found else bench / f"{name}_temp_{PICK_C}"
    all_rows = []
    for name in names:
        summary = summaries.get(name)
        if summary and re.match(r"\w+=", summary):
            summary = None          # figures, not a failure
        all_rows += rows(name, folders[name] / "command.log", summary)

    days = log_days(folders.values())
    note = f"core extracted, signoff sim {days.removeprefix('on ')}, commit {record['commit'].split()[0]}"
    write_sheet(SHEET, all_rows, f"Generated by doc/temperature_hold.py from {record['command']} "
                                 f"({days}, commit {record['commit']}); core extracted, other blocks schematics")
    draw(IMAGE, all_rows, corners, note)
    block, failed, missed = render(all_rows, corners, record, days)
    write_document(DOCUMENT, block)
    print(f"wrote {SHEET.relative_to(ROOT)}, {IMAGE.relative_to(ROOT)} and {DOCUMENT.relative_to(ROOT)}: "
          f"{len(all_rows) - failed} of {len(all_rows)} cases ran, {missed} miss a limit; "
          f"{record['cpu_s'] / 60:.1f} CPU-min, {record['wall_s'] / 60:.1f} min wall")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
