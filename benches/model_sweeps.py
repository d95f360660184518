"""Model sweeps at the corner: input power and code by input frequency, on the model fitted here.

The blocks run as transistors at all 16 codes, the fit makes one card a code, and the trim
procedure picks the corner's code on the transistors. The model then runs the power sweep
at that code and every code at every frequency. The whole tripler (transistors) runs at
the picked code at the grid's check points: the power sweep's ends, centre and the points
around +3 dBm at 2.2 GHz, the band's sweep at +3 dBm from 1.8 to 2.5 GHz, and the band's
ends at 0 and +6 dBm. Writes power.csv, code_frequency.csv and model_check.csv in
$SIGNOFF_DIR, with the columns of doc/sweeps; prints the pick and the model's worst figures.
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
# (f0, pin_dbm) where the whole tripler runs beside the model, at every corner: the power
# sweep's reach at 2.2 GHz, the band's sweep at +3 dBm, and the band's ends from 0 to +6 dBm
CHECKS = ((2.2e9, -5.0), (2.2e9, 0.0), (2.2e9, 3.0), (2.2e9, 6.0), (2.2e9, 10.0),
          (1.8e9, 3.0), (1.9e9, 3.0), (2.4e9, 3.0), (2.5e9, 3.0),
          (1.9e9, 0.0), (1.9e9, 6.0), (2.4e9, 0.0), (2.4e9, 6.0))
PERIODS = 16
SETTLE = 20e-9

POWER_COLUMNS = ["corner", "pin_dbm", "code", "h1_dbm", "h2_dbm", "h3_dbm", "fund_sup_db", "status"]
CODE_FREQUENCY_COLUMNS = ["corner", "f0_ghz", "code", "h1_dbm", "h3_dbm", "fund_sup_db", "status"]
MODEL_CHECK_COLUMNS = ["corner", "f0_ghz", "pin_dbm", "code", "h3_model_dbm", "h3_transistor_dbm", "difference_db",
                       "fund_sup_model_db", "fund_sup_transistor_db", "status"]


def transistor_point(folder, code, pin_dbm, f0=F0):
    """The whole tripler at one code, power and frequency: its output spectrum over 16 periods."""
    t, waves = run_code(folder / f"transistor_{pin_dbm:+g}dbm_{f0 / 1e9:.1f}ghz.sp", SETTLE + PERIODS / f0, code, f0,
                        pin_dbm)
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
    checks = run_model(folder, cards, [(f"k{k}", f"tripler_c{picked}", f0, pin) for k, (f0, pin) in enumerate(CHECKS)],
                       name="model_check")
    cpu_model = children_cpu_seconds() - start

    write(folder / "power.csv", POWER_COLUMNS,
          [[corner, pin, picked, *(f"{power[f'p{k}'].dbm(h):.3f}" for h in (1, 2, 3)),
            f"{power[f'p{k}'].fund_sup_db:.3f}", "ok"] for k, pin in enumerate(POWERS)])
    rows = []
    for k, (code, f0) in enumerate(grid):
        spectrum = band[f"c{code}_f{k}"]
        rows.append([corner, f"{f0 / 1e9:.2f}", code, f"{spectrum.dbm(1):.3f}", f"{spectrum.dbm(3):.3f}",
                     f"{spectrum.fund_sup_db:.3f}", "ok"])
    write(folder / "code_frequency.csv", CODE_FREQUENCY_COLUMNS, rows)

    # THE MODEL AGAINST THE TRANSISTORS OVER THE GRID
    start = children_cpu_seconds()
    rows, errors = [], []
    for k, (f0, pin) in enumerate(CHECKS):
        model, transistor = checks[f"k{k}"], transistor_point(folder, picked, pin, f0)
        errors.append(model.dbm(3) - transistor.dbm(3))
        rows.append([corner, f"{f0 / 1e9:.2f}", f"{pin:g}", picked, f"{model.dbm(3):.3f}", f"{transistor.dbm(3):.3f}",
                     f"{errors[-1]:.3f}", f"{model.fund_sup_db:.3f}", f"{transistor.fund_sup_db:.3f}", "ok"])
        sign = "m" if pin < 0 else "p"
        print(f"h3_err_{f0 / 1e9:.1f}ghz_{sign}{abs(pin):g}dbm_db = {errors[-1]:.3f}".replace(".", "g", 1))
    cpu_transistors += children_cpu_seconds() - start
    write(folder / "model_check.csv", MODEL_CHECK_COLUMNS, rows)
    inside = [error for error, (f0, pin) in zip(errors, CHECKS) if 1.9e9 <= f0 <= 2.4e9 and 0 <= pin <= 6]
    print(f"h3_err_band_db = {max(abs(error) for error in inside):.3f}")
    print(f"h3_err_grid_db = {max(abs(error) for error in errors):.3f}")

    at_pick = [band[f"c{picked}_f{k}"] for k, (code, _) in enumerate(grid) if code == picked]
    print(f"h3_min_band_dbm = {min(s.dbm(3) for s in at_pick):.3f}")
    print(f"fund_sup_min_band_db = {min(s.fund_sup_db for s in at_pick):.3f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_transistors_s = {cpu_transistors:.1f}")


if __name__ == "__main__":
    bench_main(main)
