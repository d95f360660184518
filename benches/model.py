"""Model bench: block simulations at the corner, the model's fit, and the model against the transistors.

The blocks run as transistors (the core extracted, as the sign-off gives it) through the
probed characterisation run and the small-signal sweeps; the fit makes one card a code; the
model and the whole tripler then run at codes 0, 8 and 15, 2.2 GHz, +3 dBm. Prints h3_err_db,
the worst difference of the output's third harmonic, each code's two figures, the fits'
residuals, and the CPU time of the block simulations, the fit, the model's run and the
transistors' run.
"""

import os
import resource
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")     # one thread, like each ngspice run
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tripler.capture import bench_main, children_cpu_seconds, ngspice_capture
from tripler.harmonics import extract
from tripler.model import characterise, fit_cards, run_model
from tripler.trim import schedule

F0 = 2.2e9
PIN_DBM = 3.0
CODES = (0, 8, 15)
PERIODS = 8


def cpu_of_self():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    start = children_cpu_seconds()
    data = characterise(folder, CODES)
    cpu_blocks = children_cpu_seconds() - start
    start = cpu_of_self()
    cards, report = fit_cards(data, vdd)
    cpu_fit = cpu_of_self() - start
    # the corner's cards, one a code, for a designer's own decks
    (folder / "tripler_cards.spice").write_text("".join(cards.values()))
    for name, value in report.items():
        print(f"{name} = {value:.4g}")

    start = children_cpu_seconds()
    model = run_model(folder, cards, [(f"c{code}", f"tripler_c{code}", F0, PIN_DBM) for code in CODES])
    cpu_model = children_cpu_seconds() - start

    start = children_cpu_seconds()
    windows, stop = schedule(F0, settle_first=15e-9, hold=5e-9, periods=PERIODS, codes=CODES)
    captures = ngspice_capture(windows, stop, F0, PIN_DBM, workdir=folder, first_code=8)
    cpu_transistors = children_cpu_seconds() - start

    errors = []
    for code, _, t_start, _ in windows:
        transistor = extract(*captures[code], F0, t_start, PERIODS).dbm(3)
        errors.append(model[f"c{code}"].dbm(3) - transistor)
        print(f"h3_model_c{code}_dbm = {model[f'c{code}'].dbm(3):.3f}")
        print(f"h3_transistor_c{code}_dbm = {transistor:.3f}")
        print(f"h3_err_c{code}_db = {errors[-1]:.3f}")
    print(f"h3_err_db = {max(abs(error) for error in errors):.3f}")
    print(f"cpu_blocks_s = {cpu_blocks:.1f}")
    print(f"cpu_fit_s = {cpu_fit:.1f}")
    print(f"cpu_model_s = {cpu_model:.2f}")
    print(f"cpu_transistors_s = {cpu_transistors:.1f}")


if __name__ == "__main__":
    bench_main(main)
