"""Writes README.md's results table, per-corner signal budget and model agreement from a whole run's folder."""

import argparse
import csv
import datetime
import json
import math
import sys
from pathlib import Path

from records import between, figures

CORNERS = ("tt", "ss_cold", "ff_cold", "sf_hot", "fs_hot")
DRAWN = ("tripler_input", "tripler_bias", "tripler_core", "tripler_core_passives", "tripler_hpf", "tripler_buffer",
         "tripler_decap")


def replace(text, name, block):
    return between(text, f"<!-- {name}: begin -->", f"<!-- {name}: end -->", block, "README.md")


def budget(spec):
    lines = ["| corner | V1 at 2.2 GHz (mV peak) | BIN at 6.6 GHz (mV peak) | buffer gain (dB) | "
             "RFOUT at 6.6 GHz (dBm) | least H3 over the band (dBm) | margin to -12 dBm (dB) |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        values = figures(spec / "main" / corner / "command.log")
        rfout = values["rfout_h3_mv_2g2"] / 1e3
        lines.append(f"| {corner} | {values['v1_mv_2g2']:.0f} | {values['bin_h3_mv_2g2']:.1f} | "
                     f"{20 * math.log10(values['rfout_h3_mv_2g2'] / values['bin_h3_mv_2g2']):.1f} | "
                     f"{10 * math.log10(rfout ** 2 / 100 / 1e-3):.1f} | {values['h3_min_dbm']:.1f} | "
                     f"{values['h3_min_dbm'] + 12:.1f} |")
    return "\n".join(lines)


def agreement(spec):
    """The model bench at each corner: the model's and the transistors' H3 per code, and the CPU of each side."""
    lines = ["| corner | code 0: model, transistors (dBm) | code 8 | code 15 | worst difference (dB) | "
             "CPU: blocks, fit, model, transistors (s) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        values = figures(spec / "model" / corner / "command.log")
        codes = [f"{values[f'h3_model_c{code}_dbm']:.2f}, {values[f'h3_transistor_c{code}_dbm']:.2f}" for code in (0, 8, 15)]
        cpu = ", ".join(f"{values[f'cpu_{part}_s']:.1f}" for part in ("blocks", "fit", "model", "transistors"))
        lines.append(f"| {corner} | {' | '.join(codes)} | {values['h3_err_db']:.2f} | {cpu} |")
    return "\n".join(lines)


def blocks(runs):
    """Each drawn block's own configuration: its verdict, area, wiring and main function per corner."""
    lines = ["| block | verdict | area (um2) | wiring (fF) | " + " | ".join(f"H3 lead, {c} (dB)" for c in CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for block in DRAWN:
        folder = runs / block
        try:
            report = json.loads((folder / "report.json").read_text())
            rows = list(csv.DictReader((folder / "spec" / "values.csv").open()))
        except (OSError, ValueError) as error:
            sys.exit(f"results_table: {block}: {error}")
        values = {row["where"]: float(row["value"]) for row in rows if row["row"] == "function"}
        figures = report["figures"]
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            sys.exit(f"results_table: {block}: no function figure at {', '.join(missing)}")
        lines.append(f"| {block} | {report['verdict']} | {figures[f'{block}.area_um2']:.0f} | "
                     f"{figures[f'{block}.wiring_fF']:.0f} | " + " | ".join(f"{values[c]:.2f}" for c in CORNERS) + " |")
    return "\n".join(lines)


def diff_corners(spec):
    """The differential mode's figures per corner: the main bench at the picked code, the trim bench's best code."""
    lines = ["| corner | picked code | best code | H3, least (dBm) | fundamental below H3 (dB) | H2 below H3 (dB) | "
             "combiner's own H3-H1 (dB) | IOUT DC from VDD/2 (VDD) | return loss, P and N pins (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        main_values = figures(spec / "main" / corner / "command.log")
        trim_values = figures(spec / "trim" / corner / "command.log")
        lines.append(f"| {corner} | {main_values['code']:.0f} | {trim_values['best_code']:.0f} | "
                     f"{main_values['h3_min_dbm']:.2f} | {main_values['fund_sup_min_db']:.2f} | "
                     f"{main_values['h2_sup_min_db']:.2f} | {main_values['combiner_cut_db']:.2f} | "
                     f"{main_values['iout_dc_dev_frac']:.3f} | {main_values['rl_p_min_db']:.1f}, "
                     f"{main_values['rl_n_min_db']:.1f} |")
    return "\n".join(lines)


def results(run):
    """A whole run's spec folder, its results table and the day it was made."""
    spec = Path(run) / "spec"
    table = (spec / "table.md").read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit(f"{spec / 'table.md'}: not a signoff results table")
    return spec, table, datetime.date.fromtimestamp((spec / "table.md").stat().st_mtime).isoformat()


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def beside(table, other, label):
    """The results table with the other run's worst figure and its place after each row's own."""
    lines = table.splitlines()
    header = cells(lines[0])
    if header[:3] != ["Row", "Limit", "Worst"] or "Where" not in header:
        sys.exit(f"results_table: the results table's columns are {header}")
    other_lines = other.splitlines()
    found = {}
    for line in other_lines[2:]:
        row = dict(zip(cells(other_lines[0]), cells(line)))
        found[row["Row"]] = (row["Worst"], row["Where"])
    where = header.index("Where")
    out = ["| " + " | ".join(header[:where + 1] + [f"Worst, {label}", f"Where, {label}"] + header[where + 1:]) + " |",
           "|" + "---|" * (len(header) + 2)]
    for line in lines[2:]:
        row = cells(line)
        if row[0] not in found:
            sys.exit(f"results_table: row '{row[0]}' is not in the other run")
        out.append("| " + " | ".join(row[:where + 1] + list(found[row[0]]) + row[where + 1:]) + " |")
    return "\n".join(out)


def diff_results(run, readme_path):
    """README.md's results of the differential mode, from its whole run's folder."""
    spec, table, day = results(run)
    source = (f"Generated by doc/results_table.py from the whole run `signoff run signoff/tripler_diff.toml` "
              f"made on {day}, every block from its schematic; the inductor its lumped model.")
    readme = Path(readme_path)
    text = replace(readme.read_text(), "diff results",
                   f"{source}\n\n{table}\n\nPer corner, from the benches main and trim of the same run:\n\n"
                   f"{diff_corners(spec)}")
    readme.write_text(text)


def main(run, readme_path, other_bound):
    spec, table, day = results(run)
    source = (f"Generated by doc/results_table.py from the whole run `signoff run signoff/tripler.toml` "
              f"made on {day}. Every drawn block is simulated from its extracted layout (C only), those with "
              f"transistors with their fingers merged back and the kit's whole device model (pre_layout=1); "
              f"the inductor is its lumped model and the top, which wires the blocks, a schematic with the "
              f"wires between blocks estimated.")
    if other_bound:
        _, other, other_day = results(other_bound)
        source += (f" Beside each row's worst figure stands the other bound, the same configuration run "
                   f"with the merged devices at pre_layout=0 as Magic writes them (`make pre-layout-0`, "
                   f"made on {other_day} from the same sources); Status is the judged run's.")
        table = beside(table, other, "pre_layout=0")
    readme = Path(readme_path)
    text = replace(readme.read_text(), "results", f"{source}\n\n{table}")
    text = replace(text, "budget", f"{source} Columns 2 to 5 are at the picked code, the last two "
                                   f"the least of 1.9, 2.2 and 2.4 GHz input (bench main).\n\n{budget(spec)}")
    text = replace(text, "model", f"Generated by doc/results_table.py from the bench model of the whole run "
                                  f"`signoff run signoff/tripler.toml` made on {day}: third harmonic at RFOUT, 2.2 GHz, "
                                  f"+3 dBm, of the model fitted at the corner in the same run and of the whole tripler, "
                                  f"both from every drawn block's extracted layout.\n\n{agreement(spec)}")
    text = replace(text, "blocks", f"Generated by doc/results_table.py from each drawn block's own configuration "
                                   f"(`signoff run signoff/BLOCK.toml`), run beside the whole run above: the "
                                   f"verdict, signoff's area and wiring figures, and the locked row function "
                                   f"(third harmonic over every other output tone, code 8, 2.2 GHz) with that "
                                   f"block extracted and the rest as schematics.\n\n{blocks(Path(run).parent)}")
    readme.write_text(text)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Renew README.md's tables from whole runs.")
    parser.add_argument("run", help="the tripler's whole run, build/signoff/tripler")
    parser.add_argument("readme")
    parser.add_argument("--other-bound", help="the same configuration's run at pre_layout=0")
    parser.add_argument("--diff", help="the differential mode's whole run")
    args = parser.parse_args()
    main(args.run, args.readme, args.other_bound)
    if args.diff:
        diff_results(args.diff, args.readme)
