"""Runs the main bench on 10 mismatch samples at the corner with the least fundamental suppression
of the last whole run, and writes doc/mismatch_record.rst."""

import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

from records import figures, renew, run_days, table

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "mismatch_record.rst"
BEGIN, END = ".. mismatch record: begin", ".. mismatch record: end"
CORNERS = ("tt", "ss_cold", "ff_cold", "sf_hot", "fs_hot")
SAMPLES = 10
TARGET_DB = 12.0
WANTED = ("code", "fund_sup_min_db", "h2_sup_min_db", "h3_min_dbm", "iout_dc_min_frac", "iout_dc_max_frac")


def least_corner(run):
    """The corner whose main bench gave the least fundamental suppression in the whole run."""
    found = {}
    for corner in CORNERS:
        log = run / "spec" / "main" / corner / "command.log"
        if not log.exists():
            sys.exit(f"no main bench at {corner} in {run}: run the whole sign-off first")
        values = figures(log)
        if "fund_sup_min_db" not in values:
            sys.exit(f"{log}: printed no fund_sup_min_db")
        found[corner] = values["fund_sup_min_db"]
    return min(found, key=found.get), found


def outcome(folder):
    """The sample's figures, or the reason it has none."""
    log = folder / "command.log"
    if not log.exists():
        return None, "the bench left no log"
    values = figures(log)
    if missing := [name for name in WANTED if name not in values]:
        errors = re.findall(r"(?m)^error: (.*)$", log.read_text(errors="replace"))
        return None, errors[-1] if errors else f"printed no {', '.join(missing[:3])}"
    return values, ""


def render(corner, nominal, cases, command, days):
    rows, failures, done = [], [], []
    for label, (values, reason) in cases:
        if values is None:
            failures.append(f"- {label} failed, {reason}.")
            rows.append([label] + ["failed"] * 5)
            continue
        done.append(values)
        rows.append([label, str(int(values["code"])), f"{values['fund_sup_min_db']:.2f}", f"{values['h2_sup_min_db']:.2f}",
                     f"{values['h3_min_dbm']:.2f}",
                     f"{values['iout_dc_min_frac']:.3f} to {values['iout_dc_max_frac']:.3f}"])
    parts = [f"The figures below come from the run made {days} by ``{command}`` (``make mismatch-record``). "
             f"{corner} gave the least fundamental suppression of the five corners in the last whole run "
             f"({nominal:.2f} dB, main bench). Each sample is judged at the code that the procedure picked for "
             "the corner's nominal part, over 1.9, 2.2 and 2.4 GHz. The core is simulated from its extracted "
             "layout, fingers merged back; the other blocks are schematics with estimated wiring.",
             table(["sample", "code", "fundamental below H3 (dB)", "H2 below H3 (dB)", "H3 (dBm)", "IOUT DC (VDD)"], rows)]
    if failures:
        parts.append("\n".join(failures))
    if done:
        least = min(values["fund_sup_min_db"] for values in done)
        verdict = "meets" if least >= TARGET_DB else "misses"
        parts.append(f"Over the {len(done)} samples that ran, the least fundamental suppression is {least:.2f} dB, "
                     f"which {verdict} the {TARGET_DB:g} dB design target.")
    else:
        parts.append("No sample ran.")
    return "\n\n".join(parts), len(failures)


def main():
    parser = argparse.ArgumentParser(description="Main bench over mismatch samples at the least-suppression corner.")
    parser.add_argument("--run", default="build/signoff/tripler", help="folder of the last whole run")
    parser.add_argument("--out", default="build/signoff/mismatch_record", help="run folder, emptied first")
    parser.add_argument("-j", type=int, default=4, help="simulations at once")
    parser.add_argument("--written", action="store_true", help="write the document from the run folder's last run")
    args = parser.parse_args()

    record = ROOT / args.out / "mismatch_sim.txt"
    if args.written:
        if not record.exists():
            sys.exit(f"no earlier run: {record}")
        corner, nominal = record.read_text().splitlines()[1].split()
        nominal = float(nominal)
    else:
        corner, found = least_corner(ROOT / args.run)
        nominal = found[corner]
        command = ["signoff", "sim", "signoff/tripler.toml", "main", "--corner", corner, "--samples", str(SAMPLES),
                   "--out", args.out, "-j", str(args.j)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if not (ROOT / args.out / "spec").is_dir():
            sys.exit(f"signoff sim ran nothing (exit {result.returncode}):\n{result.stdout}{result.stderr}")
        record.write_text(f"{shlex.join(command)}\n{corner} {nominal}\nexit {result.returncode}\n{result.stdout}{result.stderr}")

    spec = ROOT / args.out / "spec" / "main"
    cases = [(f"{corner} sample {sample}", outcome(spec / f"{corner}_sample_{sample}")) for sample in range(1, SAMPLES + 1)]
    block, failed = render(corner, nominal, cases, record.read_text().split("\n", 1)[0],
                           run_days(list(spec.glob("*/command.log"))))
    renew(DOCUMENT, "Mismatch record", BEGIN, END, block)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}: {SAMPLES - failed} of {SAMPLES} samples ran")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
