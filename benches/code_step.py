"""Code-step bench of a top by name: the inner gates' DC level after a trim code step.

One run at the trim procedure's operating point, 2.2 GHz at +3 dBm a pin: the first code for
25 ns as in the procedure's schedule (tripler/trim.py), then the steps 7 -> 8 and, after code 15
held as long, 15 -> 0, each new code held 30 ns. For each step and each node, the node's DC level,
its mean over one whole LO period, 5 ns after the step, against its mean over the hold's last
LO period: bias_err_7_8_mv and bias_err_15_0_mv are the largest over the nodes, bias_err_mv the
larger of the two.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tripler.capture import add_top_argument, bench_main, run_code
from tripler.measure import phasors

F0 = 2.2e9
SETTLE = 25e-9              # the procedure's first code, as trim.schedule's settle_first
HOLD = 30e-9
AFTER = 5e-9
TAIL = 20e-12
NODES = ("xdut.xcore.gni", "xdut.xcore.gpi")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_top_argument(parser)
    parser.add_argument("--nodes", nargs="+", default=NODES, help=f"nodes to judge (default {' '.join(NODES)})")
    args = parser.parse_args()
    names = [node.split(".")[-1].lower() for node in args.nodes]
    if len(set(names)) != len(names):
        raise ValueError(f"the nodes' last names must differ, for the figures: {' '.join(args.nodes)}")
    folder = Path(os.environ["SIGNOFF_DIR"])

    # 7 from the start, 8 at 25 ns, 15 at 55 ns and 0 at 85 ns
    schedule = [(0.0, 7), (SETTLE, 8), (SETTLE + HOLD, 15), (SETTLE + 2 * HOLD, 0)]
    steps = [(7, 8, SETTLE), (15, 0, SETTLE + 2 * HOLD)]
    saves = tuple(f"v({node})" for node in args.nodes)
    t, waves = run_code(folder / "code_step.sp", SETTLE + 3 * HOLD + TAIL, schedule, F0, saves=saves, top=args.top)

    period = 1 / F0
    levels, errors = {}, {}
    for before, after, time in steps:
        for node, name in zip(args.nodes, names):
            level = lambda start: phasors(t, waves[f"v({node})"], [0], start, period)[0].real
            levels[after, name] = level(time + HOLD - period)
            errors[before, after, name] = abs(level(time + AFTER) - levels[after, name]) * 1e3
    for before, after, _ in steps:
        for name in names:
            print(f"bias_c{after}_{name}_mv = {levels[after, name] * 1e3:.2f}")
            print(f"bias_err_{before}_{after}_{name}_mv = {errors[before, after, name]:.3f}")
        print(f"bias_err_{before}_{after}_mv = {max(errors[before, after, name] for name in names):.3f}")
    print(f"bias_err_mv = {max(errors.values()):.3f}")


if __name__ == "__main__":
    bench_main(main)
