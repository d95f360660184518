"""Runs the short benches at the crossings of benches/crossings.toml and writes doc/crossings.rst."""

import argparse
import datetime
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

from records import between, figures as log_figures, table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
DOCUMENT = ROOT / "doc" / "crossings.rst"
BEGIN, END = ".. crossings: begin", ".. crossings: end"

# FIGURES PER BENCH
# (printed name, column heading, scale)
BENCHES = {
    "function": [("h1_dbm", "H1 (dBm)", 1), ("h2_dbm", "H2 (dBm)", 1), ("h3_dbm", "H3 (dBm)", 1),
                 ("fund_sup_db", "H3-H1 (dB)", 1), ("h2_sup_db", "H3-H2 (dB)", 1),
                 ("h3_lead_db", "H3 lead (dB)", 1)],
    "stability": [("loop_gain_db", "loop gain (dB)", 1), ("unity_ghz", "unity (GHz)", 1),
                  ("pm_deg", "margin (deg)", 1)],
    "core_current": [("iout_h1_ma", "IOUT at f (mA)", 1), ("iout_h3_ma", "IOUT at 3f (mA)", 1),
                     ("iout_h1_over_h3_db", "f over 3f (dB)", 1), ("v1_mv", "V1 (mV)", 1)],
    "input_return_loss": [("v1_dc", "V1 DC (V)", 1), ("supply_current_ma", "current (mA)", 1),
                          ("rl_min_db", "least RL (dB)", 1), ("rl_1g9_db", "RL 1.9 GHz (dB)", 1),
                          ("rl_2g4_db", "RL 2.4 GHz (dB)", 1), ("zin_real_2g2", "Re Zin 2.2 GHz (ohm)", 1)],
    "decap_impedance": [("decap_leakage_ua", "leakage (uA)", 1), ("z_band_max", "Z 1.9-4.8 GHz (ohm)", 1),
                        ("z_peak", "Z peak (ohm)", 1), ("resonance_hz", "resonance (MHz)", 1e-6)],
    "bias_operating_point": [("vbn_vgs", "VBN Vgs (V)", 1), ("vbp_vsg", "VBP Vsg (V)", 1),
                             ("vbpb_vsg", "VBPB Vsg (V)", 1), ("vbn_density_ua_um", "MN6 (uA/um)", 1),
                             ("vbp_density_ua_um", "MP3 (uA/um)", 1), ("vbpb_density_ua_um", "MP8 (uA/um)", 1),
                             ("supply_current_ua", "current (uA)", 1)],
    "bias_startup": [("vbn_settle_ns", "VBN (ns)", 1), ("vbp_settle_ns", "VBP (ns)", 1),
                     ("vbpb_settle_ns", "VBPB (ns)", 1), ("mn6_gate_settle_ns", "MN6 gate (ns)", 1),
                     ("mp3_gate_settle_ns", "MP3 gate (ns)", 1), ("mp8_gate_settle_ns", "MP8 gate (ns)", 1)],
    "hpf_ac": [("hpf_z3_min_ohm", "Z at 3f, least (ohm)", 1), ("chain_z3_min_ohm", "chain at 3f, least (ohm)", 1),
               ("hpf_fund_ratio_min_db", "Z(3f)/Z(f) (dB)", 1), ("hpf_second_ratio_min_db", "Z(3f)/Z(2f) (dB)", 1)],
    "buffer_ac": [("buffer_current_ma", "current (mA)", 1), ("gain_min_db", "least gain (dB)", 1),
                  ("input_c_max_pf", "input C (pF)", 1), ("input_r_ohm", "input R (ohm)", 1),
                  ("supply_gain_db", "supply gain (dB)", 1)],
    "buffer_settle": [("bin_tau_ns", "BIN tau (ns)", 1), ("bin_error_5ns_pct", "error at 5 ns (%)", 1),
                      ("bin_settle_ns", "1% settling (ns)", 1)],
}

# BUDGETS
# (bench, figure, least, greatest, where the architecture states it)
BUDGETS = [
    ("function", "h3_lead_db", 0, None, "the specification's main function, every corner"),
    ("function", "h3_dbm", -9, None, "margin for the drawn core at every crossing, here at 2.2 GHz and code 8"),
    ("function", "fund_sup_db", 12, None, "margin for the drawn core at every crossing, here at 2.2 GHz and code 8"),
    ("function", "h2_sup_db", 10, None, "margin for the drawn core at every crossing, here at 2.2 GHz and code 8"),
    ("stability", "pm_deg", 60, None, "the specification's buffer stability row, every corner"),
    ("core_current", "iout_h3_ma", 0.5, None, "signal budget, stated at tt"),
    ("core_current", "iout_h1_over_h3_db", None, 3, "signal budget, stated at tt"),
    ("input_return_loss", "supply_current_ma", None, 6.0, "power budget, stated at tt"),
    ("input_return_loss", "rl_min_db", 11.5, None, "return loss on the schematic at every corner, here with a 0.28 pF stand-in for the core"),
    ("decap_impedance", "z_band_max", None, 1.0, "tripler_decap, every corner"),
    ("bias_operating_point", "supply_current_ua", None, 300, "power budget, stated at tt"),
    ("bias_startup", "vbn_settle_ns", None, 50, "tripler_bias, settling from the supply"),
    ("bias_startup", "vbp_settle_ns", None, 50, "tripler_bias, settling from the supply"),
    ("bias_startup", "vbpb_settle_ns", None, 50, "tripler_bias, settling from the supply"),
    ("hpf_ac", "hpf_fund_ratio_min_db", 16, None, "tripler_hpf, at 1.9, 2.2 and 2.4 GHz"),
    ("hpf_ac", "hpf_second_ratio_min_db", 2, None, "tripler_hpf, at 1.9, 2.2 and 2.4 GHz"),
    ("buffer_ac", "buffer_current_ma", None, 7.5, "power budget, stated at tt"),
    ("buffer_ac", "input_c_max_pf", None, 0.6, "tripler_buffer"),
    ("buffer_settle", "bin_tau_ns", None, 1.1, "timing, the nodes a code change disturbs"),
]


