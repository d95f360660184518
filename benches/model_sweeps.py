"""Model sweeps at the corner: input power and code by input frequency, on the model fitted here.

The blocks run as transistors at all 16 codes, the fit makes one card a code, and the trim
procedure picks the corner's code on the transistors. The model then runs the power sweep
at that code and every code at every frequency. At tt the transistors also run three points
of the power sweep, and at every corner the band's ends, 1.9 and 2.4 GHz at the picked code.
Writes power.csv, code_frequency.csv and band_check.csv in $SIGNOFF_DIR, with the columns
of doc/sweeps; prints the pick and the model's worst figures.
"""

import csv
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")     # one thread, like each ngspice run
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tripler.capture import bench_main, children_cpu_seconds, run_code
from tripler.harmonics import extract
from tripler.model import characterise, fit_cards, run_model
from tripler.trim import CODES, trim_on_ngspice

F0 = 2.2e9
PIN_DBM = 3.0
POWERS = tuple(range(-5, 11))                                   # dBm available
FREQUENCIES = tuple(round(1.8e9 + 0.05e9 * k, 3) for k in range(15))   # 1.8 to 2.5 GHz
TRANSISTOR_POWERS = (0.0, 3.0, 6.0)                             # at tt
BAND_ENDS = (1.9e9, 2.4e9)                                      # at every corner
PERIODS = 16
SETTLE = 20e-9

POWER_COLUMNS = ["corner", "pin_dbm", "code", "source", "h1_dbm", "h2_dbm", "h3_dbm", "fund_sup_db", "status"]
CODE_FREQUENCY_COLUMNS = ["corner", "f0_ghz", "code", "h1_dbm", "h3_dbm", "fund_sup_db", "status"]
BAND_CHECK_COLUMNS = ["corner", "f0_ghz", "code", "source", "h1_dbm", "h3_dbm", "fund_sup_db", "status"]


def transistor_point(folder, code, pin_dbm, f0=F0):
    """The whole tripler at one code, power and frequency: its output spectrum over 16 periods."""
    t, waves = run_code(folder / f"transistor_{pin_dbm:+g}_{f0 / 1e9:.1f}.sp", SETTLE + PERIODS / f0, code, f0, pin_dbm)
    return extract(t, waves["v(RFOUT)"], f0, SETTLE, PERIODS)


def write(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    start = children_cpu_seconds()
    cards, report = fit_cards(characterise(folder, CODES), vdd)
    for name, value in report.items():
        print(f"{name} = {value:.4g}")
    picked = trim_on_ngspice(F0, workdir=folder).code
    print(f"code = {picked}")
    cpu_transistors = children_cpu_seconds() - start

    start = children_cpu_seconds()
    power = run_model(folder, cards, [(f"p{k}", f"tripler_c{picked}", F0, pin) for k, pin in enumerate(POWERS)],
                      name="model_power")
    # one run a frequency, all 16 codes side by side
    grid = [(code, f0) for code in CODES for f0 in FREQUENCIES]
    band = {}
    for k, f0 in enumerate(FREQUENCIES):
        band.update(run_model(folder, cards, [(f"c{code}_f{grid.index((code, f0))}", f"tripler_c{code}", f0, PIN_DBM)
                                              for code in CODES], name=f"model_band_{k}"))
    cpu_model = children_cpu_seconds() - start

    rows = []
    for k, pin in enumerate(POWERS):
        spectrum = power[f"p{k}"]
        rows.append([corner, pin, picked, "model", *(f"{spectrum.dbm(h):.3f}" for h in (1, 2, 3)),
                     f"{spectrum.fund_sup_db:.3f}", "ok"])
    if corner == "tt":
        start = children_cpu_seconds()
        for pin in TRANSISTOR_POWERS:
            spectrum = transistor_point(folder, picked, pin)
            model = power[f"p{POWERS.index(int(pin))}"]
            rows.append([corner, f"{pin:g}", picked, "transistor", *(f"{spectrum.dbm(h):.3f}" for h in (1, 2, 3)),
                         f"{spectrum.fund_sup_db:.3f}", "ok"])
            print(f"h3_err_{pin:+g}dbm_db = {model.dbm(3) - spectrum.dbm(3):.3f}")
        cpu_transistors += children_cpu_seconds() - start
    write(folder / "power.csv", POWER_COLUMNS, rows)

    rows = []
    for k, (code, f0) in enumerate(grid):
        spectrum = band[f"c{code}_f{k}"]
        rows.append([corner, f"{f0 / 1e9:.2f}", code, f"{spectrum.dbm(1):.3f}", f"{spectrum.dbm(3):.3f}",
                     f"{spectrum.fund_sup_db:.3f}", "ok"])
    write(folder / "code_frequency.csv", CODE_FREQUENCY_COLUMNS, rows)

    # THE BAND'S ENDS ON TRANSISTORS
    start = children_cpu_seconds()
    rows = []
    for f0 in BAND_ENDS:
        k = grid.index((picked, round(f0, 3)))
        model, spectrum = band[f"c{picked}_f{k}"], transistor_point(folder, picked, PIN_DBM, f0)
        for source, result in (("model", model), ("transistor", spectrum)):
            rows.append([corner, f"{f0 / 1e9:.2f}", picked, source, f"{result.dbm(1):.3f}", f"{result.dbm(3):.3f}",
                         f"{result.fund_sup_db:.3f}", "ok"])
        print(f"h3_err_{f0 / 1e9:.1f}ghz_db = {model.dbm(3) - spectrum.dbm(3):.3f}".replace(".", "g", 1))
    cpu_transistors += children_cpu_seconds() - start
    write(folder / "band_check.csv", BAND_CHECK_COLUMNS, rows)

    at_pick = [band[f"c{picked}_f{k}"] for k, (code, _) in enumerate(grid) if code == picked]
    print(f"h3_min_band_dbm = {min(s.dbm(3) for s in at_pick):.3f}")
    print(f"fund_sup_min_band_db = {min(s.fund_sup_db for s in at_pick):.3f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_transistors_s = {cpu_transistors:.1f}")


if __name__ == "__main__":
    bench_main(main)
