"""Writes the datasheet's records in doc/datasheet/ and its generated tables from a whole run's folder."""

import argparse
import csv
import datetime
import hashlib
import io
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk

from records import between, figures, table

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tripler.harmonics import CaptureError, read_wrdata  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
from trim_loss import DWELL  # noqa: E402

DOCUMENT = ROOT / "doc" / "datasheet.rst"
RECORDS = ROOT / "doc" / "datasheet"
CODES = range(16)
CENTRE = 8
BAND = {"1g9": 1.9, "2g2": 2.2, "2g4": 2.4}     # main bench's figure tags, input GHz
S11_POINTS = 26                                  # main bench's .ac sweep, 1.9 to 2.4 GHz
SPECTRUM_F0_GHZ = 2.2                            # function bench: code 8, 2.2 GHz
MODEL_BENCHES = {"model"}

# LAYOUT
CORE = "tripler_core"
LABEL_TYPE = 25                                  # port labels of layout/tripler_core.py
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}

# signoff's words in spec/table.md, and the datasheet's
STATUS = re.compile(r"^(met|missed|measured|not measured)(?: on [\w ]+?)?( \(stretch\))?$")
STATUS_WORDS = {"met": "met", "missed": "missed", "measured": "reported, no limit", "not measured": "not measured"}


class RunError(Exception):
    """The run folder cannot give a record."""


# THE RUN
def git(repo, *args):
    result = subprocess.run(["git", "-C", str(repo), *args], capture_output=True)
    return result.stdout if result.returncode == 0 else None


def identify(run, report, commit):
    """(repository, full and short commit) whose tracked files match every input of the run."""
    top = git(run, "rev-parse", "--show-toplevel")
    if not top and not commit:
        raise RunError(f"{run} lies in no git repository, so give the commit that the run was made at (--commit)")
    repository = Path(top.decode().strip()) if top else ROOT
    full = git(repository, "rev-parse", "--verify", f"{commit or 'HEAD'}^{{commit}}")
    if full is None:
        raise RunError(f"{repository}: no commit {commit or 'HEAD'} to name the run by")
    full = full.decode().strip()
    inputs = report.get("inputs") or {}
    differ, tracked = [], 0
    for path, digest in inputs.items():
        blob = git(repository, "show", f"{full}:{path}")
        if blob is None:
            # built files (the drawn core and its extraction) are not committed
            if not path.startswith("build/"):
                differ.append(f"{path} (absent)")
            continue
        tracked += 1
        if hashlib.sha256(blob).hexdigest() != digest:
            differ.append(path)
    if differ or not tracked:
        raise RunError(f"the run's inputs do not match commit {full[:7]} of {repository}: "
                       f"{', '.join(differ) if differ else 'none of them is tracked'}; "
                       "a datasheet names a committed run (give it with --commit)")
    return repository, full, git(repository, "rev-parse", "--short", full).decode().strip()


def outermost(numbers, least=None, greatest=None):
    """The value furthest outside the row's limits; within them, the one nearest a limit."""
    if not numbers:
        return None
    def excess(value):
        beyond = [bound - value for bound in [least] if bound is not None]
        beyond += [value - bound for bound in [greatest] if bound is not None]
        return max(beyond) if beyond else 0.0
    return max(numbers, key=excess)


def configuration(repository, commit, name):
    """Rows, corners and pending reasons of signoff/NAME.toml and what it includes, at the commit."""
    rows, corners, queue = [], [], [f"signoff/{name}.toml"]
    while queue:
        path = queue.pop(0)
        text = git(repository, "show", f"{commit}:{path}")
        if text is None:
            raise RunError(f"{path} is not in commit {commit[:7]}")
        data = tomllib.loads(text.decode())
        include = data.get("include", [])
        queue += [include] if isinstance(include, str) else include
        rows += data.get("spec", [])
        corners += data.get("corner", [])
    pending = {}
    text = git(repository, "show", f"{commit}:signoff/pending")
    for line in (text.decode() if text else "").splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return rows, [corner["name"] for corner in corners], pending