def figures(folder):
    """{name: last value} of the 'name = number' lines in a run folder's logs."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.exists():
            found.update(log_figures(path))
    return found


def derived(bench, values):
    if bench == "core_current" and values.get("iout_h3_ma", 0) > 0 and "iout_h1_ma" in values:
        values["iout_h1_over_h3_db"] = 20 * math.log10(values["iout_h1_ma"] / values["iout_h3_ma"])
    return values


def summaries(text):
    """{(bench, corner): signoff's one-line summary of that run}."""
    return {(match[1], match[2]): match[3] for match in re.finditer(r"(?m)^(\w+) (\w[\w.+-]*): (.*)$", text)}


def failure(summary, values, wanted):
    if summary is None:
        return "signoff reported no run"
    if not re.match(r"\w+=", summary):
        return summary
    missing = [name for name in wanted if name not in values]
    return f"printed no {', '.join(missing)}" if missing else ""


def number(value):
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.0f}"


def limit_words(least, greatest):
    return f"at least {number(least)}" if greatest is None else f"at most {number(greatest)}"


def cases_table(corners):
    rows = []
    for corner in corners:
        passives = {corner.get(part, "typ") for part in ("res", "cap", "hbt")}
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                     passives.pop() if len(passives) == 1 else ", ".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))])
    return table(["case", "MOS", "VDD (V)", "temp (C)", "passives"], rows)


def render(corners, runs, summary, script, command, days):
    names = [corner["name"] for corner in corners]
    failed = missed = 0
    parts = [f"The figures below come from one run made {days} by ``{script}``, which calls "
             f"``{command}``. The core is simulated from its extracted layout, fingers merged back (make extract); the other blocks are schematics with estimated wiring. "
             "Each bench ran once at each case.",
             cases_table(corners)]
    for bench, columns in BENCHES.items():
        rows, notes = [], []
        for corner in names:
            values = derived(bench, runs.get((bench, corner), {}))
            broken = failure(summary.get((bench, corner)), values, [name for name, _, _ in columns])
            if broken:
                failed += 1
                notes.append(f"- At {corner} the run failed, {broken}.")
            rows.append([corner] + [number(values[name] * scale) if name in values else "failed"
                                    for name, _, scale in columns])
            for budget_bench, name, least, greatest, where in BUDGETS:
                if budget_bench != bench or name not in values:
                    continue
                value = values[name]
                if least is not None and value < least or greatest is not None and value > greatest:
                    missed += 1
                    notes.append(f"- At {corner}, {name} is {number(value)} against {limit_words(least, greatest)} ({where}).")
        judged = [f"{name} {limit_words(least, greatest)}" for budget_bench, name, least, greatest, _ in BUDGETS
                  if budget_bench == bench]
        section = [bench, "~" * len(bench), "", table(["case"] + [heading for _, heading, _ in columns], rows), ""]
        if judged:
            section.append(f"Budgets judged: {', '.join(judged)}.")
            section.append("")
        section += notes or (["Every case met its budgets."] if judged else ["No budget of the architecture reads this bench."])
        parts.append("\n".join(section))
    return "\n\n".join(parts), failed, missed


def write(document, block):
    text = document.read_text() if document.exists() else f"Crossings\n=========\n\n{BEGIN}\n{END}\n"
    document.write_text(between(text, BEGIN, END, f"\n{block}\n", document))


def main():
    parser = argparse.ArgumentParser(description="Short benches at the crossings, into doc/crossings.rst.")
    parser.add_argument("--out", default="build/signoff/crossings", help="run folder, emptied first")
    parser.add_argument("-j", type=int, default=2, help="simulations at once")
    parser.add_argument("--written", action="store_true", help="write the document from the run folder's last run")
    args = parser.parse_args()

    out = ROOT / args.out
    record = out / "crossings_sim.txt"
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    command = ["signoff", "sim", CONFIG, *BENCHES, "--out", args.out, "-j", str(args.j)]
    if args.written:
        if not record.exists():
            sys.exit(f"{record}: no earlier run")
    else:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if not (out / "spec").is_dir():
            sys.exit(f"signoff sim ran nothing (exit {result.returncode}):\n{result.stdout}{result.stderr}")
        script = shlex.join(["python3", "doc/crossings.py", "--out", args.out, "-j", str(args.j)])
        record.write_text(f"{script}\n{shlex.join(command)}\nexit {result.returncode}\n{result.stdout}{result.stderr}")
    script, command, text = record.read_text().split("\n", 2)
    stamps = [path.stat().st_mtime for path in (out / "spec").glob("*/*/*.log")] or [record.stat().st_mtime]
    first, last = (datetime.date.fromtimestamp(stamp).isoformat() for stamp in (min(stamps), max(stamps)))
    days = f"on {first}" if first == last else f"from {first} to {last}"
    runs = {(bench, corner["name"]): figures(out / "spec" / bench / corner["name"])
            for bench in BENCHES for corner in corners}
    block, failed, missed = render(corners, runs, summaries(text), script, command, days)
    write(DOCUMENT, block)
    print(f"wrote {DOCUMENT.relative_to(ROOT)} from {record.relative_to(ROOT)}: "
          f"{failed} failed runs, {missed} budgets missed")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
