"""Runs the trim bench on the mismatch samples at tt and at two crossings, and writes doc/trim_record.rst."""

import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

from records import between, figures, run_days, table

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "trim_record.rst"
BEGIN, END = ".. trim record: begin", ".. trim record: end"
CODES = range(16)
CENTRE = 8
SAMPLES = 10

# The two crossings whose suppression at code 8 and 2.2 GHz (function bench, core extracted)
# lies furthest from that at tt; both lie below it (see Crossings)
CROSSINGS = ("ss_bcs_cold", "ss_wcs_hot")


def outcome(folder):
    """Picked and best code, loss and span of one run folder, or the reason it has none."""
    log = folder / "command.log"
    if not log.exists():
        return None, "the bench left no log"
    values = figures(log)
    wanted = ["code", "best_code", "loss_db", *(f"fund_sup_c{code}_db" for code in CODES)]
    if missing := [name for name in wanted if name not in values]:
        errors = re.findall(r"(?m)^error: (.*)$", log.read_text(errors="replace"))
        return None, errors[-1] if errors else f"printed no {', '.join(missing[:3])}"
    sweep = [values[f"fund_sup_c{code}_db"] for code in CODES]
    return {"picked": int(values["code"]), "best": int(values["best_code"]), "loss": values["loss_db"],
            "span": max(sweep) - min(sweep), "sweep": sweep}, ""


def render(cases, commands, days):
    rows, sweeps, failures, best = [], [], [], {}
    for label, _, (result, reason) in cases:
        if result is None:
            failures.append(f"- The run at {label} failed, {reason}.")
            rows.append([label] + ["failed"] * 6)
            continue
        sweep = result["sweep"]
        rows.append([label, str(result["picked"]), str(result["best"]), f"{result['loss']:.3f}", f"{result['span']:.2f}",
                     f"{sweep[result['best']] - sweep[CENTRE]:.2f}", f"{sweep[result['picked']]:.2f}"])
        sweeps.append([label] + [f"{value:.2f}" for value in sweep])
        best.setdefault(result["best"], []).append(label)
    calls = " and ".join(f"``{command}``" for command in commands[1:])
    parts = [f"The figures below come from the runs made {days} by ``{commands[0]}``, which calls {calls}. "
             "The core is simulated from its extracted layout, fingers merged back (make extract); the other blocks are schematics with estimated wiring.",
             table(["case", "picked code", "best code", "trim loss (dB)", "span (dB)", f"best less code {CENTRE} (dB)",
                    "H3-H1 at picked (dB)"], rows)]
    if failures:
        parts.append("\n".join(failures))
    done = sum(map(len, best.values()))
    if not done:
        parts.append("No run gave a sweep, so nothing is shown of what the trim corrects.")
    elif set(best) == {CENTRE}:
        parts.append(f"The best code never leaves {CENTRE}. It is {CENTRE} in each of the {done} cases that ran, "
                     "so these runs show no error that the trim corrects.")
    else:
        moved = sum(len(labels) for code, labels in best.items() if code != CENTRE)
        parts.append(f"The best code leaves {CENTRE} in {moved} of the {done} cases that ran.")
        parts.append(table(["best code", "cases"], [[str(code), ", ".join(labels)] for code, labels in sorted(best.items())]))
    nominal = [result for _, kind, (result, _) in cases if kind == "nominal" and result]
    samples = [result for _, kind, (result, _) in cases if kind == "sample" and result]
    if nominal and samples:
        codes = sorted({result["best"] for result in samples})
        under = [result["sweep"][result["best"]] - result["sweep"][CENTRE] for result in samples]
        found = (f"is {codes[0]} in every sample, as on the nominal part" if codes == [nominal[0]["best"]] else
                 f"is {' or '.join(map(str, codes))}, against {nominal[0]['best']} on the nominal part")
        parts.append(f"Over the {len(samples)} mismatch samples at tt the best code {found}, and code {CENTRE} "
                     f"lies {min(under):.2f} to {max(under):.2f} dB under the best.")
    if sweeps:
        parts.append("H3-H1 (dB) at each code of the 16-code sweep, each code settled 10 ns:")
        parts.append(table(["case", *map(str, CODES)], sweeps))
    return "\n\n".join(parts), len(failures)


def log_days(folders):
    return run_days([log for folder in folders for log in folder.glob("*/command.log*")])


def write(document, block):
    text = document.read_text() if document.exists() else f"Trim record\n===========\n\n{BEGIN}\n{END}\n"
    document.write_text(between(text, BEGIN, END, f"\n{block}\n", document))


def simulate(command, out, record):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if not (out / "spec").is_dir():
        sys.exit(f"signoff sim ran nothing (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    record.write_text(f"{shlex.join(command)}\nexit {result.returncode}\n{result.stdout}{result.stderr}")


def main():
    parser = argparse.ArgumentParser(description="Trim bench over the mismatch samples and two crossings.")
    parser.add_argument("--out", default="build/signoff/trim_record", help="run folder, emptied first")
    parser.add_argument("-j", type=int, default=2, help="simulations at once")
    parser.add_argument("--crossings", default=",".join(CROSSINGS), help="cases of benches/crossings.toml")
    parser.add_argument("--written", action="store_true", help="write the document from the run folder's last runs")
    args = parser.parse_args()

    crossings = args.crossings.split(",")
    samples_out, crossings_out = f"{args.out}/samples", f"{args.out}/crossings"
    script = shlex.join(["python3", "doc/trim_record.py", "--out", args.out, "-j", str(args.j), "--crossings", args.crossings])
    commands = [["signoff", "sim", "signoff/tripler.toml", "trim", "--corner", "tt", "--samples", str(SAMPLES),
                 "--out", samples_out, "-j", str(args.j)],
                ["signoff", "sim", "benches/crossings.toml", "trim", "--corner", args.crossings,
                 "--out", crossings_out, "-j", str(args.j)]]
    records = [ROOT / samples_out / "trim_sim.txt", ROOT / crossings_out / "trim_sim.txt"]
    if args.written:
        if missing := [str(record) for record in records if not record.exists()]:
            sys.exit(f"no earlier run: {', '.join(missing)}")
    else:
        # In turn, so that no more than -j simulations run at once
        for command, record in zip(commands, records):
            simulate(command, record.parent, record)
        (ROOT / args.out / "trim_record.txt").write_text(script + "\n")

    samples_spec, crossings_spec = ROOT / samples_out / "spec" / "trim", ROOT / crossings_out / "spec" / "trim"
    cases = [("tt nominal", "nominal", outcome(samples_spec / "tt"))]
    cases += [(f"tt sample {sample}", "sample", outcome(samples_spec / f"tt_sample_{sample}")) for sample in range(1, SAMPLES + 1)]
    cases += [(name, "crossing", outcome(crossings_spec / name)) for name in crossings]
    written = ROOT / args.out / "trim_record.txt"
    lines = [written.read_text().strip() if written.exists() else script]
    lines += [record.read_text().split("\n", 1)[0] for record in records]
    block, failed = render(cases, lines, log_days([samples_spec, crossings_spec]))
    write(DOCUMENT, block)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}: {len(cases) - failed} of {len(cases)} runs gave a sweep")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