def netlists(run):
    """Cells simulated from their extraction and cells simulated from their schematic."""
    folder = run / "netlists"
    names = sorted(path.name for path in folder.glob("*.spice"))
    if not names:
        raise RunError(f"{folder}: no netlists")
    schematic = [name.removesuffix(".schematic.spice") for name in names if name.endswith(".schematic.spice")]
    extracted = [name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice")]
    return extracted, schematic


def signoff_table(path):
    """[(about, limit, unit, status)] of signoff's spec/table.md, in its order."""
    if not path.exists():
        raise RunError(f"{path}: no results table")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit |"):
        raise RunError(f"{path}: not a signoff results table")
    found = []
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RunError(f"{path}:{number}: {len(cells)} columns, not 8")
        found.append((cells[0], cells[1], cells[3], cells[7]))
    return found


def values(path):
    """{row: [(where, value, unit)]} of signoff's spec/values.csv."""
    if not path.exists():
        raise RunError(f"{path}: no values")
    reader = csv.reader(io.StringIO(path.read_text()))
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise RunError(f"{path}: columns {header}, not row, where, value, unit, netlist")
    found = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != 5:
            raise RunError(f"{path}:{number}: {len(fields)} fields, not 5")
        try:
            value = float(fields[2])
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {fields[2]!r}") from None
        found.setdefault(fields[0], []).append((fields[1], value, fields[3]))
    return found


def log_figures(path, wanted):
    if not path.exists():
        raise RunError(f"{path}: the bench left no log")
    found = figures(path)
    if missing := [name for name in wanted if name not in found]:
        raise RunError(f"{path}: printed no {', '.join(missing)}")
    return found


# NUMBERS AND WORDS
def number(value):
    if value == 0:
        return "0"
    return f"{value:.2g}" if abs(value) < 1 else f"{value:.2f}"


def span(wheres, corners):
    """What the least and greatest of a row run over, in words."""
    samples = [re.fullmatch(r"(\w+) sample \d+", where) for where in wheres]
    if all(samples):
        bases = sorted({match[1] for match in samples})
        return f"{len(wheres)} mismatch samples at {', '.join(bases)}"
    if len(wheres) == 1:
        return re.sub(r" temp=([-\d.]+)", r" at \1 C", wheres[0])
    if sorted(wheres) == sorted(corners):
        return f"the {len(corners)} corners"
    return ", ".join(wheres)


def words(items, last=" and "):
    """a, b and c"""
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])}{last}{items[-1]}"


def verb(count):
    return "is" if count == 1 else "are"


