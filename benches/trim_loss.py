"""Trim bench: the procedure's pick against the best of all 16 codes, each settled 5 ns.

Beside each code's suppression at RFOUT it gives the combiner's own cut, from its current into
the filter. --top takes another top by name.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tripler.capture import add_top_argument, bench_main, ngspice_capture
from tripler.harmonics import extract
from tripler.measure import combiner_cut_db
from tripler.trim import CODES, PROCEDURE_STEP, schedule, trim_on_ngspice

F0 = 2.2e9
# 5 ns is 4.5 time constants of the nodes that a code change disturbs, and the procedure's own
# captures after 3 ns agreed with those after 5 ns within 0.05 dB at every code and corner;
# the extractor's settling check judges each window
DWELL = 5e-9
# 4 periods keep the extractor's settling check on whole periods, twice the procedure's
PERIODS = 4


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_top_argument(parser)
    top = parser.parse_args().top
    folder = Path(os.environ["SIGNOFF_DIR"])
    picked = trim_on_ngspice(F0, workdir=folder, top=top).code

    # the reference steps as the procedure's captures do, so that both compare the codes alike
    windows, stop = schedule(F0, settle_first=DWELL, hold=DWELL, periods=PERIODS)
    captures = ngspice_capture(windows, stop, F0, workdir=folder, combiner=True, top=top, max_step=PROCEDURE_STEP)
    suppression, cut = {}, {}
    for code, _, start, _ in windows:
        t, v, current = captures[code]
        suppression[code] = extract(t, v, F0, start, PERIODS).fund_sup_db
        cut[code] = combiner_cut_db(t, current, F0, start, PERIODS / F0)
    best = max(CODES, key=lambda code: suppression[code])
    for code in CODES:
        print(f"fund_sup_c{code}_db = {suppression[code]:.3f}")
        print(f"combiner_cut_c{code}_db = {cut[code]:.3f}")
    print(f"code = {picked}")
    print(f"best_code = {best}")
    print(f"combiner_best_code = {max(CODES, key=lambda code: cut[code])}")
    print(f"loss_db = {suppression[best] - suppression[picked]:.3f}")


if __name__ == "__main__":
    bench_main(main)
