"""Start-up time: supply at 90% to the output third harmonic within 1 dB of its final level."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from tripler.capture import bench_main
from tripler.harmonics import read_wrdata
from tripler.measure import settle_time

F0 = 2.2e9


def settle_ns(capture, vdd):
    """The start-up time, ns, from a capture of v(RFOUT) and v(VDD) in that order."""
    t, rfout = read_wrdata(capture, 4, 1)
    _, supply = read_wrdata(capture, 4, 3)
    above = np.flatnonzero(supply >= 0.9 * vdd)
    if not len(above):
        raise RuntimeError("the supply never reached 90%")
    settled = settle_time(t, rfout, 3 * F0, 4 / F0)
    return max(settled - t[above[0]], 0) * 1e9


def main():
    capture = Path(os.environ["SIGNOFF_DIR"]) / "startup.txt"
    print(f"settle_ns = {settle_ns(capture, float(os.environ['SIGNOFF_VDD'])):.2f}")


if __name__ == "__main__":
    bench_main(main)