# BLOCKS
def electrical(rows, corners, pending, found, results, source, name, run_words):
    by_about = {}
    for row in rows:
        if "about" not in row:
            raise RunError(f"row {row['name']} has no about text to match signoff's table")
        by_about[row["about"]] = row
    header = ["Parameter", "Row", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Over", "Status", "Source"]
    lines, notes, seen, counts = [], [], set(), {}
    for about, limit, unit, status_text in results:
        if about not in by_about:
            raise RunError(f"signoff's table has a row that the configuration lacks: {about!r}")
        row = by_about[about]
        seen.add(row["name"])
        match = STATUS.match(status_text)
        if not match:
            raise RunError(f"row {row['name']}: unknown status {status_text!r} in signoff's table")
        status = STATUS_WORDS[match[1]] + (", stretch" if match[2] else "")
        cases = found.get(row["name"], [])
        if match[1] != "not measured" and not cases:
            raise RunError(f"row {row['name']} is {status_text!r} but spec/values.csv has no value for it")
        if any(case_unit != unit for _, _, case_unit in cases):
            raise RunError(f"row {row['name']}: values.csv and signoff's table differ on the unit")
        numbers = [value for _, value, _ in cases]
        wheres = [where for where, _, _ in cases]
        typical = [value for where, value, _ in cases if where == "tt"]
        least = greatest = ""
        if len(numbers) > 1 or numbers and not typical:
            least, greatest = number(min(numbers)), number(max(numbers))
        bench = row["figure"].split(".")[0]
        where_text = span(wheres, corners) if cases else ", ".join(row.get("corners", ["every corner"]))
        lines.append([about, row["name"], limit, least, number(typical[0]) if typical else "", greatest, unit,
                      where_text, status, (f"model against transistors, {name}" if cases else f"model against transistors, not run at {name}")
                      if bench in MODEL_BENCHES else f"{source}, {name}"])
        if match[1] in ("missed", "not measured"):
            reason = pending.get(f"tripler:spec:{row['name']}") or pending.get(row["name"])
            worst = outermost(numbers, row.get("min"), row.get("max"))
            figure = f": {number(worst)} {unit} against {limit} {unit}" if match[1] == "missed" else ""
            notes.append(f"- ``{row['name']}``{' (stretch)' if match[2] else ''} is {match[1]}{figure}. "
                         + (f"On the pending list: {reason}." if reason else "It stands on no line of the pending list."))
        counts[match[1]] = counts.get(match[1], 0) + 1
    if missing := [row["name"] for row in rows if row["name"] not in seen]:
        raise RunError(f"signoff's table lacks the rows {', '.join(missing)}")
    tally = {"met": "met", "missed": "missed", "not measured": "not measured", "measured": "reported with no limit"}
    text = (f"Generated by doc/datasheet_records.py from {run_words}. Every drawn block is simulated from "
            f"its extracted layout (C only), those with transistors with their fingers merged back; the "
            f"inductor is its lumped model, and the top that wires the blocks a schematic with the wires "
            f"between blocks estimated. Typ is the value at tt, and Min and Max run over the cases named under Over. "
            f"Of the {len(lines)} rows, "
            f"{words([f'{counts[key]} {verb(counts[key])} {tally[key]}' for key in tally if key in counts])}.")
    return "\n\n".join([text, table(header, lines), *(["\n".join(notes)] if notes else [])])


def trim_block(codes, sweeps, run_words):
    header = ["corner", "code (main)", "code (trim)", "best of 16", "trim loss (dB)",
              f"H3-H1 at code {CENTRE} (dB)", "H3-H1 at the pick (dB)", "H3-H1 at the best (dB)"]
    lines, by_best, under = [], {}, []
    for corner, (main_code, trim_code, best, loss) in codes.items():
        sweep = sweeps[corner]
        lines.append([corner, str(main_code), str(trim_code), str(best), f"{loss:.3f}",
                      f"{sweep[CENTRE]:.2f}", f"{sweep[trim_code]:.2f}", f"{sweep[best]:.2f}"])
        by_best.setdefault(best, []).append(corner)
        under.append(sweep[best] - sweep[CENTRE])
    summary = words([f"{best} at {words(corners)}" for best, corners in sorted(by_best.items())], ", and ")
    agree = all(main_code == trim_code for main_code, trim_code, _, _ in codes.values())
    text = (f"Generated by doc/datasheet_records.py from the benches main and trim of {run_words}, "
            f"every block extracted. H3-H1 is at RFOUT with 2.2 GHz, +3 dBm in, each code settled {DWELL * 1e9:g} ns. "
            f"The best of the 16 codes is {summary}. Code {CENTRE} lies {min(under):.2f} to "
            f"{max(under):.2f} dB under the best. The main and trim benches each run the procedure, "
            + ("and they picked the same code at every corner." if agree else
               "and they picked different codes at some corners."))
    return f"{text}\n\n{table(header, lines)}"


def layout_block(run, repository, report, run_words):
    """Size of the extracted core and the places of its ports, from the GDS that the run read."""
    drawn = [path for path in report.get("inputs", {}) if Path(path).name == f"{CORE}.gds"]
    if len(drawn) != 1:
        raise RunError(f"the run read {len(drawn)} GDS files of {CORE}, not 1")
    gds = repository / drawn[0]
    if not gds.exists() or hashlib.sha256(gds.read_bytes()).hexdigest() != report["inputs"][drawn[0]]:
        raise RunError(f"{gds}: not the GDS that the run read (gone or redrawn since)")
    netlist = run / "netlists" / f"{CORE}.spice"
    if not netlist.exists():
        raise RunError(f"{netlist}: missing, so the run extracted no {CORE}")
    match = re.search(rf"(?im)^\.subckt\s+{CORE}\s+(.*)$", netlist.read_text())
    if not match:
        raise RunError(f"{netlist}: no .subckt {CORE}")
    ports = match[1].split()
    tops = gdstk.read_gds(str(gds)).top_level()
    if len(tops) != 1:
        raise RunError(f"{gds}: {len(tops)} top cells, not 1")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    places = {}
    for label in tops[0].labels:
        if label.texttype == LABEL_TYPE and label.text in ports:
            places.setdefault(label.text, []).append(
                (METALS.get(label.layer, f"layer {label.layer}"), label.origin[0] - x0, label.origin[1] - y0))
    if missing := [port for port in ports if port not in places]:
        raise RunError(f"{gds}: no label for the ports {', '.join(missing)}")
    lines = [[port, layer, f"{x:.2f}", f"{y:.2f}"] for port in ports for layer, x, y in sorted(places[port], key=lambda p: -p[2])]
    text = (f"Generated by doc/datasheet_records.py from the layout that {run_words} extracted. "
            f"The cell is {x1 - x0:.1f} by {y1 - y0:.1f} um. Places are the port labels, in um from the "
            f"cell's lower left corner.")
    return f"{text}\n\n{table(['port', 'layer', 'x (um)', 'y (um)'], lines)}"


# RECORDS
def write_csv(path, comment, header, lines):
    buffer = io.StringIO()
    buffer.write(f"# {comment}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(lines)
    path.write_text(buffer.getvalue())


def main():
    parser = argparse.ArgumentParser(description="The datasheet's records and tables from a whole run's folder.")
    parser.add_argument("run", help="run folder of `signoff run signoff/tripler.toml` (build/signoff/tripler)")
    parser.add_argument("--commit", help="commit that the run was made at (default: HEAD of the run folder's repository)")
    args = parser.parse_args()

    run = Path(args.run).resolve()
    spec = run / "spec"
    report_path = run / "report.json"
    try:
        if not report_path.exists():
            raise RunError(f"{report_path}: no report, so not a finished run")
        report = json.loads(report_path.read_text())
        verdict = report.get("verdict")
        if verdict not in ("PASS", "OPEN", "FAIL") or report.get("not_run"):
            left = f", left out {', '.join(map(str, report['not_run']))}" if report.get("not_run") else ""
            raise RunError(f"{report_path}: verdict {verdict}{left}, so not a whole run")
        name = report["name"]
        repository, commit, short = identify(run, report, args.commit)
        rows, corners, pending = configuration(repository, commit, name)
        extracted, schematic = netlists(run)
        if CORE not in extracted:
            raise RunError(f"{run / 'netlists'}: {CORE} was not simulated from its extraction")
        day = datetime.date.fromtimestamp(report_path.stat().st_mtime).isoformat()
        run_words = f"the whole run ``signoff run signoff/{name}.toml`` at commit {short} ({day}, verdict {verdict})"
        source = "extracted layout" if extracted else "schematic"
        results = signoff_table(spec / "table.md")
        found = values(spec / "values.csv")

        # per corner: the function bench at tt, main and trim everywhere
        tones = log_figures(spec / "function" / "tt" / "post.log", [f"h{k}_dbm" for k in range(1, 6)])
        band, returns, codes, sweeps = [], [], {}, {}
        for corner in corners:
            main_log = log_figures(spec / "main" / corner / "command.log", ["code", *(f"h3_dbm_{tag}" for tag in BAND)])
            trim_log = log_figures(spec / "trim" / corner / "command.log",
                                   ["code", "best_code", "loss_db", *(f"fund_sup_c{code}_db" for code in CODES)])
            code = int(main_log["code"])
            band += [[corner, code, f0, f"{main_log[f'h3_dbm_{tag}']:.3f}"] for tag, f0 in BAND.items()]
            try:
                frequency, loss = read_wrdata(spec / "main" / corner / "s11.txt")
            except CaptureError as error:
                raise RunError(str(error)) from None
            if len(loss) != S11_POINTS:
                raise RunError(f"{spec / 'main' / corner / 's11.txt'}: {len(loss)} points, not {S11_POINTS}")
            returns += [[corner, code, f"{f / 1e9:.3f}", f"{value:.3f}"] for f, value in zip(frequency, loss)]
            codes[corner] = (code, int(trim_log["code"]), int(trim_log["best_code"]), trim_log["loss_db"])
            sweeps[corner] = [trim_log[f"fund_sup_c{code}_db"] for code in CODES]

        blocks = {"electrical": electrical(rows, corners, pending, found, results, source, short, run_words),
                  "trim codes": trim_block(codes, sweeps, run_words),
                  "layout": layout_block(run, repository, report, run_words)}
    except RunError as error:
        sys.exit(f"datasheet_records.py: {error}")

    # WRITE
    # the document's markers are checked before any record is written
    text = DOCUMENT.read_text()
    for marker, block in blocks.items():
        text = between(text, f".. {marker}: begin", f".. {marker}: end", f"\n{block}\n", DOCUMENT)
    comment = (f"Generated by doc/datasheet_records.py from the whole run `signoff run signoff/{name}.toml` at "
               f"commit {short} ({day}); {', '.join(extracted)} extracted" + (f", {', '.join(schematic)} schematic" if schematic else ""))
    RECORDS.mkdir(exist_ok=True)
    write_csv(RECORDS / "run.csv", comment, ["key", "value"],
              [["config", f"signoff/{name}.toml"], ["commit", short], ["day", day], ["verdict", verdict],
               ["extracted", " ".join(extracted)], ["schematic", " ".join(schematic)]])
    write_csv(RECORDS / "spectrum_tt.csv", comment, ["corner", "code", "f0_ghz", "harmonic", "f_ghz", "dbm"],
              [["tt", CENTRE, SPECTRUM_F0_GHZ, k, f"{k * SPECTRUM_F0_GHZ:.1f}", f"{tones[f'h{k}_dbm']:.3f}"] for k in range(1, 6)])
    write_csv(RECORDS / "h3_band.csv", comment, ["corner", "code", "f0_ghz", "h3_dbm"], band)
    write_csv(RECORDS / "trim_codes.csv", comment, ["corner", "code", "fund_sup_db"],
              [[corner, code, f"{sweep[code]:.3f}"] for corner, sweep in sweeps.items() for code in CODES])
    write_csv(RECORDS / "codes.csv", comment, ["corner", "main_code", "trim_code", "best_code", "loss_db"],
              [[corner, main_code, trim_code, best, f"{loss:.3f}"] for corner, (main_code, trim_code, best, loss) in codes.items()])
    write_csv(RECORDS / "return_loss.csv", comment, ["corner", "code", "f_ghz", "return_loss_db"], returns)

    DOCUMENT.write_text(text)
    print(f"wrote {DOCUMENT.relative_to(ROOT)} and {RECORDS.relative_to(ROOT)}/ from {run_words.replace('``', '')}")


if __name__ == "__main__":
    main()
